# Overshoot on the latch nodes

The first StrongARM precharged its internal source nodes (x1, x2) with PMOS devices driven straight from the strobe pin. With the 20 ps strobe edge, the gate-drain capacitance of those devices lifted x1 to 1.36 V on a 1.2 V supply, above the 1.32 V that any sg13_lv terminal pair may see. We removed the two source-node precharge devices (the nodes now precharge through the cross-coupled NMOS to one threshold below VDD_LOGIC) and drive the tail and the remaining precharge devices from two small inverters, which soften the edge.

A smaller overshoot remains wherever a fast gate edge couples into a node held by a device that is turning off. The worst is the internal node of the NOR latch's PMOS stack, about 0.13 V above VDD_LOGIC for some tens of picoseconds at each decision, and the latch outputs dip about 0.09 V below ground. The offset testbench reports it as cmp_lv_max_v while strobing, and the row lv_terminals_strobing holds it to 1.32 V. In the CI run of commit 16c18d1 it read 1.33 V at tt, 1.47 V at ff_cold and 1.45 V at ff_hot, so the row is on the pending list. With the strobe stopped, as during the supply ramps and after the trim, nothing switches. The ramp testbench then reads VDD_LOGIC itself (1.32002 V at ff_hot and ff_cold, from a device with a grounded gate), and the latch inputs stay below 1.17 V.
