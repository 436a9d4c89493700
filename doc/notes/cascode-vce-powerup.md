# Cascode Vce during power-up with IREF late

The ramp testbench raises VCC first and applies IREF 80 ns later. Until IREF arrives the input
stage carries only the currents that I_H sets, the load drop is small and T sits near VCC. The
cascode base is already up from I_H, so Q2's emitter sits one Vbe below it, and Q2 sees T minus
that level across collector and emitter: 1.88 V at ff_cold and 1.74 V at ff_hot in the CI run,
against 1.5 V. The state before the cascode base was fed from I_H was not measured, because the
ramp testbench did not finish then. The steady state holds 1.5 V at every corner. A fix could
give the gain stage part of its current from I_H, or clamp T, before IREF arrives. The row
collector_emitter_ramp is on the pending list.

The ramp testbench first tied the code inputs straight to ground and VDD_LOGIC, so the generated
probes, which name the code nets, failed to parse. It now drives named code nets from 0 V sources.
Before the start-up ringing was shortened, the same testbench did not finish within 30 minutes.

With the cascode base fed from VCC through a resistor (see the note on input stage ringing), the
ramp testbench at ff_cold, VCC first, holds Q2 below 0.97 V throughout. Its worst device is now the
converter's reference-side npn, at 1.653 V 13.5 ns after the start of the VCC ramp. The converter's
collectors sit at VCC until its tail mirror, whose gate of about 1 pF is charged by I_H, brings the
tail current up, while the emitters already follow REF and T. The row stays on the pending list
until the converter's bias comes up with the rest of the chain.

Two further attempts at the converter, in a scratch copy on schematics, each made it slightly
worse in the ramp testbench at ff_hot (1.706 V before): a tail diode of four units fed with four
times I_H, to charge the 1 pF tail gate four times faster, gave 1.718 V, and the I_H mirror's
PMOS at a quarter of the gate area, to bring I_H up sooner, gave 1.722 V. Neither was kept. The
tail gate's charge time is therefore not what sets the peak. With the full-scale replica in, the
ramp testbench reads 1.651 V at ff_cold and 1.704 V at ff_hot on the converter's reference-side
units, and the row stays on the pending list with these attempts.
