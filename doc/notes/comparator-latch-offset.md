# StrongARM offset at the low supply

With two preamplifier stages (a gain of about 18 to the latch at 100 °C, divider included), the ss_hot samples still read several millivolts. A transient at ss_hot with one mismatch sample showed why: the StrongARM decided for the positive side with −40 mV at its inputs and only turned at about −50 mV. At 1.08 V with its inputs near 0.95 V, the input pair has little gm for its current, so the mismatch of the small cross-coupled devices is poorly suppressed.

We added a third npn stage (two devices a side, gain about 9) ahead of the divider. The gain to the latch inputs is now about 135 at ss_hot and 210 at tt, and the larger divider load on the third stage lowers the latch's input common mode to about 0.9 V at ss_hot, which also helps the input pair.
