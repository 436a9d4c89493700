# Dummy npn tie too close to the emitter strip

The first drawing of the input stage failed DRC with M1.b (Metal1 space 0.18 um) at both dummy
npn13G2 cells of the input row, at (0.437, 0) and (174.637, 0). Each dummy has its collector,
base and emitter tied together on Metal1 beside the kit cell's emitter strip. The tie bar
itself kept 0.2 um from the strip, but the 0.4 um Metal1 pad of the via down from the emitter's
Metal2 started at 0.525 um, only 0.175 um from the strip edge at 0.35 um.

The bar and its via now sit at 0.56 to 0.96 um from the cell centre, so the pad is the bar and
keeps 0.21 um from the strip. The via still lies inside the emitter's Metal2.
