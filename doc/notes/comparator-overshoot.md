# Overshoot on the latch nodes

The first StrongARM precharged its internal source nodes (x1, x2) with PMOS devices driven straight from the strobe pin. With the 20 ps strobe edge, the gate-drain capacitance of those devices lifted x1 to 1.36 V on a 1.2 V supply, above the 1.32 V that any sg13_lv terminal pair may see. We removed the two source-node precharge devices (the nodes now precharge through the cross-coupled NMOS to one threshold below VDD_LOGIC) and drive the tail and the remaining precharge devices from two small inverters, which soften the edge.

A smaller overshoot remained wherever a fast gate edge couples into a node held by a device that is turning off. In the CI run of commit 16c18d1 the offset testbench read 1.33 V at tt, 1.47 V at ff_cold and 1.45 V at ff_hot. The worst was the internal node of the NOR latch's PMOS stack, about 0.15 V above VDD_LOGIC for some tens of picoseconds at each decision, because that node floats while the upper device is off. Next came o1 and o2, kicked about 55 mV above the rail as the precharge devices turn off, and clkb, kicked by the strobe edge.

Three changes bring it under the row at every corner:

- The NOR latch became a weak cross-coupled inverter pair whose sides are pulled to ground by set and reset. No node of it floats.
- The latch, its clock inverters and the output inverter run from their own rail, 0.1 V below VDD_LOGIC (1 kΩ from VDD_LOGIC and 12 kΩ to ground, with 2 pF). At 1.32 V, kicks of some tens of mV above the latch's own rail or below ground stay under 1.32 V. At 1.08 V the latch still decides within about 1.3 ns, well inside the strobe.
- The strobe reaches the first inverter through 2 kΩ and 20 fF, with 18 kΩ to ground, so its gate never reaches VDD_LOGIC and a small dip of clkb under ground cannot add to it.

The comparator testbench now reads 1.27 V at ff_cold, where the largest pair is the set line just under ground against the latch rail. With the strobe stopped, as during the supply ramps and after the trim, nothing switches.
