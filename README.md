# cleaneye-tia

cleaneye-tia is a 25 Gb/s NRZ transimpedance amplifier for the receive lane of a short-reach optical
link in IHP SG13G2. It turns a photodiode current into a differential CML output into 50 Ω per
side. The input stage is the InP HBT shunt-feedback stage of Nosal's "60 GHz Bandwidth InP HBT
Transimpedance Amplifiers for Optical Link Applications" (Section III, Input Stage Design), carried
to npn13G2. A single-ended-to-differential converter compares it against a full-scale replica, and
a cascode CML buffer drives the pads. At start-up, with the photodiode dark, a successive-approximation
search in SystemVerilog sets a 6-bit DC balance DAC, judged by a latched comparator on the outputs.
A real-number SystemVerilog model of the chain, fitted to the chain's own responses at each corner,
carries the records too long for transistor runs. doc/datasheet.md is the datasheet.

```
 photodiode + bond wire (testbench)                        VCC 2.5 V
   IN ──► itia ──T──► converter ──► buffer ──┬──► OUTP / OUTN (50 Ω to VCC per side)
           │ replica ─REF─RC─┘ ▲             │
           │                   dac ◄─ code[5:0] ◄─ trim_sar ◄─ comparator ◄─┘
        bias ◄── IREF (100 µA)                    (logic, VDD_LOGIC 1.2 V)
```

The whole circuit is transistors. The core, the input stage with its replica and the converter,
is drawn by klayout.db scripts and simulated from its extraction. The bias block, the DAC, the
buffer and the comparator stay hand-written schematics with estimated wire loads.

## Results

Every figure below comes from the CI run named under CI time (`bash .ci/run` on a clean clone of
commit 3e92040), at the five locked corners. The input stage and the converter are simulated from
their extracted layouts (Magic's extraction of the GDS that `make` draws, capacitance only), and
the bias block, DAC, buffer, comparator and kit cells from their schematics with estimated wire
loads. signoff labels these rows "on the schematic" because part of the netlist is a schematic;
its run folders hold the extracted netlists (see the `tool:` line in `signoff/pending`). The
model rows judge the real-number model, fitted on that same netlist at each corner; the logic
rows judge the RTL in Icarus; the flow rows judge the routed trim logic. Where a row runs over
mismatch samples, the cell holds the worst sample at that corner, and for the rows with a
three-sigma statistic the binding side of mean ± 3σ (comparator 20 samples, DAC reach 50). The
function rows count bit errors over the last 254 bits of PRBS7 after start-up and trim.
doc/datasheet.md holds the same table with the netlist and testbench of each row.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| transimpedance | ≥ 48 dBohm | 52.84 | 50.64 | 51.47 | 54.57 | 54.17 |
| bandwidth | ≥ 15 GHz | 23.89 | 19.94 | 18.5 | 30.94 | 27.93 |
| peaking | ≤ 2 dB | 1.176 | 1.008 | 1.078 | 1.284 | 1.393 |
| input_noise | ≤ 3 uA | 1.819 | 1.719 | 2.007 | 1.651 | 2.031 |
| offset_trimmed | ≤ 8 mV | 1.736 | 1.971 | 3.192 | 2.796 | 3.477 |
| eye_opening | ≥ 70 % | 82.52 | 95.71 | 96.67 | 85.83 | 83.3 |
| power | ≤ 110 mW | 97.55 | – | – | – | – |
| offset_untrimmed | reported | 27.88 | 16.98 | 23.57 | 36.32 | 43.02 |
| bandwidth_stretch | ≥ 20 GHz (stretch) | 23.89 | 19.94 | 18.5 | 30.94 | 27.93 |
| input_noise_stretch | ≤ 2 uA (stretch) | 1.819 | 1.719 | 2.007 | 1.651 | 2.031 |
| function_typical | ≤ 0 | 0 | – | – | – | – |
| function | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| loop_stability | ≥ 45 deg | 57.55 | 58.75 | 59.91 | 56.16 | 56.67 |
| collector_emitter | ≤ 1.5 V | 1.42 | 1.436 | 1.461 | 1.424 | 1.495 |
| model_bandwidth | ≤ 10 % | 5.406 | 5.47 | 6.11 | 3.265 | 4.468 |
| logic_bench | ≤ 0 | 0 | – | – | – | – |
| logic_reset | ≤ 0 | 0 | – | – | – | – |
| flow_routing | ≤ 0 | 0 | – | – | – | – |
| flow_setup | ≥ 0 ns | 0.1456 | – | – | – | – |
| flow_hold | ≥ 0 ns | 0.1252 | – | – | – | – |
| collector_emitter_low_supply | ≤ 1.5 V | 1.283 | 1.313 | 1.297 | 1.284 | 1.328 |
| lv_terminals | ≤ 1.32 V | 1.182 | 1.063 | 1.064 | 1.313 | 1.3 |
| lv_terminals_ramp | ≤ 1.32 V | – | – | – | 1.305 | 1.304 |
| collector_emitter_ramp | ≤ 1.5 V | – | – | – | 1.58 | 1.369 |
| startup_ringing | ≤ 1 mV | 0.2797 | 0.3904 | 0.2812 | 0.2861 | 0.2645 |
| lv_terminals_strobing | ≤ 1.32 V | 1.144 | 1.067 | 1.044 | 1.283 | 1.281 |
| dark_offset_typical | ≤ 8 mV | 1.937 | – | – | – | – |
| offset_trimmed_typical | ≤ 8 mV | 1.932 | – | – | – | – |
| dark_offset | ≤ 8 mV | 1.937 | 1.627 | 1.355 | 2.446 | 1.851 |
| comparator_offset | ≤ 3.5 mV | 2.113 | – | – | – | – |
| comparator_vbc | ≤ 0.4 V | 0.3249 | 0.3416 | 0.3451 | 0.306 | 0.309 |
| dac_range | ≥ 100 mV | 151.2 | 108.9 | 146.6 | 161 | 187.7 |
| itia_bandwidth | ≥ 30 GHz (stretch) | 30.99 | 24.18 | 22.27 | 61.16 | 41.04 |
| converter_bandwidth | ≥ 40 GHz (stretch) | 32.52 | 29.23 | 28.25 | 36.9 | 36.53 |
| buffer_bandwidth | ≥ 40 GHz (stretch) | 69.39 | 66.21 | 62.15 | 75.98 | 71.04 |
| lowfreq_flatness | ≤ 1 dB | 0 | 0.0187 | 0.3495 | 0 | 0 |
| lowfreq_droop | ≤ 1 dB | – | – | 0 | – | – |
| trim_temperature_drift | ≤ 4.5 mV | – | 3.906 | – | 4.201 | – |
| dac_reach | ≥ 6 mV | 42.31 | 30.28 | 40.48 | 42.01 | 46.09 |
| model_own_bandwidth | ≥ 15 GHz | 22.6 | 18.85 | 17.37 | 29.93 | 26.69 |

Every binding row of the specification is met at every corner, with the core extracted:
transimpedance, bandwidth, peaking, input noise, offset after trim over 10 samples, eye opening
and power. So are the model's agreement with the transistors, the logic bench, the reset test and
the three flow rows. The stretch bandwidth of 20 GHz is missed at ss_cold and ss_hot and the
stretch noise of 2 µA at ss_hot and ff_hot.

The two capacitors that the bias block gained last (see Open items) leave the operating point
alone, but as two more devices they move every later mismatch draw, so the rows over samples
differ from the run before them: offset before trim, for one, reads 27.9 mV at tt against 42.3 mV.

## Open items

Each open item stands in `signoff/pending` with its reason, and `make check` prints that list
first. One project row is missed, and is marked out of reach with its attempts:
`collector_emitter_ramp` reads 1.58 V at ff_cold on the input stage's common-emitter pair while
VCC passes 1.70 V with IREF late. There the stage has almost no headroom, the pair conducts little
and its collector sits within 0.1 V of VCC. A hand run of the VCC-first ramp over 1 µs instead of
10 ns, outside CI, gives 1.573 V, so it does not depend on the ramp's speed (1.499 V with IREF applied together with VCC). Holding it would need the drawn
input stage and its tap window changed (doc/notes/cascode-vce-powerup.md). Two of the attempts were
kept: a 1 pF capacitor from VCC to the converter's tail gate and 0.5 pF on the delta-Vbe stage's
collector, which brought ff_hot from 1.70 V to 1.37 V. The stretch rows of 20 GHz and 2 µA, and the
stretch allocations of the input stage and the converter, are missed at some corners, as the
table shows. The group delay misses the architecture's ±5 ps allocation to 15 GHz at ss_cold and
ss_hot (see the datasheet); no row holds it.

## Building and checking

Two commands, from the project's root:

```
make          # trim logic for Icarus, both layouts and their extraction, generated testbench files
make check    # measurement tests, then signoff/pending, then signoff on each configuration
```

On a fresh machine, `.ci/run` installs the packages that these use (make, patch, pytest, NumPy)
and then runs `make check`, which is the test command. The machine must also carry ngspice 45,
Icarus Verilog, KLayout, Magic, Netgen, OpenROAD and Yosys, OpenROAD-flow-scripts under
`$FLOW_HOME` (default /opt/orfs/flow) with its ihp-sg13g2 platform, the ihp-sg13g2 kit under
`$PDK_ROOT`, and `signoff`. `.ci/run` stops if any of them is missing.

`signoff` is the project's sign-off tool and is needed to run the checks. It draws nothing: it runs
DRC, LVS and extraction on the drawn blocks (`signoff/itia.toml`, `signoff/converter.toml`),
simulates every testbench of `signoff/tia.toml` at each corner and mismatch sample, runs the
model, logic and flow benches, plants the faults, holds each figure to its row, and ends with a
verdict. Only SIGNOFF PASS is signed off. The two drawn blocks end SIGNOFF PASS on their own. The
whole circuit ends SIGNOFF OPEN, which means that every failed item stands in `signoff/pending`
with its reason.

Other targets run outside CI:

| Target | What it does | Results |
|---|---|---|
| `make crossed` | each block's shortest testbench at six corners that cross process, supply, temperature and the passives | doc/crossed_corners.rst |
| `make model-records` | PRBS31 eye (65,536 bits) and offset after trim over the DAC's whole reach, on the model fitted at each corner | doc/model_records.md |
| `make datasheet` | the datasheet's curves and table of rows from the last `signoff run signoff/tia.toml`; needs matplotlib (`python3 -m pip install matplotlib`) | doc/*.png, doc/rows.md |
| `make logic` | the logic bench and the reset test, given a fitted parameter file in `LOGIC_PARAMETERS` | build/logic |
| `make flow` | trim_sar through the kit's stock OpenROAD flow, as the flow bench runs it | build/flow |

| Path | Contents |
|---|---|
| cells/ | one block a file (bias, itia, inductor, converter, dac, buffer, comparator) and the top level tia |
| layout/ | itia.py and converter.py, one klayout.db script a drawn block |
| rtl/ | trim_sar.sv and its d_cosim wrapper |
| model/ | tia_model.sv, the real-number model, and its swept-tone, PRBS31 and trim-sweep testbenches |
| flow/ | the OpenROAD flow script of trim_sar, its configuration and SDC |
| bench/ | ngspice testbenches on one fixture, and files generated by tools/ |
| tools/ | eye, noise and flow-report measurements, the model fit and records, the datasheet, PRBS7, probe and thermal-hold generators |
| tests/ | tests of the measurements and generators, the logic bench and reset test under tests/logic/, and planted faults under tests/faults/ |
| signoff/ | the locked limits, one configuration for the whole circuit and one for each drawn block, and the pending list |
| crossed/ | the configuration of the crossed corners |
| doc/ | datasheet, design review, DC levels, crossed corners, model records, pictures, notes on design failures, and the records of attempts on the row marked out of reach (doc/attempts/) |

## Real-number model

`model/tia_model.sv` follows the chain block by block. The photodiode and bond wire are the
current transfer ratio of equation (1) of the InP reference, with R_in for the stage's input
impedance. The input stage is a transimpedance with two poles and a zero, the converter and the
buffer are a gain with one pole each, the DAC adds a weight for each set bit at the converter's
collectors, and the comparator adds its offset and decides on the strobe's rising edge.
Self-heating is a shelf after the converter, (r + sτ)/(1 + sτ), which lifts the gain by r below
about 1/(2πτ). At start the model turns each transfer function into a digital filter by the
bilinear transform and then steps them all with a fixed time step. It runs in Icarus.

The model testbench (`tools/model_bench.py` with `bench/model_chain.spice` and
`bench/model_pulse.spice`) fits every parameter at the corner that signoff gives, on the same
netlist as the other testbenches, in two ngspice runs of the whole chain at code 100000:

- With every thermal node held, the AC sweep gives each stage's own response in place (the
  current into IN through a zero-volt source, node T, the converter's output and OUTP − OUTN), a
  DC sweep of the photocurrent gives the chain's DC slope with the devices free to heat, seven
  operating points near the balance code give the DAC's bits, and a DC sweep of a second
  comparator at the outputs' common mode gives the comparator's offset.
- With the devices free to heat, a single-bit pulse of 100 uA (one 40 ps bit with 12 ps edges,
  through the fixture's photodiode) gives the chain's pulse response. A unit npn13G2 beside the
  chain gives rth × cth as ngspice applies it.

The stages are first fitted one by one over 1 to 40 GHz, as rational least-squares fits, with
R_in taken from the simulated current transfer. R_in and the input stage's gain, zero and poles
are then refitted so that the whole model matches the chain's pulse and its AC response over its
own 1 GHz value, in magnitude and phase (see the note "Model eye more open than the
transistors'"). The shelf r is the DC slope over the held AC gain at 1 MHz, and τ is the unit's
thermal time constant, 11.35 ns at every corner (see the note "Thermal time constant of npn13G2
in ngspice"). The photodiode values are read from the testbench fixture.

The testbench then runs the model in Icarus and prints four comparisons with the transistors:

| Figure | Row | What is compared |
|---|---|---|
| `bw_error_pct` | `model_bandwidth` | bandwidth from the model's swept tones against the chain's AC bandwidth |
| `bw_ghz` | `model_own_bandwidth` | the model's own bandwidth, which the RF-length fault must fail |
| `cursor_error_pct` | `model_cursors` | the largest difference between the model's and the transistors' pre-cursor, main cursor and first two post-cursors of the same pulse, each taken at its own response's main-cursor phase above the level before the pulse, over the transistors' main cursor |
| `eye_pct` | `model_eye` (reported) | the model's PRBS7 eye at 100 uApp, over the system testbench's bits and with its measurement |

The model testbench at commit 1f9e11d (`signoff sim` at each corner, input stage and converter
extracted) gives the figures below. The transistors' eye is the system testbench's in the CI run
of 3e92040, on the same circuit.

| Corner | Bandwidth error (%) | Cursor error (%) | Model eye (%) | Model eye opening (mV) | Transistors' eye (%) | Shelf (dB) |
|---|---|---|---|---|---|---|
| tt | 1.03 | 1.35 | 84.5 | 41.3 | 82.5 | 1.62 |
| ss_cold | 0.68 | 1.16 | 80.6 | 30.3 | 95.7 | 1.23 |
| ss_hot | 0.56 | 1.25 | 94.0 | 34.7 | 96.7 | 1.11 |
| ff_cold | 0.99 | 0.65 | 89.4 | 50.0 | 85.8 | 2.33 |
| ff_hot | 1.32 | 1.16 | 87.8 | 48.7 | 83.3 | 1.94 |

The eye figures part by up to 15 points although the pulses agree within 1.4 % of the main
cursor. The eye measurement takes the phase of the widest opening in millivolts and divides by
the mean swing there, and at ss_cold the model's widest opening lies at the pulse's peak while the
transistors' lies about 10 ps earlier, where the swing is smaller. There the openings in
millivolts lie within 5 % of each other (see the same note).

## Trim logic

`rtl/trim_sar.sv` releases the search two clocks after RST_N rises, waits 16 clocks for the
replica filter, and then tries each bit from the MSB: three clocks of settling, one clock of
strobe, and the decision taken one clock after the strobe falls. DONE rises 48 clocks (96 ns) after
the release, and the code and the strobe then freeze. The extra clock after the strobe is there
because the loop through the strobe buffer, the comparator and the decision buffer takes about
2.7 ns at the slow corner, more than one period (see doc/notes).

The logic bench (`tests/logic/trim_sar_bench.sv`) runs trim_sar around the model, fitted at tt, in
49 searches: chosen offsets on both ends of the reach, on the MSB boundary and past the ends, 30
seeded random offsets, and six searches cut by a reset at chosen clocks. It checks the wait, the
first strobe at clock 21, the bit order and each trial code, the one-clock strobe, the decision
two clocks after it, DONE, the final code within half a code of the ideal, and the frozen code
and quiet strobe after DONE while the offset swings. The reset test (`tests/logic/trim_sar_reset.sv`)
starts trim_sar with unknown flops and checks every output for X or Z after reset, with the clock
stopped, running or unknown. Both print into the `logic` bench.

`flow/run.sh` takes trim_sar through the kit's stock OpenROAD flow at 500 MHz with the slow and
fast libraries (CORNERS slow fast) and a 5 % derate, and `tools/flow_figures.py` reads route
violations and the worst setup and hold slack from the flow's own reports.

## Layout

| Block | Script | Area (µm²) | Extracted wiring (fF) | Matching |
|---|---|---|---|---|
| itia | layout/itia.py | 16,550 | 364 | stage and replica units in common-centroid npn and resistor rows, the replica's units split between both ends, dummies at both ends |
| converter | layout/converter.py | 25,036 | 327 | pair drawn ABBA ABBA with dummies, loads interdigitated, level shift mirrored |

Areas and wiring capacitance are signoff's figures from the CI run below.

Every npn13G2 of both blocks is the kit's one-emitter cell, and the schematics hold each device
as separate Nx=1 instances. The peaking inductor and the DAC connect at labelled pins on metal.
The generated probe and thermal-hold files take the device names from the extraction, which
`make` runs through `signoff extract`.

![input stage](doc/itia-layout.png) ![converter](doc/converter-layout.png)

Four faults are planted as patches under tests/faults/ and must be caught by CI. The RF-length
fault is planted twice, once for the transistors' bandwidth and once for the model's own.

| Fault | Caught by, in the CI run below |
|---|---|
| feedback resistor drawn at twice its length, in schematic and layout | `bandwidth`, 12.1 GHz at ss_hot |
| the same, through the model fitted on the patched netlist | `model_own_bandwidth`, 11.6 GHz at ss_hot |
| comparator inputs swapped, so the trim runs the wrong way | `offset_trimmed_typical`, 74.8 mV at tt |
| via missing from the converter's reference filter resistor to REFF | LVS of `signoff/converter.toml` |
| trim search keeps every trial bit whatever the comparator says | `logic_bench`, 118 failed checks |

## What changed from the InP design

- The supply is 2.5 V rather than 3.3 V, because npn13G2 breaks down near 1.6 V. Every device is
  held to Vce ≤ 1.5 V at 2.625 V, at mid code and at both end codes of the DAC.
- The common-emitter half of the gain stage hangs on a tap below the gain node T. On T itself its
  devices would see two Vbe, about 1.9 V at -10 °C. The tap drop has a fixed part (a sink of six
  times the bias current) so that it stays inside 0.45 to 0.75 V at every corner.
- The gain devices carry no emitter degeneration. With only 2.5 V the load drop is a few tenths of
  a volt, and even 0.1 V of degeneration would cut the open-loop gain from about 20 to 3.
- The converter takes T directly, with no output follower, which would leave the converter's tail
  at 0 V. Its level shift is a divider from each collector to a follower's emitter, so it passes
  DC as it passes 1 GHz.
- The feedback follower's collector drop and the converter's load drop track the headroom
  VCC - T, through a current (VCC - 2 Vbe)/R_H from the bias block. A fixed drop cannot stay below
  1.5 V at ff_hot and out of saturation at ss_cold at once. The cascode base comes from two diodes
  fed from VCC through a resistor, so it follows VCC as the supply ramps and the loop never runs
  on its common-emitter half alone.
- The reference side of the converter comes from a full-scale replica of the input stage, built
  from separate units as the stage is, through a 100 Ω, 16 pF filter. The DC balance is set once
  at start-up, with the photodiode dark, by a 6-bit DAC under a successive-approximation search.
  The DAC's full scale comes from a ΔVbe/R stage, so it grows with temperature as the offset it
  cancels does, and a trim made cold holds hot.
- Transmission-line sections become lumped inductors with a Q of 10 at 15 GHz. The split gain
  stage and the feedforward transistor whose Cbc sits across RF stay as in the reference.

## CI time

The tables above and the datasheet come from one CI run: `bash .ci/run` on a clean clone of
commit 3e92040 next to a read-only copy of ../shared, with CI=true and an empty HOME, on an 8-core
machine, on 2026-12-20. It ended SIGNOFF PASS for `signoff/itia.toml` and `signoff/converter.toml`
and SIGNOFF OPEN for `signoff/tia.toml`, with `collector_emitter_ramp` at ff_cold its only failed
item (recorded as out of reach) and every planted fault caught. It took 16 minutes 22 seconds of
wall time and 116.4 CPU-minutes (6900 s user and 85 s system, from `/usr/bin/time`), against the
30-minute aim and the 120-CPU-minute limit. Later commits change documents and one testbench comment only.

The same run on commit 7ba0ced, which differs only in the out-of-reach records, wrote the same
value in every row and took 14 minutes 38 seconds and 104.6 CPU-minutes. The 12 minutes between
the two are the machine's own spread, not work: dac_reach took 16.2 against 11.5 minutes and
stress 19.1 against 15.6 for the same runs. The margin to 120 CPU-minutes is therefore smaller
than one run shows. An earlier run of 89b15ec, whose model testbench reached the DAC codes
through a DC sweep with raised iteration limits, took 118.5 CPU-minutes; that bench took 40 to
100 s a corner (see doc/notes/model-bench-operating-point.md). doc/dc_levels.rst was written from
the stress testbench of the earlier run of bccff1b; since then the cells have changed only by two
bias capacitors, and this run gives the same levels (IN 0.845 V at tt, for one).

Each simulation runs on one thread, so the summed run time of a bench below is close to its CPU
time. The flow runs OpenROAD on two threads (1.5 minutes of wall time, about 1.8 CPU-minutes when
run alone). The last column is when the bench's last run ended, counted from the first run's
start of `signoff/tia.toml`. Run times are read from the file times of each run folder. The two
drawn blocks' configurations took under a minute together before it.

| Bench | Runs | Summed run time (min) | Longest run (min) | Done after (min) |
|---|---|---|---|---|
| ac | 5 | 0.7 | 0.2 | 0.2 |
| buffer_block | 5 | 0.0 | 0.0 | 10.7 |
| comparator | 25 | 5.5 | 0.3 | 10.7 |
| converter_block | 5 | 0.1 | 0.0 | 10.7 |
| dac_reach | 250 | 16.2 | 0.1 | 13.8 |
| dac_sweep | 5 | 0.5 | 0.2 | 10.7 |
| droop | 1 | 0.5 | 0.5 | 11.2 |
| fault: comparator_swapped | 2 | 1.5 | 0.8 | 14.6 |
| fault: rf_double_length | 6 | 1.2 | 0.5 | 14.4 |
| fault: rf_double_length_model | 6 | 3.9 | 1.4 | 15.4 |
| fault: sar_keeps_every_bit | 2 | 1.7 | 0.9 | 14.7 |
| flow | 1 | 1.5 | 1.5 | 8.8 |
| itia_block | 5 | 0.1 | 0.1 | 10.7 |
| logic | 1 | 1.0 | 1.0 | 8.1 |
| model | 5 | 2.8 | 0.8 | 7.8 |
| noise | 5 | 0.6 | 0.2 | 0.3 |
| ramp | 2 | 2.4 | 1.2 | 10.3 |
| stab | 5 | 0.7 | 0.2 | 4.9 |
| startup | 5 | 1.0 | 0.2 | 9.6 |
| stress | 15 | 19.1 | 1.5 | 10.1 |
| system | 5 | 15.0 | 3.3 | 7.7 |
| trim | 51 | 34.0 | 1.0 | 10.3 |
| trim_drift | 20 | 7.5 | 0.7 | 12.0 |

The trim testbench (51 runs, each a 114 ns transient with the logic in Icarus) and the stress
testbench (three codes in each of 15 runs) cost most. The model, logic and flow benches, their two
faults and the trim transient's extra 12 ns add about 15 minutes of summed run time to the run of
bccff1b (103.6 CPU-minutes). The test suite now runs NumPy on one thread (set in the Makefile, and
inherited by the measurement scripts that signoff runs); on its own that took the tests from 2.1
to 0.3 CPU-minutes here, because NumPy had started a thread for every core. In one trim run, the
transient's 3,568 time points, set by the clock's and the strobe's edges, cost 42 s, two thirds
of it in device evaluation; a step ceiling of 500 ps or 1 ns instead of 250 ps changed neither the
time nor the code and the trimmed offset (ss_hot, nominal devices).

Earlier, four things brought the run down from 280 CPU-minutes: ending the start-up ringing, step
ceilings fitted to each transient with ngspice's default truncation-error tolerance where XSPICE
devices had cut it, a binary search of the comparator's threshold in place of a slow ramp, and
operating points that go straight to gmin stepping where the direct Newton attempt never
converges. The swapped-comparator fault fails a nominal trim row at tt instead of rerunning the
system bench.
