# Trim loop timing at the slow corner

The flow testbench takes trim_sar through the kit's stock OpenROAD flow and times it at the slow and fast corners with a 5 % derate. The first routed design had no routing violation and met hold by 0.125 ns, but it missed setup by 0.864 ns at the slow corner (1.08 V, 125 °C). Every failing path started at dec and ended at a code register.

The search took dec on the clock edge that ended the strobe, one period after the edge that raised it, so the whole comparator loop had to fit in 2 ns. In the routed design the strobe reaches its port 0.82 ns after the clock edge (0.35 ns of clock tree, 0.32 ns from clock to output, 0.16 ns in the output buffer). The comparator then decides 1.22 ns after its strobe at ss_cold (comparator testbench, 8 mV, nominal devices, and up to 1.31 ns over its mismatch samples), and the kit buffers on strobe and dec add about 0.2 ns. From the dec port to the code register takes another 0.57 ns, and the register needs 0.21 ns of setup against 0.32 ns of clock tree on the capturing side. The loop needs about 2.7 ns. Even with no gate between dec and the register it would need just over 2 ns, so no repair in the flow could close it.

The SDC gives the strobe half the period to reach its port and counts dec from there, 1.0 ns plus 1.4 ns for the comparator and its buffers. The fast corner showed -0.57 ns on the same paths only because one SDC carries the slow decision time to both corners.

The search now takes dec two clocks after the strobe rises. Each bit has a fifth phase: the trial code is set, three clocks pass for the chain and the preamplifier, the strobe is high for one clock, and dec is taken one clock after the strobe has fallen. The settling before each strobe stays at three clocks, and the search ends 48 clocks after the reset is released (96 ns at 500 MHz) instead of 42. The SDC declares the two-cycle path from dec (setup 2, hold 1). The same flow then gave setup +0.146 ns, hold +0.125 ns and no routing violation (flow testbench, slow and fast corners, 5 % derate). The trim testbench holds its measurement window 9 ns after DONE as before, so its transient grew from 102 to 114 ns. The logic bench checks the new sequence, a decision two clocks after each strobe and DONE two clocks after the last one.

A copy of the RTL in which the strobe rose one phase earlier was tried first. It met setup by 0.145 ns with the same two-cycle path, but it cut the settling before each strobe from three clocks to two, so the fifth phase was kept instead.
