# collector_emitter_ramp, attempt 3: a kick on the input stage's I_H gate

Change: 0.25 pF, and in a second run 0.4 pF, from VCC to the input stage's I_H gate (ih_itia), so that the feedback follower's current, and with it IN and the common-emitter pair's current, come up sooner.

Run: ramp testbench at ff_cold and ff_hot, with attempts 1 and 2 in place.

Result: 1.594 V and 1.604 V at ff_cold, worse than 1.580 V. Not kept.
