# Input stage layout: tap resistors and wider loads

The tap resistors took the place of the tap sinks beside the feedback resistors, and their first
draw failed DRC (M1.b, four notches) where a 0.3 um Metal1 stub met the 1 um resistor's head. The
bottom head is now joined to the ground track by Metal1 as wide as the head.

Widening RL1 and its replica to 2 um bars took the load row's pitch from 2.4 to 3.4 um, which moved
the tapr link up through the load row to 0.1 um from the tapr link across the input row, a Metal3
notch (M3.b) between their via stacks on the same net. Both links now share one x, so their via
stacks merge. The channel above the load row moved up by 2 um for the longer bars.
