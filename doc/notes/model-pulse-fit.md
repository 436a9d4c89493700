# Model eye more open than the transistors'

The first model was fitted block by block from the chain's held AC run: equation (1) of the InP
reference with a constant R_in for the photodiode and bond wire, two poles and a zero for the
input stage, and one pole each for the converter and the buffer, all on 1 to 40 GHz. Each block
matched its own ratio well, yet their product had no peaking. At tt the chain rises from 440 ohm
to 495 ohm near 12 GHz, while the model fell monotonically from 464 ohm. Its single-bit pulse at
100 uA had a first post-cursor of −1.9 mV against the transistors' −7.3 mV (49.4 mV main
cursor), so its PRBS7 eye opened 96 % where the transistors' opened 82.5 % at tt.

The blocks do not compose because the input stage's input impedance is not a resistance. It runs
from 19 ohm at 1 GHz to 54 ohm near 25 GHz, and the photodiode's current into it peaks with it.
Equation (1) with one R_in cannot follow that, and the stage's own fit, taken on the current that
really enters it, cannot make up for it.

The model bench now refits R_in, Z_t, the stage's zero, w_0 and Q to the whole chain. The fit
matches the model's single-bit pulse to the transistors' pulse (100 uA, one 40 ps bit with 12 ps
edges, simulated in ngspice at the same corner) and the model's AC response over its own 1 GHz
value to the chain's, in magnitude and phase from 1 to 40 GHz, with a free delay that only lines
the two up. The photodiode, converter and buffer keep their block fits. The refit puts R_in near
19 ohm at every corner, the stage's Q near 1.1 and its zero in the right half plane at about
−3.6e11 rad/s. At tt the model's cursors now lie within 1.4 % of the transistors' main cursor and
its bandwidth within 1.1 %.

The first form of the pulse run kept the thermal holds of the AC run in the transient. With
their 1 F capacitors the 400 ps transient took about 14 s at tt instead of 5 s, so the pulse now
runs in a deck of its own without them, with the devices free to heat.

The model's PRBS7 eye still differs from the transistors' by 2 to 15 points, although the
pulses agree. The eye measurement takes the phase with the widest opening in millivolts and
divides by the mean swing there. When the widest opening of two near-identical responses falls
at different phases, one near the pulse's peak (larger swing, more ISI) and one a few picoseconds
earlier, the percentages part while the openings in millivolts stay close. At ss_cold the model
bench gives the model's widest opening as 30.3 mV at its peak, 80.6 % of 37.6 mV. The
transistors' pulse from the same run, superposed by hand over the same bits without self-heating,
opens 31.7 mV about 10 ps before its peak, 97.4 % of 32.5 mV, and the system testbench reads 95.7 %. The
model bench prints the opening and the swing beside the percentage for that reason.
