# CPU time of the largest testbenches

The clean-clone CI run reviewed under R27 of the design review took 204 CPU-minutes on an 8-core
Intel(R) Xeon(R) Processor @ 2.00GHz. Six transistor testbenches of signoff/tia.toml took 177 of
them: trim 64 (51 runs), stress 34 (15), system 25 (5), dac_reach 24 (250), trim_drift 17 (20) and
comparator 13 (25). Every figure below comes from that machine, with the input stage and the
converter extracted and the other blocks as schematics. Each deck was written by
`signoff sim signoff/tia.toml BENCH --corner CORNER` and run again by hand in its run folder
(ngspice 45, one thread, `rusage` after each analysis, CPU time from `/usr/bin/time`), with at most
two runs at once. The same run varies by up to about 20 % in CPU time with the load of the machine,
so iteration and time-point counts are given where they decide.

## Where a run's time goes

| Testbench | Run | CPU s | Where the time goes |
|---|---|---|---|
| trim | tt, nominal | 57.8 | transient 55.3 s: 2,944 accepted and 659 rejected points, 10,848 iterations; device evaluation 38.9 s, LU factor 10.2 s, solve 2.7 s; operating point 1.4 s |
| stress | tt, 2.5 V | 91.4 | three 6.5 ns transients of about 1,650 points and 5,400 iterations, 22 to 25 s each; an operating point by gmin stepping before each, 1.3 to 2.6 s; about 10 s in the probe scripts |
| system | tt | 256 | 12,206 accepted and 4,083 rejected points, 44,774 iterations; 68 % of the points lie in the 15.5 ns of data |
| dac_reach | tt, sample 1 | 3.0 to 4.6 | reading the kit and the netlist 0.7 to 1.0 s; operating point at code 000000 230 iterations, at 111111 394 iterations |
| trim_drift | ss_cold, sample 1 | 39.3 | 17 operating points by gmin stepping, about 2 s each |
| comparator | tt, nominal | 19.2 | seven 19 ns transients of about 580 points, 2.2 to 3.6 s each; two operating points 0.2 s each; nine resets 0.15 s each |

Device evaluation is 70 % of the trim transient and 76 % of the dac_reach operating points. A
profile of the trim run puts 28 % of the process in the PSP MOS models, 15 % in the maths library
(`pow` above all), most of the rest in ngspice itself (the npn13G2 VBIC models and the solver), and
2 % in the r3_cmc resistors. Starting ngspice and reading the kit's model files and the netlist
take 0.7 to 1.2 s a run. signoff adds well under a second a run: dac_reach over four samples at tt
took 15.1 s under `signoff sim` and 11.7 s in ngspice alone. Saving every vector in the stress
testbench costs about 1.4 s of a 23 s transient.

The trim and system runs are held to their time points by the clock. After each corner of the
clock pulse ngspice starts again at first order, with a tenth of the last step or of the distance
to the next corner, and the step can then at most double. A 20 ps edge takes about 19 points: five
on the ramp, five while the step recovers and seven doublings back to the 250 ps ceiling. An idle
clock period costs 38 points at reltol 1e-4, and the 57 periods make about three quarters of the
trim run, so a higher ceiling cannot help. With 100 ps edges the trim run took 2,879 points
instead of 2,944, and a clock without corners (a tanh of a sine through the same 50 ohm) rejected
so many steps that it took 12,767 and 14,435 iterations for 140 ps and 60 ps edges, so the
fixture's clock was left as it is. In the stress runs the 12 ps edges of the PRBS7 current play the
same part.

## The cut

trim_drift simulated 17 operating points a run, and several of them twice: the operating point
before the search is code 100000 at the corner's own temperature, which is the first trial of the
search at -10 C at both of its corners, the found code at the first end is one of the trials
unless no bit was kept, and the other end's search often passes through the code read there. The
testbench now keeps OUTP - OUTN and the diode's Vbe of every code and temperature it has
simulated, in vectors of the first plot, and simulates each one once. An operating point depends only on the code and
the temperature, so the figures are the same to every printed digit.

| Runs | Operating points | CPU s before | CPU s after |
|---|---|---|---|
| ss_cold, sample 1, by hand | 17 to 13 | 39.3 | 28.7 |
| ss_cold, sample 2, by hand | 17 to 12 | 35.0 | 24.4 |
| all 20 runs, `signoff sim signoff/tia.toml trim_drift -j 2` | 340 to 247 | 673.5 | 510.5 |

Every figure of the 20 runs is the same before and after. ss_cold sample 1, for one, gives codes
35 and 36, 1.73307 and 0.742339 mV after trim, and 3.18742 and -0.0299254 mV read at the other
end, and the rows read 3.906 mV at ss_cold and 4.201 mV at ff_cold as in the CI run. The two hand
runs of each sample ran side by side. The cut is about 24 % over the whole testbench, so
trim_drift should take about 13 CPU-minutes in CI.

The ramp testbench ran its two supply orders at a 100 ps step ceiling, which held about 1,250 of
each transient's 1,260 points. With VCC rising over 30 ns and VDD_LOGIC and IREF over 10 ns, a
500 ps ceiling still gives every ramp 20 steps or more. At ss_cold and 2.625 V a run then takes
about 450 points a transient and 31 CPU-seconds against 60 (hand runs of the deck, six side by
side), and at every corner the largest Vce and lv terminal voltage stay within 1.1 mV of the
100 ps runs. The row now runs at five corners instead of two. Under `signoff sim`, one after the
other, the five runs took 130 CPU-seconds and the two runs of the 10 ns testbench 121.

## Tried and not kept

| Testbench | Change | Outcome |
|---|---|---|
| trim | default reltol, gear | 34.6 s at tt (2,090 points, 6,666 iterations) and 34.6 s against 51.9 s at ff_hot sample 10, codes equal and offsets within 3 µV; ff_hot sample 1 stopped at 50.7 ns with "timestep too small" in the buffer's npn xq3 |
| trim | default reltol, trapezoidal | 28.2 s at tt; ff_hot sample 10 stopped at 0.77 ns in the converter's npn x52 |
| trim | reltol 3e-4, gear | 9,111 iterations at tt against 10,848 |
| trim | KLU | LU factor 3.4 s against 5.8 s at the default reltol and no clear gain overall, and KLU has broken a trim operating point before |
| system | default reltol | eye 87.69 % with gear and 80.96 % with trapezoidal integration, against 82.52 % |
| system | trapezoidal at reltol 1e-4 | eye 82.74 %, 38,627 iterations against 44,774, never run at the other corners |
| comparator | default reltol | same decisions, but cmp_lv_max_v 1.1368 V against 1.1444 V and the delay 705.5 ps against 696.9 ps |
| comparator | trapezoidal at reltol 1e-4 | cmp_lv_max_v 1.1412 V, delay 701.3 ps |
| stress | 20 ps ceiling, with the unused clock moved past the end of the run | 1,505 points but 385 rejected, 5,527 iterations against 5,405 |
| stress | the unused clock moved past the end of the run | 1,944 points against 1,657 |
| dac_reach | one DC sweep of all six code inputs from 000000 to 111111 | the code buffers switch within a few millivolts, the sweep lost the solution and fell back to gmin stepping four times, 8.1 s |
| dac_reach | gminfactor 100 or 1000 | 555 and 559 iterations for the first operating point against 230 |
| dac_reach | source stepping, or three fixed gmin steps | both failed over to source stepping, 268 and 258 s |
| dac_reach | every node set by .nodeset to the converged solution, Newton first | no convergence in 100 iterations, then gmin stepping |
| dac_reach | default reltol | the same iteration counts |

In the trim testbench the default reltol passed at tt with both methods and at ss_hot sample 1
with trapezoidal integration (code 35, offsets within 2 µV), but 1 of 11 runs at ff_hot stopped
with each method, on different samples and devices. Both stops were in npn13G2 (VBIC with
self-heating), whose temperature limiting receives NaN during the operating point of every run
that was read ("The temperature limiting function received NaN"). The trim testbench keeps gear at reltol 1e-4,
which passed all 51 runs in the CI run of R27.

## Later cuts and tries

Three cuts were kept. The rows lv_terminals, collector_emitter and collector_emitter_low_supply
each ran the stress testbench under their own supply condition, and signoff took a corner's own
supply and the same supply named by `at` for two conditions, so 5 of the 15 runs repeated
another. lv_terminals now names both supply ends, and the stress testbench runs 10 times. The
RF-length fault on the model reran the model testbench at five corners; it now fails a copy of
model_own_bandwidth held at ss_hot alone (model_own_bandwidth_slow), the corner where the chain
has the least bandwidth, and reruns one. The fixture no longer carries the trim clock, which
only the trim and system testbenches use, so the others lose its breakpoints (the stress
testbench took 122.5 s at ff_hot with it and 122.0 s without).

The trim clock was also made in the event-driven domain (an XSPICE d_osc into the RTL), since
it reaches nothing analog. At tt the trim run took 29.3 s instead of 57.8 s, and 19.9 s at the
default reltol, with code 31 and the offset within 0.4 µV, and the system run 166 s instead of
256 s with the eye within 0.01 points. Over 10 mismatch samples at each of ff_hot and ss_cold,
though, 11 of 20 runs stopped with "time reversal in Icarus Shim VPI": the oscillator's events
drive Icarus ahead of the analog time, and ngspice then steps back after a rejected time point,
which Icarus cannot follow. An adc_bridge on an analog clock only hands Icarus the times of
accepted points. The analog clock through 50 ohm was kept.

## What is left

With these cuts the whole CI came to about 170 CPU-minutes in a full run on the merged circuit
(see the README's CI table for the last clean-clone run), far above 90. Nothing was dropped and no figure moved. The time of the trim, system and stress runs is
set by the clock and data edges, which the specification requires to be real, and by the cost of
evaluating the devices at each iteration. dac_reach and trim_drift are chains of operating points
that only gmin stepping from scratch reaches, and each costs 230 to 400 iterations. The cheaper
numerical settings that were measured either moved a printed figure or stopped a run.
