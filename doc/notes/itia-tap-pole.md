# itia: slow tap pole

## Cause

With the common-emitter pair on a resistive tap alone, the input stage reached only 19 GHz at tt with the photodiode and the loop margin sat above 80 degrees. The CE units carry a large share of the gain current, and their output reaches T only through RL2 against the collector and Miller capacitance of the units at the tap. That pole, and the tap's extra voltage swing multiplying each unit's Cbc, held back the CE half of the signal.

## Fix

A cap_cmim from T to the tap makes the tap follow T above a few GHz, so the CE half sees T's swing and nothing more. With four CE units on a 214 ohm RL2, 0.6 pF is enough. A 1 pF cap adds 0.3 GHz at ss_hot and 0.2 dB of peaking. Moving the CE collectors onto T itself would do the same but breaks the tap drop window at ss_cold.
