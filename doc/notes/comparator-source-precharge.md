# StrongARM source nodes left half charged

The comparator testbench gave no figure for mismatch sample 14 at the crossed corner x_ssmos_bcs_hot (MOS ss, passives and HBT bcs, 2.375 V, 100 °C, VDD_LOGIC 1.08 V). The first preset at +8 mV decided high, and every strobe after it decided low, including the second +8 mV preset. It looked like a latch stuck low, but it was not memory. Driving the same sample with +8 mV at three strobes in a row gave high, low, low, so the comparator simply could not decide high once it was strobing.

The latch inputs were fine. With +8 mV at the comparator, lp − ln was +98 mV at every strobe, which is the preamplifier's saturated swing at this corner (about 97 mV through the divider). What differed was the StrongARM's state at the start of each decision. The source nodes x1 and x2 had no precharge device and charged only through xmn1 and xmn2, so they stopped a threshold below the o nodes. From the operating point they sat at 0.83 V, but after a decision they came back to only 0.51 V on the 0.98 V latch rail within the 3 ns between strobes. With x1 and x2 that low, the cross-coupled NMOS conduct from the start of the decision, and the input pair has almost no time to build a difference on x1 and x2 first. The latch's own mismatch then reaches the inputs nearly undivided.

We measured the latch on its own by driving the divider tops of this sample from the testbench and stepping lp − ln in 10 mV steps, one strobe a step. Sample 14 switched at +126 mV, beyond the 97 mV the preamplifier can give. Over the 20 samples of this corner the latch threshold had a spread of 45 mV (one sigma).

The fix is two small PMOS (xmr3, xmr4, 0.3 µm by 0.13 µm) that precharge x1 and x2 to the latch rail with the o nodes. Every decision now starts from the same state as the first one. The latch threshold of sample 14 moved to +70 mV and the spread over the 20 samples to 26 mV. The comparator testbench now gives a figure for all 20 samples at x_ssmos_bcs_hot, 3σ of 2.76 mV with the worst sample at +1.56 mV. The new devices add the pairs x1 to the latch rail and x1 to clk (and the same for x2) to the testbench's lv terminal probes, and the largest of them stays well under 1.32 V.

Note that the first strobe after the operating point starts with every node settled, so it can pass where later strobes fail. The second +8 mV preset, after a low decision, is the check that catches a latch like this one. A margin remains to watch. At this corner the latch's spread is still about a quarter of the preamplifier's saturated swing, so a sample near 3.7σ of latch mismatch would fail the same way.
