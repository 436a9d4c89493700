# collector_emitter_ramp, attempt 5: a resistor from the tap to ground

Change: the input stage's tap sink (an sg13_hv NMOS mirroring 6 x 100 uA from IREF) and the replica's were replaced by an rppd resistor of 1.9 kohm from each tap to ground (w = 1 um, l = 7.3 um), and the bias block's 100 uA feed for the old sinks was removed. The resistor conducts as soon as VCC rises, with IREF still off. The ramp testbench then showed the bias block's I_H copy (xqc) at 1.527 V at ff_cold, whose collector follows the PMOS diode's gate line up a fast VCC ramp before I_H flows. A 0.5 pF capacitor from that collector to ground holds it back.

Run: ramp testbench, VCC first and VDD_LOGIC first, IREF at 80 ns, at ff_cold and ff_hot, first on the schematics in a scratch copy (1.579 V before, 1.527 V with the resistors alone, 1.425 V with the capacitor), then on the project with the input stage redrawn and extracted. The tap drop at the operating point, from the stress testbench on the schematics, is 0.473 V at ss_cold and 0.710 V at ff_hot, inside the 0.45 to 0.75 V window (0.470 and 0.720 V with the NMOS sink).

Result: 1.424 V at ff_cold and 1.373 V at ff_hot on the extracted input stage, so the row is met and no longer out of reach. The common-emitter pair reaches 1.42 V at ff_cold. Kept.
