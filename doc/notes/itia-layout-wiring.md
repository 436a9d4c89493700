# Wiring load of the drawn input stage

The schematic's estimated wire loads (5 fF on IN and T, 4 fF on the tap and F) were far too
small. The first drawing put all 25 npn units and both dummies in one row at 6.7 um pitch, with
the cascodes and followers in the outer positions. T then ran the full row twice (collectors of
Q2 above, bases of Q6 below) and extraction found 63 fF on T, 42 fF on the tap, 34 fF on F and
32 fF on IN. The itia block testbench fell to 18.0 GHz at ss_hot, against 24.5 GHz on the
schematic.

A hand run of the block testbench at tt on the extracted netlist, with the wiring capacitance of
one net left out at a time, showed where it hurts: T and the tap are each worth about 5 GHz and IN
about 3 GHz, while the wiring on C1 and F lowers the peaking and costs nothing. The tap weighs as
much as T because the 0.6 pF bypass ties it to T above a few GHz.

We changed the floorplan in steps, rerunning the block testbench each time:

| Floorplan | tt | ss_hot |
|---|---|---|
| one row of 27 cells, 6.7 um pitch | – | 18.04 GHz |
| two npn rows, followers turned half a turn so that T is one track | 26.60 GHz | 19.62 GHz |
| 5.8 um pitch, neighbouring cells sharing their substrate ring | 26.87 GHz | 19.78 GHz |
| tap bypass over the load row, Q3 and Q4 next to the replica | 28.34 GHz | 20.65 GHz |
| tap and F sinks moved next to the middle | 28.50 GHz | 20.75 GHz |
| IN, T and the tap on the track next to their row, with a spare track beside them | 30.34 GHz | 21.86 GHz |

The last layout carries 14 fF on T, 18 fF on the tap and 17 fF on IN (to ground), and the tap is
now the largest lever. The chain's ac testbench with the extracted stage gives 25.0 GHz at tt and
19.0 GHz at ss_hot (19.8 GHz on the schematic with its estimates), with peaking of 1.6 dB at
ff_hot (0.8 dB on the schematic). The block still misses its 30 GHz allocation at ss_hot, as
the schematic did.
