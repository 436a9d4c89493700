# Supply ramps that started from a powered circuit

The fixture gave VCC, VDD_LOGIC and IREF a DC value at their full level and a PWL that starts at
zero. ngspice takes the DC value for the transient's initial operating point, so the system and
ramp testbenches solved the circuit fully powered and then dropped every supply to zero at the
first time step before ramping it up again. The internal capacitors started charged, which is not
a power-up. The DC values now follow the ramp's start level, so a ramp starts from an unpowered
circuit, and the benches that hold the supplies at their level are unchanged.
