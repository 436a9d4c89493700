# npn tie bar beside the emitter strip

Each dummy npn13G2 of both blocks, and the converter's diode above the cascode base's multiplier,
joins its collector and base strips with a Metal1 bar 0.4 um wide beside the kit cell's emitter
strip. The strip is 0.7 um wide and 1.555 um long. Metal1 needs 0.18 um of space in general
(M1.b), and 0.22 um beside a line wider than 0.3 um over a parallel run of more than 1 um (M1.e).

With the bar at 0.56 um from the cell centre it kept 0.21 um from the strip, which ends at
0.35 um. That met M1.b and broke M1.e at the four dummies of each block and at the diode. The
kit's KLayout deck reports no M1.e there, neither in deep mode as signoff runs it nor in flat mode.

We moved the bar, and the dummy's via from the emitter's Metal2, to 0.57 to 0.97 um, which keeps
0.22 um from the strip. The via still lies inside the emitter's Metal2, which reaches 0.925 um. A
one-layer Metal1 space check at 0.22 um over runs of more than 1 um, run by hand with KLayout on
both GDS files that `make layout` writes, finds no pair.
