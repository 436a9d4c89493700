# DAC full scale over temperature

The trim code is found once, so the DAC's step must grow with temperature exactly as the untrimmed offset does, or a sample trimmed cold comes back offset when hot. With the DAC fed from an IREF mirror, the trim_drift testbench read 13.4 mV at ss_cold and 22.5 mV at ff_cold over its 10 samples (extracted input stage and converter, the rest schematic).

## Which law the offset follows

We read OUTP - OUTN at mid code, and at codes 000000 and 111111, at -10, 27 and 100 C for the ten samples of the trim_drift testbench, with the DAC's feed still flat. A sample keeps its code if offset/LSB stays the same, so the DAC current must grow by the offset's growth divided by the growth of the DAC's own range at a fixed current.

| At -10 C to 100 C | ss_cold | ff_cold |
|---|---|---|
| Untrimmed offset, slope over the samples | 1.40 | 1.24 |
| DAC range at a fixed feed | 0.91 | 0.86 |
| DAC current needed | 1.54 | 1.43 |
| IREF | 1.00 | 1.00 |
| I_H | 1.25 | 1.19 |
| Absolute temperature | 1.42 | 1.42 |

From -10 to 27 C the same reading asks for 1.18 at ss_cold and 1.14 at ff_cold, against 1.14 for absolute temperature and 1.06 to 1.09 for I_H. The offset therefore follows absolute temperature, slightly steeper. Scaled at that rate, the worst drift of the ten samples (continuous, without the search's last LSB) would be 5.7 mV at ss_cold and 2.7 mV at ff_cold, against 8.5 and 11.3 mV for I_H and 13.9 and 21.2 mV for IREF. Sums of the I_H and IREF mirrors cannot reach it. I_H rises too slowly, and I_H less a fixed part rises fast enough only at one supply, because I_H depends on VCC and differs by up to 15 % between samples (its single-emitter mirror).

## The feed

The bias block now feeds the DAC from a delta Vbe over R stage. Two npn units carry a copy of I_H, eight units sixteen times sparser share their base and sit on 2.9 kohm, and a PMOS mirror takes 4.8 times their 25 uA. A fixed 20 uA (0.2 of IREF) is taken off, which leaves 100 uA at tt and 27 C as before. The stage alone rises 1.36 times from -10 to 100 C, and taking off the fixed part steepens that to 1.50 at ss, 1.48 at tt and 1.45 at ff. I_H enters only through the logarithm, so its spread between samples moves the feed by a few percent. No loop is closed, so nothing needs a start-up. In the startup testbench's ramp the DAC's unit gate line comes within 10 mV of its final value by 50 ns, about 5 ns behind the IREF mirror, and the search's first decision comes at about 54 ns.

| Corner | DAC feed (uA) | DAC range in the chip (mV) |
|---|---|---|
| tt | 100 | 151 |
| ss_cold | 71 | 108 |
| ss_hot | 107 | 145 |
| ff_cold | 103 | 161 |
| ff_hot | 149 | 187 |

These ranges come from operating points of the whole chip at codes 000000 and 111111 without mismatch. The dac_sweep testbench feeds the DAC from its own flat 100 uA, so its range row does not see the new law.

## What is left

With the new feed the trim_drift testbench reads 5.53 mV at ss_cold and 5.74 mV at ff_cold. Nine samples of ten stay within 4.5 mV at both corners, and both worst figures come from the same sample. Its collectors' offset grows 1.83 times from -10 to 100 C while its input stage against the replica contributes little, so parts of opposite sign with different laws make it up, and no single DAC law can follow it. A systematic drift of -1.7 to -1.8 mV at mid code (nominal devices) adds to every sample in the same direction. About half of it is T - REF moving by 0.7 mV, the rest comes from the converter. The search's last LSB (up to 2.5 mV) comes on top in the hot-trim, cold-read direction.

The larger DAC current when hot also lowers the converter's collectors, because every unit always flows into one of them, and the buffer pair sees the difference. In the stress testbench at ff_hot and 2.625 V the largest Vce rose from 1.435 V to 1.493 V (the buffer pair, at code 000000). The converter's tail takes off a fixed 0.28 of ib to make room for the DAC's current, and if that part mirrored the DAC's feed instead, the collectors would keep their drop of 0.67 H.

Once the full-scale replica was in as well, the same testbench read 4.07 mV at ss_cold and
4.31 mV at ff_cold, and the row is met.

The dac_sweep testbench fed the DAC from an ideal 100 uA, so its dac_range figure could not show
the new law. It now takes every bias current from the bias block, and reads 108.9 mV at ss_cold,
151.2 mV at tt and 187.7 mV at ff_hot (`signoff sim signoff/tia.toml dac_sweep`, schematic DAC).
