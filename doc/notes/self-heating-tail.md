# Self-heating tail of the converter and the buffer

A 100 uA photocurrent step at ff_cold gave 53.2 mV of OUTP - OUTN 0.2 ns after the edge and 69.4 mV by 50 ns, a creep of 30.9 %, and 31.6 % of the step was still there 0.2 ns after the light went off (step testbench, input stage and converter extracted). The DC slope of the ac testbench lay 2.52 dB above the 1 GHz transimpedance. Every unit npn13G2 heats by about 11.35 K/mW with a 4.9 ns time constant, and a device whose power follows its signal current gains in its own Vbe at low frequency. The effect acts like a negative emitter resistance of roughly dVbe/dT times rth times Vce on each unit, set against the unit's own emitter resistance.

We found the share of each block by holding the thermal nodes of one block at a time with 1 F capacitors, in a copy of the step testbench (a diagnostic only). At ff_cold the shares multiply:

| Thermal nodes held | Creep (%) | Residue (%) |
|---|---|---|
| none | 30.9 | 31.6 |
| converter | 11.3 | 11.1 |
| buffer | 20.8 | 21.5 |
| input stage | 29.9 | 30.5 |
| converter and buffer | 2.7 | 2.5 |
| every npn13G2 | 1.9 | 1.6 |

So the converter pair adds about 18 % and the buffer pair about 8 %. The converter's units run at 0.76 mA and 1.2 V with no degeneration, and the buffer's Nx=2 units at 3.2 mA and 1.19 V, 23 K above ambient. The 1.9 % left with every node held is electrical and settles within a few ns. About 1 % of it is the comparator's input (1 kohm into about 0.5 pF), which loads the outputs above a few hundred MHz and not at DC.

## What was tried

Each line below is the step and ac testbenches at ff_cold, with the converter's schematic (no wire loads) in place of its extraction where the converter changed. The converter's schematic alone reads 29.7 % and 34.3 GHz.

| Change | Creep (%) | DC slope over 1 GHz (dB) | Zt at 1 GHz (dBohm) | Bandwidth (GHz) |
|---|---|---|---|---|
| converter, 8 units a side | 22.7 | 1.95 | 57.1 | 29.4 |
| converter, 8 units a side, split tails, 10 ohm between the emitters | 19.0 | 1.59 | 53.6 | 31.3 |
| converter, 16 units a side, split tails, 20 ohm | 14.1 | 1.23 | 52.8 | 27.1 |
| converter, 16 units a side at half the tail current; buffer, 4 units a side, cascode base 0.25 V down | 10.5 | 1.02 | 55.0 | 25.4 |
| the same, buffer degeneration 70 ohm and its cascode base 0.4 V down | 8.9 | 0.88 | 54.4 | 24.8 |
| buffer alone, 4 units a side and cascode base 0.25 V down (extracted converter) | 26.2 | 2.20 | 55.6 | 30.3 |

More units a side cut the thermal resistance that each side's signal power works into, and degeneration or a lower current raises the resistance that it works against. Both cost bandwidth. The converter at 16 units a side loads node T with about 50 fF more, and the chain then reaches only 15.5 GHz at ss_hot on the converter's schematic (19.7 GHz before), which the extraction would bring under 15 GHz. With the thermal nodes of the best combination held in turn, the converter still adds 3.6 % and the buffer 2.2 %, so the shelf needs about ten times less thermal gain in the converter than it has, and no change tried reaches that within the bandwidth.

## What was kept

The buffer now has four Nx=2 units a side at 0.8 mA per emitter, and its cascode base sits about 0.25 V below VCC on a 1.1 kohm resistor with a 0.23 mA sink, which moves that much of the pair's Vce to the cascode. At ff_cold the creep falls from 30.9 to 26.2 % and the DC slope from 2.52 to 2.20 dB, with 1 dB more transimpedance. The converter is unchanged. Its pair needs a lower Vce or many more units with the input stage's bandwidth won back elsewhere, and the comparator's input isolation needs a higher resistance, before the step rows can be met.
