# collector_emitter_ramp, attempt 4: a tap sink before IREF, and a slow ramp

Change: a detector on the IREF diode (an NMOS with a 100 kohm pull-up) drove a source follower that fed the input stage's ib line through 2 kohm while IREF was absent, so that the tap sink would carry current before IREF.

Run: ramp testbench at ff_cold and ff_hot, and a probe deck on T, the tap, IN and the ib line at ff_cold. Then the probe deck with VCC ramped over 1 us instead of 10 ns at ff_cold, once with IREF absent and once with IREF applied together with VCC (hand runs, not committed).

Result: 1.580 V, unchanged. The peak comes 7.5 ns into the ramp, as VCC passes 1.70 V, before the injected sink conducts (the ib line was at 0.47 V). The slow ramp gave 1.573 V at VCC = 1.69 V with IREF absent and 1.499 V with IREF present. The peak is therefore quasi-static: with almost no headroom the gain stage's current is small, the common-emitter pair conducts about 0.2 mA, and its collector sits within about 0.1 V of VCC. Holding it under 1.5 V for every ramp would need the pair's collector fed or clamped differently, a change to the drawn input stage and to its tap window. Not kept.
