# Wire loads in the drawn input stage

The first LVS of the input stage failed with "the schematic holds ideal elements, which can't be
drawn: xcw_in, xcw_t, xcw_tap, xcw_c1, xcw_f and 5 more". These are the estimated wire loads
(cparasitic) that the schematic carried while nothing was drawn. They are removed from
cells/itia.spice, because the extracted netlist now carries the real wiring, and LVS matches.

The converter and the other blocks keep their estimated loads until they are drawn.
