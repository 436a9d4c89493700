# RF via stacks on IN

Once IN moved to the track next to the input row, DRC failed with M3.b (Metal3 space 0.21 um)
at (41.35, -4.4). The emitter stubs of the input row now cross the IN track on Metal3 on their way
to ground, and the via stack that brings the first RF bar up to IN put its Metal3 pad 0.1 um from
the stub of the replica's r1.

The feedback resistors now sit at a 2.2 um pitch, which puts every RF stack at least 0.9 um
(centre to centre) from the emitter stubs, whose pitch is the npn row's 5.8 um.
