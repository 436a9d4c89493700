# Trim loop timing at the slow corner

The flow testbench takes trim_sar through the kit's stock OpenROAD flow and times it at the slow and fast corners with a 5 % derate. The routed design has no routing violation and meets hold by 0.125 ns, but it misses setup by 0.864 ns at the slow corner (1.08 V, 125 °C). Every failing path starts at dec and ends at a code register.

The search takes dec on the clock edge that ends the strobe, one period after the edge that raised it, so the whole comparator loop must fit in 2 ns. In the routed design the strobe reaches its port 0.82 ns after the clock edge (0.35 ns of clock tree, 0.32 ns from clock to output, 0.16 ns in the output buffer). The comparator then decides 1.22 ns after its strobe at ss_cold (comparator testbench, 8 mV, nominal devices, and up to 1.31 ns over its mismatch samples), and the kit buffers on strobe and dec add about 0.2 ns. From the dec port to the code register takes another 0.57 ns, and the register needs 0.21 ns of setup against 0.32 ns of clock tree on the capturing side. The loop needs about 2.7 ns. Even with no gate between dec and the register it would need just over 2 ns, so no repair in the flow can close it.

The SDC gives the strobe half the period to reach its port and counts dec from there, 1.0 ns plus 1.4 ns for the comparator and its buffers. The fast corner shows -0.57 ns on the same paths only because one SDC carries the slow decision time to both corners.

The fix belongs in the search, which must take dec two clocks after the strobe rises. A copy of the RTL in which the strobe rises one phase earlier (still one clock wide) was run through the same flow with a two-cycle path from dec in the SDC. It gave +1.11 ns on the dec paths and a worst setup slack of 0.145 ns (the code outputs), with hold at 0.126 ns and no routing violation. Note that this shortens the settling before each strobe from three clocks to two. Keeping three would need a fifth phase for each bit, which makes the search six clocks longer.
