# Via2 cuts on the ground track below the tail

The first drawing of the converter failed DRC with V2.a (Via2 width 0.19 um) at (10.075, -37.85).
Two Via2 cuts landed on the ground track of the bias channel 0.15 um apart: the ground feed of the
reference filter capacitors, placed at x = 10 um, and the source stub of the 0.28 ib sink (xmsub),
whose first strip sits at x = 10.15 um. The overlapping cuts merged into one 0.34 um shape.

The three ground feeds of the filter plate now sit at x = 18, 44 and 56 um, clear of every source
stub of the MOS row, and DRC is clean.
