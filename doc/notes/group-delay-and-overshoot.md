# Group delay and overshoot

The eye at 100 uApp opened only 81.6 % at tt and 84.2 % at ff_hot (system testbench, input stage
and converter extracted), against 96 % at the ss corners. The chain peaked by 1.18 dB near 12 GHz
at tt and 1.42 dB near 14 GHz at ff_hot, and a fit of the eye found a first post-cursor of about
-13 %. The group delay from 0.1 to 15 GHz spread by ±5.9 ps at tt and up to ±7.2 ps at ss_hot
(ac testbench, same netlist).

## Where the delay spread comes from

We split the ac testbench's response at T, at the converter's collectors and at the buffer's
inputs. Two separate things set the spread.

Above 1 GHz the input stage's loop peaks. From T back to the photodiode current the delay rises
from 10.2 ps at 1 GHz to 20.8 ps at 15 GHz at tt (13.3 to 25.6 ps at ss_hot, peaking at 12 GHz),
while the converter's pole takes off only about 1.5 ps and the buffer adds 2.7 ps at tt and 3.6 ps
at ss_hot. The peaking inductor has no part in it (70 pH in place of 100 pH moved the peak by less
than 0.01 dB).

Below 1 GHz two small doublets near 200 to 300 MHz raise or lower the delay at 0.1 GHz by up to
13 ps, although the magnitude moves by only 0.1 to 0.25 dB.

| Doublet | Shelf below 1 GHz | Delay at 0.1 GHz |
|---|---|---|
| comparator's input, 1 kohm into about 0.5 pF, which loads the 25 ohm outputs above about 300 MHz | +0.13 dB at every corner | +7.4 ps |
| converter's level shift | -0.35 dB (ss_hot) to +0.12 dB (ff_cold) | -10.5 ps (ss_hot) to +5.9 ps (ff_cold) |

The level shift loses about 3 % of the signal above 1 GHz to the buffer's input capacitance against
its 2 pF capacitor, and at DC it loses what the buffer's base current takes across the divider's
390 ohm. That DC loss follows the buffer's current gain, from about 1 % at ff_cold to 5 % at
ss_hot. At ss_hot the two doublets nearly cancel; at ff_cold they add, and the delay at 0.1 GHz
alone sets the spread there (±6.8 ps, against ±4.0 ps from 1 to 15 GHz).

## Fix

A 1.8 um MIM capacitor (5.2 fF) now sits across RF, from IN to FB, below the feedback resistors,
and its top plate is strapped up to IN on TopMetal1. It adds a lead to the loop, so the stage peaks
less and its delay rises less. The replica has none, as it has no tap bypass, because it carries
no signal. The capacitor costs bandwidth at ss_hot, which the converter wins back with a 37 ohm
load in place of 46 ohm (the shared resistor goes from 38 to 42 ohm, so that the collectors stay
within 5 mV of where they were).

We chose the pair from these ac testbench runs on the extracted netlist before the change, with
ideal capacitors across RF and the converter's load bars edited in copies of the run:

| Across RF | Converter load (ohm) | tt peaking (dB) | tt delay spread (ps) | ss_hot bandwidth (GHz) | ss_hot delay spread (ps) |
|---|---|---|---|---|---|
| nothing | 46 | 1.18 | 5.89 | 16.77 | 7.23 |
| 3 fF | 46 | 0.82 | 4.99 | 16.19 | 6.30 |
| 6 fF | 46 | 0.53 | 4.17 | 15.61 | 5.46 |
| 4 fF | 37 | 0.90 | 4.96 | 16.53 | 6.35 |
| 6 fF | 37 | 0.69 | 4.42 | 16.15 | 5.79 |

The converter's own pole flattens the delay, so a lower load alone raises the delay spread (by
0.3 ps at tt for 37 ohm), but it buys bandwidth at ss_hot for less delay than a smaller capacitor
would. A fifth Q5 unit acts like 3 fF with more current in Q6, and a smaller tap bypass (0.4 pF)
like about 1 fF. The drawn capacitor and its strap add some capacitance on IN, so the extracted
stage lands about 0.15 GHz below the ideal one at ss_hot.

## Result

With the drawn capacitor and the 37 ohm load, the ac and system testbenches (input stage and
converter extracted, signoff sim runs on this commit's netlist) gave:

| Corner | Peaking (dB) | Bandwidth (GHz) | Delay spread (ps) | Eye (%) |
|---|---|---|---|---|
| tt | 0.75 | 20.7 | 4.62 | 96.3 |
| ss_cold | 0.58 | 17.0 | 4.83 | 94.8 |
| ss_hot | 0.74 | 16.1 | 5.87 | 94.2 |
| ff_cold | 1.15 | 26.7 | 6.89 | 88.2 |
| ff_hot | 0.96 | 24.5 | 4.84 | 85.9 |

The delay row still misses at ss_hot, from the rise above 1 GHz, and at ff_cold, where the
doublets below set it. At ff_cold the peaking row reads the self-heated DC slope (1.15 dB), not
the held AC peak.

## What was tried against the doublets

A series 2 kohm and 250 fF across the buffer's emitter resistor lifts the buffer's gain by the
comparator's 1.5 % above 300 MHz, and took the delay at 0.1 GHz from +7.5 ps to +0.9 ps at tt.
It moves every corner by the same amount, so ss_hot went from -0.9 ps to -9.5 ps and its spread
from ±6.3 to ±10.0 ps. Halving the divider (750 and 260 ohm, twice the sink current, 4 pF)
narrowed the level shift's spread over corners to about half, but the larger capacitor's bottom
plate on OUTP cut the converter block from 28 to 21 GHz at ss_hot in its own testbench. Neither
was kept. Closing the delay row at ff_cold and the slow corners needs a level shift whose DC gain
does not follow the buffer's current gain, or a comparator input that loads the outputs less.
