# itia: tap drop window

## Cause

The CE pair's current is a fixed share of the gain current H/RL1, so a resistive tap alone gives a drop proportional to the headroom. In the first cut it ran from 0.475 V at ss_cold to 0.788 V at ff_hot, above the 0.75 V limit, which left Q3 and Q4 at Vbc near zero at ff_hot.

## Fix

An sg13_hv NMOS mirror sinks 0.6 mA (6x ib) from the tap. The fixed current adds a drop that does not scale with headroom. With the CE pair at half of the gain current, RL2 is 214 ohm, and the top level reads 0.470 V at ss_cold and 0.722 V at ff_hot. The replica sinks 1.5x ib from its own tap through 4x RL2. The cost is about 0.1 V of the headroom that sets the gain current, so the open-loop gain falls by a few percent.

Only 20 to 30 mV of margin is left at each end. A wider margin needs a larger fixed current, and that current comes out of the gain at ss_cold.

The sink was later replaced by a resistor of 1.9 kohm from the tap to ground, which gives about the same current at tt. Its current follows the tap voltage, so it falls at ff_hot, where the tap sits lowest, and rises at ss_cold. The window therefore gained a little at both ends (0.473 V at ss_cold and 0.710 V at ff_hot in the stress testbench on the schematics), and the resistor holds the common-emitter pair's collector down while VCC ramps with IREF still off.
