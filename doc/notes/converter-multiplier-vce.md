# Vce of the converter's cascode-base multiplier

The cascode base of the converter sits on a Vbe multiplier of about 1.7 standing on the pair's
tail. Its npn had its collector on the base line, so it saw the whole 1.7 Vbe from collector to
emitter: 1.507 V at ss_cold with 2.625 V (stress testbench, the locked collector_emitter row) and
1.556 V at ff_cold while VCC ramped with IREF late (ramp testbench), where the base line follows
VCC through its 0.6 kohm feed before the tail current arrives. Neither run had been made before
the cascode went in.

A diode-connected npn now sits between the base line and the multiplier's collector, so the
multiplier keeps about 0.7 Vbe of Vce and its Vbc is about 0.3 Vbe forward, as the pair's. The
divider still runs from the base line to the tail, so the base level is unchanged. The stress
testbench then reads 1.377 V at ss_cold with 2.625 V and the ramp testbench 1.424 V at ff_cold
(input stage and converter extracted). The transimpedance, bandwidth and step figures at ss_hot and
ff_cold moved by less than 0.1 % and 0.2 points.
