# Buffer cascode bases on the supply

The whole IP failed to reach an operating point at the hot corners, and at some cold ones once the comparator and the kit's buffer cells were added. Gmin stepping, source stepping and the transient fallback all stopped with a self-heating NaN. Turning self-heating off in the buffer's cascodes alone made every corner converge, which pointed at their bases.

Cause: the cascode bases were tied straight to VCC. The operating-point search starts every free node at 0 V, so the first iterations put the full supply across each cascode's base-emitter junction, and the self-heating model turned the resulting power into a NaN.

Fix: the two bases share a node fed from VCC through 50 ohm of rsil, with 600 fF of cap_cmim to ground. The base currents drop 0.6 mV across it. All five corners now converge directly.
