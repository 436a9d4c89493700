# Comparator level-shift mismatch

The divider that brings the last preamplifier stage's collectors (about 2.1 V) down to the latch inputs (about 1 V) was first drawn in rhigh, 1 µm by 7.8 µm. The kit gives that size about 1.7 % of resistance mismatch, so the two dividers' ratios differed by about 1 % and the latch saw some 10 mV of differential input from the common mode alone. Referred through the preamplifier's gain at 100 °C, one ss_hot sample read −3.8 mV, more than the whole 3.5 mV allowed for 3σ.

The dividers are now rppd, 2 µm wide and 144 µm and 162 µm long, at about 0.1 % each, and the load resistors were widened for the same reason. The lesson is that a ratio taken on a common mode after the gain counts against the offset at the full common mode, not at the signal.
