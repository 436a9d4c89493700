# Converter bandwidth and pair devices

With Nx=1 units the converter reached a gain of only 1.2 where 1.9 was expected. The npn13G2 model puts 28.5 ohm of emitter resistance on an Nx=1 device (it scales as 4/Nx) and its high-injection knee at 2.25 mA, so at 1 mA a single unit has about 60 ohm of effective emitter resistance. The pair now uses two Nx=2 units a side with no external degeneration, and the units' own emitter resistance takes the place of RE. The pair was later redrawn as four Nx=1 units a side, each its own instance, which keeps the same emitter resistance a side (four times 28.5 ohm in parallel) and gives the kit's one-emitter cell for the layout.

The first cut, with a 65 ohm load, reached 23 GHz at ss_hot. The collector node carried about 100 fF: the DAC cascode (22 fF with W=40 um), the buffer's input through the shift capacitor (21 fF), wires and the pair. We cut the load to 40 ohm, narrowed the DAC cascodes to 32 um, and set the tail to 5 mA at tt.

At 40 ohm the gain was 1.49 at ss_cold, and the chain missed 50 dBohm there. The load is now 46 ohm, with the shared resistor cut from 33 to 30 ohm so that the collectors stay at the same level. The gain is 2.26 at tt and 1.70 at ss_cold, and the block reaches 36 GHz at ss_hot, which costs the chain about 0.6 GHz there. The converter's pole also damps the input stage's peaking in the chain.

The load was later cut to 37 ohm, with the shared resistor at 42 ohm so that the collectors stay
within 5 mV of their old level, to pay at ss_hot for the capacitor across the input stage's RF
(Group delay and overshoot, Fix). The chain then reads 51.9 dBohm at ss_cold and 16.1 GHz at ss_hot
(ac testbench, input stage and converter extracted).
