# collector_emitter_ramp, attempt 2: a hold on the delta-Vbe stage's collector

Change: a 0.5 pF MIM capacitor from the delta-Vbe stage's collector (pc) to ground in the bias block, so that the collector no longer rides up with the PMOS diode pp while VCC ramps.

Run: ramp testbench at ff_cold and ff_hot, and a probe deck on the stage's collector and emitter at ff_cold.

Result: the stage stayed at its steady 1.24 V (1 pF gave 1.19 V but raised lv_terminals_ramp from 1.3024 to 1.3068 V). The row then read 1.580 V at ff_cold, on the input stage's common-emitter pair (Q3/Q4 on the tap), and 1.369 V at ff_hot. Kept, at 0.5 pF.
