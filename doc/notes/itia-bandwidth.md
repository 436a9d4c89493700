# itia: bandwidth and transimpedance

## Cause

With 225 ohm of RF the chain reached only 48.0 dBohm at ss_cold, and a longer RF in the same stage cost too much bandwidth. The stage then held sixteen Nx=1 units on IN (four cascode, eight CE, four Q5) at about 0.4 mA each, far below peak fT, and their junction and Miller capacitance set the input pole. With 290 ohm the stage fell from 25 to 20 GHz at ss_hot with the photodiode.

Moving CE units onto the cascode cuts the Miller charge on IN, but the feedback loop then peaks. Eight cascode and four CE units at 290 ohm kept 24 GHz at ss_hot, and the chain peaked by 1.5 dB at ff_hot.

## Fix

The stage now holds twelve units: four on the cascode, four CE (Q3 and Q4, two each) and four Q5, at about 0.5 mA each, and RF is 290 ohm. The higher density and the smaller count give 297 ohm and 24.5 GHz at ss_hot, with 1.4 dB of block peaking at ff_hot that the converter's pole takes down to 0.86 dB in the chain. The replica keeps one unit for each group, so its single CE unit stands for Q3 and Q4 together. Q5 now carries 2 mA, so Q6 runs at 2.5 mA and its collector resistor is 200 ohm.

The input resistance RF/(1 + A0) is now 25 ohm at ss_hot, above the 15 ohm that the bond-wire network was sized for. The chain's ac figures include that network, and they stay inside their limits.

A 5.2 fF MIM capacitor across RF now damps the loop's peak, which closed the eye by overshoot at
tt and the fast corners (Group delay and overshoot). The chain's peaking at ff_hot fell from 1.42
to 0.96 dB, and the bandwidth at ss_hot from 16.8 to 16.1 GHz with the converter's lower load.
