# Comparator decision memory

With the SR latch's gates wired straight to the StrongARM outputs, the threshold moved with the previous decision. On a slow ramp the comparator flipped at +0.8 mV going up and at −0.8 mV coming down, with no mismatch at all. The gate capacitance that a NAND input presents depends on the state the latch holds, so the two StrongARM outputs were loaded unequally at the start of each decision.

Each StrongARM output now drives its own small inverter, and the inverters set and reset the output latch. Both inverters see a high input during precharge, so the load is the same on both sides whatever the latch holds. The ramp in the offset testbench now gives the same threshold in both directions.
