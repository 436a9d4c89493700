# cleaneye-tia

cleaneye-tia is a 25 Gb/s NRZ transimpedance amplifier for the receive lane of a short-reach optical
link in IHP SG13G2. It turns a photodiode current into a differential CML output into 50 Ω per
side. The input stage is the InP HBT shunt-feedback stage of Nosal's "60 GHz Bandwidth InP HBT
Transimpedance Amplifiers for Optical Link Applications" (Section III, Input Stage Design), carried
to npn13G2. A single-ended-to-differential converter compares it against a full-scale replica, and
a cascode CML buffer drives the pads. At start-up, with the photodiode dark, a successive-approximation
search in SystemVerilog sets a 6-bit DC balance DAC, judged by a latched comparator on the outputs.
A real-number SystemVerilog model of the chain, fitted from block simulations at each corner,
carries the records too long for transistor runs.

```
 photodiode + bond wire (testbench)                        VCC 2.5 V
   IN ──► itia ──T──► converter ──► buffer ──┬──► OUTP / OUTN (50 Ω to VCC per side)
           │ replica ─REF─RC─┘ ▲             │
           │                   dac ◄─ code[5:0] ◄─ trim_sar ◄─ comparator ◄─┘
        bias ◄── IREF (100 µA)                    (logic, VDD_LOGIC 1.2 V)
```

The whole circuit is transistors. The core, the input stage with its replica and the converter,
is drawn by klayout.db scripts and simulated from its extraction. The bias block, the DAC, the
buffer and the comparator stay hand-written schematics with estimated wire loads. The datasheet
(doc/datasheet.md) holds every row at every corner, the pins, the trim sequence and the curves;
doc/implementation.md describes the model, the trim logic and the layout.

## Results

Every figure below comes from the CI run named under CI time, at the five locked corners, with the
input stage and the converter simulated from their extracted layouts (Magic, capacitance only) and
the other blocks from their schematics with estimated wire loads. The table gives each binding row
of the specification at its worst corner; doc/datasheet.md holds every row at every corner, with
the netlist and testbench of each.

| Row | Limit | Worst | At |
|---|---|---|---|
| transimpedance at 1 GHz | ≥ 48 dBΩ | 51.9 dBΩ | ss_cold |
| bandwidth | ≥ 15 GHz | 16.1 GHz | ss_hot |
| peaking, held AC peak or self-heated DC slope | ≤ 2 dB | 1.15 dB | ff_cold |
| input noise, 10 MHz to 20 GHz | ≤ 3 µA | 1.94 µA | ff_hot |
| offset after trim, 10 samples | ≤ 8 mV | 3.13 mV | ff_hot |
| eye opening, PRBS7 at 100 µApp | ≥ 70 % | 85.9 % | ff_hot |
| power | ≤ 110 mW | 98.8 mW | tt |

Every binding row is met at every corner, and so are the model's agreement with the transistors
(bandwidth within 1.1 %, pulse cursors within 2.6 % of the main cursor), the logic bench, the
reset test and the three flow rows. The stretch bandwidth of 20 GHz is missed at ss_cold and
ss_hot; the stretch noise of 2 µA is met at every corner.

## Open items

Each open item stands in `signoff/pending` with its reason, and `make check` prints that list
first. Four project rows are missed:

- `lowfreq_flatness`, `step_creep` and `step_residue`: the converter's and the buffer's pairs still
  heat with their signal, so the gain below some tens of MHz sits 1.15 dB above its 1 GHz value at
  ff_cold (0.5 dB allowed), and a 100 µA step creeps by 12.8 % over 50 ns there (5 % allowed). The
  converter's pair is now cascoded at about 0.55 V of Vce, which halved the shelf; the note on the
  self-heating tail records every attempt.
- `group_delay`: ±5.9 ps at ss_hot and ±6.9 ps at ff_cold against ±5 ps, from the input stage's loop
  peaking above 1 GHz and two doublets near 200 to 300 MHz (comparator input and level shift).

Two items are not built yet: the drawn blocks' supply, ground, tail and load wires exceed the
metals' current limits several times over (doc/notes/resistor-and-wire-current.md), and CI takes
150 to 185 CPU-minutes on the 8-core machines of the last runs against the 90 it must stay within
(doc/notes/ci-cost.md).
The DC cancellation loop with its RSSI output and the gain control are not built yet, and stand in
the list too; until they are, the input range stops at 0.5 mApp (the datasheet's input range).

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

One testbench at one corner runs by hand after `make`, for example

```
signoff sim signoff/tia.toml ac --corner tt
```

which prints every figure of the ac testbench at tt and judges its rows, and leaves the deck and
its log under build/signoff/tia/spec/ac/tt/. `--samples N` sets the number of mismatch samples of
the rows that have any, `--at vdd=2.625` a supply, `--schematic` uses the schematics of the drawn
blocks, and `--out DIR` gives a run its own folder so that two can run at once.

Other targets run outside CI:

| Target | What it does | Results |
|---|---|---|
| `make crossed` | each block's shortest testbench at six corners that cross process, supply, temperature and the passives | doc/crossed_corners.rst |
| `make model-records` | PRBS31 eye (65,536 bits) and offset after trim over the DAC's whole reach, on the model fitted at each corner | doc/model_records.md |
| `make datasheet` | the datasheet's curves and its table of rows from the last `signoff run signoff/tia.toml`; needs matplotlib (`python3 -m pip install matplotlib`) | doc/*.png, doc/datasheet.md |
| `make dc-levels` | the table of DC levels from the same run's levels and stress testbenches | doc/dc_levels.rst |
| `make logic` | the logic bench and the reset test, given a fitted parameter file in `LOGIC_PARAMETERS` | build/logic |
| `make flow` | trim_sar through the kit's stock OpenROAD flow, as the flow bench runs it | build/flow |
| `make picture` | the pictures of the drawn blocks | doc/*-layout.png |

| Path | Contents |
|---|---|
| cells/ | one block a file (bias, itia, inductor, converter, dac, buffer, comparator) and the top level tia |
| layout/ | itia.py and converter.py, one klayout.db script a drawn block |
| rtl/ | trim_sar.sv and its d_cosim wrapper |
| model/ | tia_model.sv, the real-number model, and its testbenches |
| flow/ | the OpenROAD flow script of trim_sar, its configuration and SDC |
| bench/ | ngspice testbenches on one fixture |
| generated/ | testbench files written by tools/ (probes, thermal holds, PRBS7 sources), each naming its generator and inputs in its first lines |
| tools/ | eye, noise, DC-level and flow-report measurements, the model fit and records, the datasheet, the generators |
| tests/ | tests of the measurements and generators, the logic bench and reset test under tests/logic/, and planted faults under tests/faults/ |
| signoff/ | the locked limits, one configuration for the whole circuit and one for each drawn block, and the pending list |
| crossed/ | the configuration of the crossed corners |
| doc/ | datasheet, implementation, design review, DC levels, crossed corners, model records, pictures, notes on design failures, and records of attempts (doc/attempts/) |

Four faults are planted as patches under tests/faults/ and must be caught by CI. The RF-length
fault is planted twice, once for the transistors' bandwidth and once for the model's own.

| Fault | Caught by, in the CI run below |
|---|---|
| feedback resistor drawn at twice its length, in schematic and layout | `bandwidth`, 10.2 GHz at ss_hot |
| the same, through the model fitted on the patched netlist | `model_own_bandwidth_slow`, 10.2 GHz at ss_hot |
| comparator inputs swapped, so the trim runs the wrong way | `offset_trimmed_typical`, 69.6 mV at tt |
| via missing from the converter's reference filter resistor to REFF | LVS of `signoff/converter.toml` |
| trim search keeps every trial bit whatever the comparator says | `logic_bench`, 118 failed checks |

## What changed from the InP design

- The supply is 2.5 V rather than 3.3 V, because npn13G2 breaks down near 1.6 V. Every device is
  held to Vce ≤ 1.5 V at 2.625 V, at mid code and at both end codes of the DAC.
- The common-emitter half of the gain stage hangs on a tap below the gain node T. On T itself its
  devices would see two Vbe, about 1.9 V at -10 °C. The tap drop has a part that does not scale
  with the headroom, from a resistor to ground, so that it stays inside 0.45 to 0.75 V at every
  corner. The resistor also holds the pair's collector down while VCC ramps with IREF still off.
- The gain devices carry no emitter degeneration. With only 2.5 V the load drop is a few tenths of
  a volt, and even 0.1 V of degeneration would cut the open-loop gain from about 20 to 3.
- The converter takes T directly, with no output follower, which would leave the converter's tail
  at 0 V. Its level shift is a divider from each collector to a follower's emitter, so it passes
  DC as it passes 1 GHz.
- The converter's pair is cascoded and keeps only about 0.55 V of Vce, with its cascode base on a
  Vbe multiplier standing on the tail. Every npn13G2 heats with its own power, with a time
  constant of 11.35 ns for a unit as ngspice runs it, so a pair device whose power follows its
  signal current gains in its own Vbe below some tens of MHz, which gave the chain a low-frequency shelf of up to
  2.5 dB. The buffer's pair runs at half the current density for the same reason.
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

The tables above, the datasheet and doc/dc_levels.rst come from one CI run: `bash .ci/run` on a
clean clone of commit d49198d next to a read-only copy of the project's shared documents, with
CI=true and an empty HOME, on 2026-12-24. It ended SIGNOFF PASS for `signoff/itia.toml` and
`signoff/converter.toml` and SIGNOFF OPEN for `signoff/tia.toml`, with only the rows of the pending
list failing and every planted fault caught. Later commits change documents and the pending
list's reasons only.

| Processor | Cores | Wall time | CPU time (`/usr/bin/time`, user + system) |
|---|---|---|---|
| AMD EPYC | 8 | 24 min 16 s | 177.7 min (10,578 s + 85 s) |

That is well above the 90 CPU-minutes that CI must stay within. The earlier runs in
doc/notes/ci-history.md were on an 8-core Intel Xeon @ 2.00GHz, where the run of edf4eb0 took
185.0 CPU-minutes and that of 0284c58 took 153.7. The circuit of d49198d differs from edf4eb0's
only in the drawn blocks' Metal1 tie bars and one substrate tie, and its testbenches run the same
decks. Each simulation runs on one thread, so the summed run time of a bench below is close to its
CPU time. The flow runs OpenROAD on two threads. Run times are read from the file times of each
run folder, and the last column is when the bench's last run ended, counted from the start of the
first run of `signoff/tia.toml`. The planted faults took 94 s of wall time after the rows, and the
two drawn blocks' configurations under a minute before them.

| Bench | Runs | Summed run time (min) | Longest run (min) | Done after (min) |
|---|---|---|---|---|
| ac | 5 | 1.0 | 0.2 | 0.2 |
| buffer_block | 5 | 0.0 | 0.0 | 17.0 |
| comparator | 25 | 10.3 | 0.6 | 17.0 |
| converter_block | 5 | 0.4 | 0.1 | 17.1 |
| dac_reach | 250 | 23.0 | 0.2 | 21.5 |
| dac_sweep | 5 | 1.5 | 0.4 | 17.1 |
| droop | 1 | 0.5 | 0.5 | 17.5 |
| flow | 1 | 1.7 | 1.7 | 14.7 |
| itia_block | 5 | 0.2 | 0.1 | 16.9 |
| levels | 5 | 0.3 | 0.1 | 13.5 |
| logic | 1 | 1.8 | 1.8 | 14.4 |
| model | 5 | 4.4 | 1.0 | 13.2 |
| noise | 5 | 1.6 | 0.4 | 0.6 |
| ramp | 5 | 2.3 | 0.5 | 15.2 |
| stab | 5 | 1.5 | 0.5 | 9.1 |
| startup | 5 | 1.0 | 0.2 | 15.3 |
| step | 5 | 0.7 | 0.2 | 17.2 |
| stress | 10 | 22.2 | 3.0 | 15.4 |
| system | 5 | 23.6 | 5.1 | 13.0 |
| trim | 51 | 62.0 | 1.5 | 16.5 |
| trim_drift | 20 | 10.6 | 0.9 | 18.7 |

The trim testbench (51 runs of a 114 ns transient with the logic in Icarus), the stress, system and
dac_reach testbenches take most of it. A trim run spends three quarters of its 2,900 time points on
the 20 ps corners of the 500 MHz clock, where ngspice restarts its step, and two thirds of its time
in device evaluation. Making the clock in the event-driven domain halved the trim run but let
Icarus run ahead of ngspice's rejected steps in 11 of 20 mismatch runs, and the default tolerance
stopped runs with "timestep too small", so neither was kept (doc/notes/ci-cost.md).
