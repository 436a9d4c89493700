# Replica mismatch and the DAC's reach

The converter's reference level comes from a replica of the input stage. With the replica at
1/4 scale, one npn13G2 unit for every four of the stage, the dac_reach testbench read -7.0 mV at
ff_hot over 50 samples (mean 42.9 less three sigma of 16.6, against at least 6 mV). The
untrimmed output offset had a sigma of 32.1 mV, and 29.4 mV of it came from T - REF, whose own
sigma was 12.0 mV.

## Cause

The kit draws npn13G2 mismatch as a 10 % area factor on every instance, so each single-unit
replica device carried a full Vbe spread of about 3.1 mV at 100 °C. T moves by more than that.
Q5 sits on IN and carries most of Q6's current, so a shift of IN moves Q6's Vbe by about 0.8 of
that shift, and T = IN + Vbe(Q6) moves 1.8 times as far. A deck of the input stage alone with the
bias block, run at its operating point at ff_hot, showed each single replica unit (xr1, xr3, xr5
or xr6) worth about 4.2 mV of T - REF. The cascode unit xr2 is worth nothing, and so are the MOS
sinks (0.2 mV). The resistors add 0.6 mV on each side. The stage's own four-unit groups give
4.1 mV together, which sets a floor that no replica can remove.

| Replica, same deck, ff_hot, 200 samples | T - REF sigma (mV) |
|---|---|
| 1/4 scale, one unit a device | 9.45 |
| 1/2 scale, two units a device | 7.29 |
| full scale, four units a device | 6.30 |

## Fix

The replica is now a full copy of the stage without the tap bypass. Each device is four separate
Nx=1 units, the loads and RF are four bars each as in the stage, both sinks are the stage's sizes,
and the supply resistor is a 32 um wide rsil of 0.96 ohm for the inductor's series resistance.
Wider resistors were left alone, because the resistors' whole share is about 0.8 mV.

In the layout the stage's units stay in the middle of each npn row and each resistor row, and the
replica's units are split between both ends, mirrored, so the two share one centroid. T and the
tap now span the stage alone, where the 1/4-scale replica used to sit between its halves. The
replica's sinks sit to the right of the feedback resistors. The block is 155 um wide instead of
103 um (16550 um² instead of 10985 um²).

The replica draws 5.3 mA more at tt (itia block testbench, 10.4 to 15.8 mA from VCC), about
13 mW at 2.5 V. The system testbench, which prints the power row, was not rerun.

## Results

The dac_reach row, run with the extracted input stage and converter over 50 samples a corner, is
now met at every corner:

| Corner | T - REF sigma (mV) | Offset mean, sigma (mV) | Reach margin mean, sigma (mV) | Row (mV) |
|---|---|---|---|---|
| tt | 4.22 | 0.27, 12.04 | 66.84, 7.03 | 45.7 |
| ss_cold | 3.61 | 0.50, 8.34 | 68.49, 5.75 | 51.2 |
| ss_hot | 4.93 | -0.53, 11.16 | 59.58, 6.27 | 40.8 |
| ff_cold | 3.80 | 0.83, 14.52 | 68.90, 8.89 | 42.2 |
| ff_hot | 5.17 | -0.14, 17.95 | 55.22, 10.04 | 25.1 |

Note that the margin depends on the draws. The same testbench on the schematics, whose device
order gives each sample other draws, read 8.0 mV at ff_hot (offset mean -9.1 mV, sigma 20.9 mV)
and 30.3 mV at ss_hot. The output offset that is not T - REF (converter, level shift and buffer)
now sets about 13 mV of the 18 mV sigma at ff_hot.

The stage itself moved little (extracted input stage, before and after):

| Figure | tt | ss_hot |
|---|---|---|
| transimpedance (dBohm) | 52.85, 52.85 | 51.43, 51.43 |
| bandwidth (GHz) | 23.54, 23.88 | 18.25, 18.51 |
| peaking (dB) | 1.16, 1.16 | 1.07, 1.07 |
| input noise (uA) | 1.83, 1.82 | 2.01, 2.01 |
| phase margin, stage (deg) | 57.8, 57.7 | 60.1, 60.0 |
| phase margin, replica (deg) | 113.9, 91.2 | 119.1, 93.7 |
| itia block bandwidth (GHz) | 30.33, 30.99 | 21.85, 22.27 |

The startup testbench reads 0.32 mV of ringing at tt (0.33 mV before). The replica's loop now
crosses unity near 9.7 GHz at tt instead of 4.9 GHz, because its wiring is a smaller part of its
node capacitance, and its margin stays above 90 degrees.
