# Converter Vce at the end codes

Lowering the trim code takes DAC current off CP while the pair's emitters stay put, so the signal device's collector rises about 1.7 mV a code. The stress testbench ran at mid code only and did not see it. Run at codes 000000, 100000 and 111111 with 0.5 mApp PRBS7, the converter's signal device (xconv.xq1a) reached 1.528 V at code 000000 at ff_hot and 2.625 V, and 1.502 V at ss_cold and 2.625 V. The signal alone adds 0.15 to 0.22 V to the dark Vce.

We raised the shared load resistor from 30 to 38 ohm. Most of the current through it follows I_H, so the collector drop grows from about 0.6 H to about 0.67 H and the collectors sit lower where the headroom is large. At 2.375 V the converter's worst forward Vbc is -0.082 V at ss_cold (reference side, code 000000), so the pair stays out of saturation at both end codes.

| Figure, 0.5 mApp, worst of the three codes | Before | After |
|---|---|---|
| Converter Vce, ff_hot, 2.625 V | 1.528 V | 1.424 V |
| Converter Vce, ss_cold, 2.625 V | 1.502 V | 1.415 V |
| Converter forward Vbc, ss_cold, 2.375 V | | -0.082 V |

The testbench now runs all three codes with a 5 ps step ceiling in place of 1 ps. The data edges are 12 ps, and their PWL corners are breakpoints, so each edge still starts on a step, and the chain settles within about 25 ps. At ff_hot the 5 ps run gives Vce within 4 mV of the 1 ps run, on the high side, and forward Vbc and sg13_lv terminal voltages within 3 mV and 0.3 mV. A run of three codes costs about 55 s, against about 84 s for one code at 1 ps.
