# Ground feed of the bias capacitors

With the sinks and diodes placed above the two bias capacitors, DRC failed with M3.b (Metal3
space 0.21 um) at (28.855, -21.911). The ground feed of the ib capacitor dropped from channel z
through a via stack at the middle of its plate, and the stack's Metal3 pad came 0.11 um from the
Metal3 stub that takes the F sink's source to the same ground track.

The feeds now sit at 0.7 of the plate's width, clear of every source stub.
