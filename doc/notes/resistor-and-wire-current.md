# Current density of the resistors and the drawn wires

The SG13G2 process specification allows 1.2 mA per µm of width in rppd (11 years at 105 °C),
limits rsil by its contacts at 0.3 mA each, and allows 1 mA per µm in Metal1 and 2 mA per µm in
Metal2 to Metal5. The kit's resistor models set none of these.

## Resistors

The stress testbench prints `res_ratio_max`, the largest current of any rppd or rsil over its
limit, over the operating point and the three 0.5 mApp PRBS7 transients at codes 100000, 000000
and 111111. The limits are written into generated/probes_resistors.spice by tools/probes.py from
each instance's width. An rsil head is counted as the number of 0.16 µm contacts at 0.18 µm
spacing, 0.07 µm inside the poly, that fit across its width, as the kit's PCell places them (11
for a 4 µm resistor). The current is the largest voltage across the resistor over its own r_dc.
The project row `resistor_current` holds the figure to 1 at ff_hot and 2.625 V.

In the first run (stress testbench at ff_hot, 2.625 V, input stage and converter extracted, on a
scratch copy of commit d849fad) the worst resistors were:

| Resistor | Limit | Current over limit |
|---|---|---|
| buffer back termination xrtn (rsil, 4 µm) | 3.3 mA | 1.95 |
| buffer emitter resistor xre (rsil, 4 µm) | 3.3 mA | 1.63 |
| buffer back termination xrtp (rsil, 4 µm) | 3.3 mA | 1.42 |
| converter loads xrlp, xrln (rppd, 5 µm bars) | 6 mA | 0.93 |
| input stage RL2 bars (rppd, 1 µm) | 1.2 mA | 0.81 |

Before that run the input stage's RL1 bars, 1 µm wide, carried 1.9 mA each at ff_hot (1.57 times
the limit) and the replica's 1.64 mA (1.37). They are now 2 µm wide and 5.04 µm long, the same
resistance, at 0.79. The buffer's three rsil resistors carry the whole tail of their side when the
output switches fully at 0.5 mApp. The back terminations are now 10 µm wide (29 contacts a head,
71.7 µm long for the same 50 Ω) and the emitter resistor 8 µm (23 contacts, 53.1 µm). The kit's
model adds their area capacitance, about 33 fF at each output, and the buffer block testbench reads
60.2 GHz at ff_hot and 57.3 GHz at ss_cold, where it read 71.0 and 66.2 GHz. The stress testbench at
ff_hot and 2.625 V (input stage and converter extracted) then gives 0.896, on the converter's
shared load bars, with the buffer's resistors below that, and 0.879 in the CI run of 0284c58,
after the converter's load went to 37 ohm.

The kit's resistor model, r3_cmc, prints warnings in most runs that the current density is
greater than jmax and that V(i2,c) is greater than vmax. The kit leaves these at the model's
defaults (jmax is 100 A/m, 0.1 mA per µm of width, as `showmod` reads it), so they are not the
process's limits and say nothing about them. `res_ratio_max` holds the process's limits instead.

## Drawn wires

The drawn input stage and converter were checked by hand against the metal limits, with each net's
current from the same stress run's operating point at ff_hot and 2.625 V (unit npn13G2 currents up
to 0.93 mA in the input stage and 1.07 mA in the converter pair). A track that collects every
unit's current along its length carries the sum at the end where it leaves.

| Block | Net | Drawn as | Limit | Current | Ratio |
|---|---|---|---|---|---|
| itia | emitter stubs of the input row | Metal3, 0.4 µm | 0.8 mA | up to 0.93 mA a unit | 1.2 |
| itia | gnd, channel below the input row | Metal2, 1.0 µm, leaving at its left end | 2 mA | about 20 mA (24 units and the sinks) | about 10 |
| itia | vcc, channel above the loads | Metal2, 0.8 µm | 1.6 mA | about 11 mA (RC6 and the replica's supply resistor) | about 7 |
| itia | replica supply resistor, vcc side | three Metal3 lines, 0.4 µm | 2.4 mA | about 7.5 mA | about 3 |
| itia | replica supply resistor, ltr side | three Metal1 lines, 0.3 µm | 0.9 mA | about 7.5 mA | about 8 |
| itia | lt | Metal2, 0.6 µm | 1.2 mA | about 7.5 mA | about 6 |
| itia | T | Metal2, 0.6 µm | 1.2 mA | about 3 mA into the cascodes | about 2.5 |
| itia | RL1 bar feeds to T | Metal4, 0.4 µm | 0.8 mA | 1.9 mA a bar | about 2.4 |
| converter | tail stubs of the pair | Metal3, 0.4 µm | 0.8 mA | 1.07 mA a unit | 1.3 |
| converter | tail | Metal2, 1.0 µm | 2 mA | 8.5 mA | about 4 |
| converter | top, vcc | Metal2, 1.0 µm | 2 mA | about 9 mA | about 4.5 |

Both drawn blocks were routed with signal-width tracks throughout, so their supply, ground, tail
and load nets exceed the metal limits several times over, and the emitter stubs by 20 to 30 %.
The fix is a redraw of those nets as straps sized for their current on the upper metals, and of
each emitter stub at 0.5 µm or more. It has not been made, and the item stands in signoff/pending.
