# Converter level shift

The buffer's bases need about 0.75 V less than the converter's collectors. An npn follower shifts by a full Vbe, which is 0.95 V at ss_cold, and there it left the buffer tails with about 0.16 V. We use a 1.5 kohm rppd carrying 0.45 mA from an ib mirror, bypassed by a 2 pF MIM capacitor.

The resistor works into the buffer's input resistance and the sink, about 10 kohm together, so the shift passes 0.87 of the signal at DC and 0.98 above about 60 MHz. The shelf lies far below the 197 MHz line spacing of PRBS7 at 25 Gb/s, so it does not close the eye, but DC figures (the DAC step and the untrimmed offset) see the lower gain. Long runs of equal bits will show a few percent of baseline wander. A smaller shift resistor with more sink current reduces the shelf at the cost of supply current and of sink noise.

Compensating the divider (a smaller capacitor matched to the buffer's input) was rejected, because the buffer's input resistance moves with beta over the corners and the smaller capacitor raises the kT/C noise of the shift.

The sink's drain capacitance is hidden behind a 1 kohm resistor in series with each sink. Without it the sink loads the shifted node through the bypass capacitor at high frequency.
