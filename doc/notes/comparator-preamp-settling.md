# Comparator preamplifier settling

The first preamplifier had a gain of about 11 in its input stage and 2 kΩ in series with each input. Its 32 input devices a side then showed about 0.9 pF to the base rail, most of it Cbc multiplied by the stage gain, and the rail settled with a time constant near 2 ns. A step of 16 mV at the inputs was still on the wrong side of zero at the next strobe, 1 ns later, and the trim would carry that lag into every bit decision.

We lowered the input stage's gain to about 5 (1 kΩ loads), moved the rest of the gain into later stages with few devices, and cut the series resistors to 1 kΩ. The base rail now settles with about 0.45 ns, and the same step is resolved at the first strobe. The 1 kΩ resistors still hide the 0.5 pF from the output pads, at the cost of a shelf of about 2 % above 300 MHz at the outputs.
