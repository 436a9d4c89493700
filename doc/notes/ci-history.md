# CI time, earlier runs

The README's CI table holds the last run alone. This note keeps the runs before it, each on the
machine and commit named, as `bash .ci/run` on a clean clone with an empty HOME, CPU time from
`/usr/bin/time`.

| Commit | Machine | Wall time | CPU time (min) | What changed |
|---|---|---|---|---|
| 16c18d1 | 8 cores, processor not recorded | 50 min | 280 | first cut; trim 116, system 81, comparator 44, stress 21 CPU-minutes |
| f894827 | 8 cores, processor not recorded | | 98.6 | start-up ringing ended, step ceilings fitted, comparator threshold by binary search |
| dd206bc | 8 cores, processor not recorded | | 103.8 | drawn core extracted in every bench |
| bccff1b | 8 cores, processor not recorded | 13 min 57 s | 103.6 | DAC sweep fed from the bias block, boundary wire loads |
| 89b15ec | 8 cores, processor not recorded | | 118.5 | model bench reached the DAC codes through a DC sweep with raised iteration limits (40 to 100 s a corner) |
| 7ba0ced | 8 cores, processor not recorded | 14 min 38 s | 104.6 | model bench with one operating point a code |
| 3e92040 | 8 cores, processor not recorded | 16 min 22 s | 116.4 | out-of-reach records only; same values in every row as 7ba0ced |
| fed37cb | 8 cores, a slower machine, processor not recorded | 28 min 17 s | 204 | documents and a testbench comment only, against 3e92040 |
| 3118386 | 8 cores, processor not recorded | | 142.3 | two of the four circuit faults stopped at a patch that no longer applied, SIGNOFF FAIL |
| 0284c58 | 8-core Intel Xeon @ 2.00GHz | 21 min 9 s | 153.7 | fault patches mended |
| b81cec4 | 8-core Intel Xeon @ 2.00GHz | 21 min 38 s | 159.7 | documents and model records only, same values in every row as 0284c58 |
| 594707a | 8-core Intel Xeon @ 2.00GHz | 19 min 15 s | 140.1 | notes and pending entries only, same values in every row |
| edf4eb0 | 8-core Intel Xeon @ 2.00GHz | 25 min 43 s | 185.0 | VCC rise of 30 ns, ramp rows at every corner; the six largest unchanged testbenches took 22 % longer than at 0284c58 |

The runs of 7ba0ced and 3e92040 differ only in records, yet took 104.6 and 116.4 CPU-minutes:
dac_reach took 16.2 against 11.5 minutes and stress 19.1 against 15.6 for the same runs. The run
of fed37cb took 1.7 to 1.9 times as long as 3e92040 in every bench (trim 64, stress 34, system 25,
dac_reach 24, trim_drift 17, comparator 13 CPU-minutes), so it ran on a slower machine. A CI time
is therefore only meaningful with its processor, and the README names it since.

Four things brought the first cut's 280 CPU-minutes down to about 100: ending the start-up
ringing, step ceilings fitted to each transient with ngspice's default truncation-error tolerance
where XSPICE devices had cut it, a binary search of the comparator's threshold in place of a slow
ramp, and operating points that go straight to gmin stepping where the direct Newton attempt never
converges. The swapped-comparator fault fails a nominal trim row at tt instead of rerunning the
system bench. NumPy runs on one thread in the tests and measurement scripts (set in the Makefile),
which took the tests from 2.1 to 0.3 CPU-minutes.
