# Wiring load of the drawn converter

The converter is drawn in one npn row, the pair ABBA ABBA between two dummies with a follower at
each end, its loads interdigitated above the row and the level-shift capacitors above the loads.
The collector tracks (cp, cn) run the length of the row, about 60 um each, because the A and B units
are spread over the whole row. With the layout extracted, the converter block testbench fell from
the schematic's figures with estimated wire loads:

| Corner | Schematic, estimated loads | Extracted |
|---|---|---|
| tt | 40.97 GHz | 32.31 GHz |
| ss_hot | 34.22 GHz | 28.05 GHz |

Extraction gives about 15 fF to ground on each collector and 16 fF on each shifted output, and
43 fF and 24 fF in all on the tail and the shared load node, where the schematic had guessed 8, 6, 8
and 5 fF. A hand run of the block testbench at tt with the wiring capacitance of one net left out at
a time shows where it costs bandwidth:

| Net left out | Block bandwidth at tt |
|---|---|
| none | 32.31 GHz |
| cp | 36.76 GHz |
| cn | 36.36 GHz |
| outp | 35.29 GHz |
| outn | 34.85 GHz |
| top, tail, ep or en | 32.5 to 32.7 GHz |

Most of the shifted outputs' load is the Metal5 bottom plate of the 2 pF shift capacitor, about
14 fF to the substrate for the 36.5 um plate alone, so the layout can't remove it. The schematic puts
the top plate on the collector, which is the better way round, because a collector femtofarad costs
more than an output one. Magic also gives the top plate 5.2 fF to the substrate, although the bottom
plate covers it, and that lands on cp and cn. The collector track itself is worth about 5 fF
(62 um of Metal2 extracted alone gives 5.0 fF, and 4.0 fF on Metal4). A pair in two facing rows
would roughly halve that track but lengthen the load stubs. At about 0.3 GHz of block bandwidth per
femtofarad on a collector (from the table above), we estimate well under 1 GHz for it. That
floorplan was not drawn, and the single row stays.

In the chain the extracted converter costs about 1 GHz. A hand run of the ac testbench with both
blocks extracted gives 23.55 GHz at tt and 18.26 GHz at ss_hot (52.84 and 51.42 dBohm, 1.16 and
1.07 dB of peaking), against 24.91 and 19.09 GHz with the converter's schematic and estimated loads.
The binding bandwidth of 15 GHz holds. The converter's 40 GHz allocation and the chain's 20 GHz
stretch row are missed at ss_hot, as they were on the schematic.

## Two rows with the cascodes

With the cascodes the converter is drawn in two npn rows. The lower row holds the pair, ABBA four
times between two dummies, with a follower at each end. The upper row holds the cascodes, ABBA twice
between two dummies, half a pitch off the lower row so that its dummies reach the ground track between
the pair's cells, and the Vbe multiplier of the cascode base at its right end. The pair's collectors
(ca, cb) and the cascode base run in a channel between the rows, and the loads, level shift and
capacitors sit above the upper row as before. The multiplier's resistors lie along the row to its
right, with the base capacitor beyond them.

The first draw failed DRC on TopMetal1 width (5.22 TM1.a) where the base capacitor's strap met its
top plate a little inside the plate's edge, which left a notch. The strap now starts from the plate's
own TopMetal1 edge, as the bias capacitors' straps do. With the pair at eight units a side and the
cascodes, the converter block testbench on the extraction reads 23.2 GHz at ss_hot against 28.25 GHz
before, and the chain 16.8 GHz against 18.3 GHz (ac testbench, extracted).
