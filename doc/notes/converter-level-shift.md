# Converter level shift

The buffer's bases need about 0.7 V less than the converter's collectors. A plain npn follower shifts by a full Vbe, which is 0.95 V at ss_cold, and there it left the buffer tails with about 0.16 V. The first cut used a 1.5 kohm rppd carrying 0.45 mA into a sink, bypassed by 2 pF. That resistor worked into the sink and the buffer's input, so it passed 0.85 of the signal at DC at tt and 0.72 at ss_hot, against 0.98 above about 60 MHz. The ac testbench read it as a 1.2 dB shelf at tt and 2.6 dB at ss_hot.

The shifted node now sits on a divider between the collector (1.5 kohm) and the emitter of a follower on the same collector (520 ohm), with the follower's sink on its emitter. Both ends of the divider carry the signal, so the buffer's input sees a 390 ohm source that moves with the collector and the sink takes no signal current. The shift is 0.74 of the follower's Vbe, so it shrinks when hot, where the buffer's tails need less. The 2 pF capacitor across the upper leg still carries the signal above the follower's band.

The shift now passes 0.97 of the signal at DC at tt and 0.94 at ss_hot, against 0.98 at 1 GHz. The divider draws about 0.42 mA from each collector, close to the old shift current, so the collector drop is unchanged. The followers' collectors hang on the shared load node rather than on VCC. On VCC a follower saw its collector drop plus a Vbe and the signal, which came to 1.38 V at ss_cold and 2.375 V.
