# Low-frequency gain in AC against transient

Swept from 1 MHz, the ac testbench showed the differential transimpedance 2.85 dB under its 1 GHz value at tt and 4.3 dB at ss_hot. A transient with a 10 MHz photocurrent sine showed about 2 dB at ss_hot but almost none at tt. The two analyses disagree because ngspice's AC analysis gets the kit's self-heating network wrong, and a real loss in the level shift sat underneath.

One npn13G2 (Nx=1, Vbe 0.88 V, 1.46 mA, 100 ohm load, tt, 27 C) shows the fault alone. Its gain is 1.32 in AC from 10 kHz to 1 MHz and rises to 1.78 above 100 MHz, while the slope of a DC sweep gives 2.69 and a 1 MHz transient gives 2.74. With selft=0 all three give 1.56. The thermal time constant of a unit is 11.35 ns as ngspice simulates it (see the note on the thermal time constant), so the turn sits near 14 MHz. Physically the feedback is positive (a unit that carries more current heats and conducts still more), which the DC sweep and the transient show, but the AC analysis turns it into a loss.

In the first cut the AC analysis put 1.1 dB of that false loss into the converter pair and 0.35 dB into the buffer at tt. In a 10 MHz transient the same stages gained 1.0 and 0.6 dB instead. The level shift really did lose signal: its 1.5 kohm resistor worked into the shift sink (17.8 kohm at tt, 9.5 kohm at ss_hot) and the buffer's input (16 kohm and 6.4 kohm), so it passed 0.85 of the signal at tt and 0.72 at ss_hot below its 2 pF bypass. At tt the real self-heating gain and the shift's loss cancelled, which is why the transient looked flat there, while at ss_hot the shift's 2.9 dB won.

The level shift now passes DC (see the note on the converter level shift). The ac testbench holds every npn13G2 thermal node with a 1 F capacitor in its AC sweep, which freezes the device temperatures at the operating point without touching the operating point. The capacitors are generated from the cells by tools/thermal_hold.py. The testbench also takes the DC slope with the devices free to heat. The flatness row judges the largest deviation of either sign from the 1 GHz value, from the held sweep and the DC slope, and the peaking row takes the DC slope too, so a self-heating shelf counts as peaking. The droop testbench checks the same in transient at ss_hot, without any hold, and the step testbench checks the creep and the tail at every corner (see the note on the self-heating tail).

| Corner | Lowest point from 1 MHz to 1 GHz, held (dB) | DC slope against 1 GHz (dB) |
|---|---|---|
| tt | -0.02 | +1.58 |
| ss_cold | -0.07 | +1.14 |
| ss_hot | -0.43 | +0.66 |
| ff_cold | 0 | +2.45 |
| ff_hot | 0 | +1.97 |

In transient at ss_hot the 10 MHz transimpedance is 0.35 dB above its 1 GHz value. Note that self-heating lifts the gain below some tens of MHz by up to 2.5 dB at ff_cold. PRBS7 at 25 Gb/s does not reach that band, but long runs of identical bits will come out larger than short ones.
