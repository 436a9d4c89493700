# Self-heating tail of the converter and the buffer

A 100 uA photocurrent step at ff_cold gave 53.2 mV of OUTP - OUTN 0.2 ns after the edge and 69.4 mV by 50 ns, a creep of 30.9 %, and 31.6 % of the step was still there 0.2 ns after the light went off (step testbench, input stage and converter extracted). The DC slope of the ac testbench lay 2.52 dB above the 1 GHz transimpedance. Every unit npn13G2 heats by about 11.35 K/mW, with a time constant of 11.35 ns as ngspice runs it (see the note on the thermal time constant), and a device whose power follows its signal current gains in its own Vbe at low frequency. The effect acts like a negative emitter resistance of roughly dVbe/dT times rth times Vce on each unit, set against the unit's own emitter resistance.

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

## The converter with cascodes

Lowering the pair's own Vce is the change that cuts its thermal term at its cause, so the pair now
works under a cascode on each side. The step and ac testbenches at ff_cold gave these figures, the
converter's schematic (no wire loads) in place of its extraction, the buffer at four units a side:

| Converter | Creep (%) | Creep, converter held (%) | DC slope over 1 GHz (dB) | Zt at 1 GHz (dBohm) | Bandwidth (GHz) |
|---|---|---|---|---|---|
| four units a side, no cascode | 24.9 | | | | |
| cascodes, base on a fixed drop 0.25 V below VCC | 15.5 | | | | |
| cascodes, Vbe-multiplier base, pair Vce about 0.55 V | 14.6 | 6.2 | 1.30 | 55.2 | 35.2 |
| the same with eight pair units a side | 12.0 | 6.6 | 1.07 | 57.5 | 32.0 |

With the buffer's thermal nodes held instead, the multiplier version read 10.7 %, so the buffer
still adds about 4 % and the converter about 5 to 8 %. More pair units a side at the same tail
current also raised the gain by 2.3 dB, because the units' own emitter resistances are in
parallel.

The cascode base is the hard part. The pair's emitters sit a Vbe below T, and T sits 2 Vbe above
ground, so at ss_cold (headroom 0.62 V) the base can't be more than about 0.1 V below VCC without
the pair's forward Vbc passing 0.35 V, while at ff_hot (headroom 1.04 V) it must sit about 0.5 V
below VCC or the cascode's own Vbc passes 0.4 V against the collector. A fixed drop from VCC can't
do both. A Vbe multiplier of about 1.7 standing on the tail node, fed from VCC by 0.6 kohm, puts the
base at the pair's emitters plus 1.7 Vbe, which keeps the pair at about 0.7 Vbe of Vce and 0.3 Vbe
of forward Vbc wherever it has headroom. At ss_cold the multiplier starves and its base sits about
0.07 V below VCC. The levels testbench (converter extracted) gave these operating points, dark:

| Corner | Pair Vce (V) | Pair forward Vbc (V) | Cascode forward Vbc (V) |
|---|---|---|---|
| ss_cold | 0.53 | 0.32 | 0.30 |
| tt | 0.56 | 0.26 | 0.29 |
| ff_hot | 0.56 | 0.21 | 0.25 |

With 0.5 mApp PRBS7 the stress testbench (extracted) finds the largest forward Vbc of any npn13G2
at 0.41 V at ff_hot and 2.625 V, code 000000, where it was 0.35 V before the cascodes.

A peaking inductor of 70 pH in place of 100 pH was also tried (ac testbench, ff_cold and tt,
converter schematic), and moved the peak by less than 0.01 dB. The rise near 17 GHz at the fast
corners comes from the input stage's loop with the photodiode and bond wire, not from the inductor.

## What was kept

The converter has eight pair units a side under four cascode units a side, with the
Vbe-multiplier base, and the buffer has four Nx=2 units a side with its cascode base about 0.25 V
below VCC. The step testbench with the converter extracted gives a creep of 12.6 % at ff_cold,
10.3 % at ff_hot, 8.2 % at tt, 5.9 % at ss_cold and 2.9 % at ss_hot, and the DC slope over 1 GHz is
1.15 dB at ff_cold, where it was 2.20 dB. So the peaking row is met again at every corner, while the
flatness and step rows still miss at the fast corners and tt. What is left needs about half the
pair's present thermal gain again and a lower Vce or more degeneration in the buffer's pair.
