# cleaneye-tia

cleaneye-tia is a 25 Gb/s NRZ transimpedance amplifier for the receive lane of a short-reach optical
link in IHP SG13G2. It turns a photodiode current into a differential CML output into 50 Ω per
side. The input stage is the InP HBT shunt-feedback stage of Nosal's "60 GHz Bandwidth InP HBT
Transimpedance Amplifiers for Optical Link Applications" (Section III, Input Stage Design), carried
to npn13G2. A single-ended-to-differential converter compares it against a full-scale replica, and
a cascode CML buffer drives the pads. At start-up, with the photodiode dark, a successive-approximation
search in SystemVerilog sets a 6-bit DC balance DAC, judged by a latched comparator on the outputs.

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
commit bccff1b), at the five locked corners. The input stage and the converter are simulated from
their extracted layouts (Magic's extraction of the GDS that `make` draws, capacitance only), and
the bias block, DAC, buffer, comparator and kit cells from their schematics with estimated wire
loads. signoff labels these rows "on the schematic" because part of the netlist is a schematic;
its run folders hold the extracted netlists (see the `tool:` line in `signoff/pending`). Where a
row runs over mismatch samples, the cell holds the worst sample at that corner, and for the rows
with a three-sigma statistic the binding side of mean ± 3σ (comparator 20 samples, DAC reach 50).
The function rows count bit errors over the last 254 bits of PRBS7 after start-up and trim.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| transimpedance | ≥ 48 dBohm | 52.84 | 50.64 | 51.47 | 54.57 | 54.17 |
| bandwidth | ≥ 15 GHz | 23.89 | 19.94 | 18.49 | 30.95 | 27.93 |
| peaking | ≤ 2 dB | 1.158 | 0.9906 | 1.058 | 1.264 | 1.372 |
| input_noise | ≤ 3 uA | 1.817 | 1.717 | 2.004 | 1.649 | 2.028 |
| offset_trimmed | ≤ 8 mV | 3.298 | 2.644 | 4.21 | 2.945 | 4.495 |
| eye_opening | ≥ 70 % | 82.6 | 95.69 | 96.78 | 85.89 | 83.38 |
| power | ≤ 110 mW | 97.54 | – | – | – | – |
| offset_untrimmed | reported | 42.27 | 26.07 | 35.1 | 54.27 | 64.19 |
| bandwidth_stretch | ≥ 20 GHz (stretch) | 23.89 | 19.94 | 18.49 | 30.95 | 27.93 |
| input_noise_stretch | ≤ 2 uA (stretch) | 1.817 | 1.717 | 2.004 | 1.649 | 2.028 |
| function_typical | ≤ 0 | 0 | – | – | – | – |
| function | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| loop_stability | ≥ 45 deg | 57.69 | 58.88 | 60.05 | 56.3 | 56.81 |
| collector_emitter | ≤ 1.5 V | 1.419 | 1.436 | 1.459 | 1.424 | 1.493 |
| collector_emitter_low_supply | ≤ 1.5 V | 1.283 | 1.313 | 1.296 | 1.283 | 1.327 |
| lv_terminals | ≤ 1.32 V | 1.182 | 1.063 | 1.064 | 1.313 | 1.3 |
| lv_terminals_ramp | ≤ 1.32 V | – | – | – | 1.303 | 1.301 |
| collector_emitter_ramp | ≤ 1.5 V | – | – | – | 1.65 | 1.699 |
| startup_ringing | ≤ 1 mV | 0.3238 | 0.4044 | 0.3538 | 0.2908 | 0.3316 |
| lv_terminals_strobing | ≤ 1.32 V | 1.144 | 1.067 | 1.044 | 1.283 | 1.281 |
| dark_offset_typical | ≤ 8 mV | 1.942 | – | – | – | – |
| offset_trimmed_typical | ≤ 8 mV | 1.931 | – | – | – | – |
| dark_offset | ≤ 8 mV | 1.942 | 1.628 | 1.357 | 0.1193 | 1.866 |
| comparator_offset | ≤ 3.5 mV | 2.113 | – | – | – | – |
| comparator_vbc | ≤ 0.4 V | 0.3249 | 0.3416 | 0.3451 | 0.306 | 0.309 |
| dac_range | ≥ 100 mV | 151.2 | 108.9 | 146.6 | 161 | 187.7 |
| itia_bandwidth | ≥ 30 GHz (stretch) | 30.99 | 24.18 | 22.27 | 61.16 | 41.04 |
| converter_bandwidth | ≥ 40 GHz (stretch) | 32.52 | 29.23 | 28.25 | 36.9 | 36.53 |
| buffer_bandwidth | ≥ 40 GHz (stretch) | 69.39 | 66.21 | 62.15 | 75.98 | 71.04 |
| lowfreq_flatness | ≤ 1 dB | 0 | 0.01918 | 0.3504 | 0 | 0 |
| lowfreq_droop | ≤ 1 dB | – | – | 0 | – | – |
| trim_temperature_drift | ≤ 4.5 mV | – | 4.073 | – | 4.308 | – |
| dac_reach | ≥ 6 mV | 38.1 | 28.09 | 38.25 | 36.02 | 39.63 |

Every binding row of the specification that is built is met at every corner, with the core
extracted: transimpedance, bandwidth, peaking, input noise, offset after trim over 10 samples,
eye opening and power. The stretch bandwidth of 20 GHz is missed at ss_cold and ss_hot and the
stretch noise of 2 µA at ss_hot and ff_hot. The rows of the real-number model, the logic bench and
the OpenROAD flow are not built yet.

## Open items

Each open item stands in `signoff/pending` with its reason, and `make check` prints that list
first. Besides the real-number model, the logic bench and the OpenROAD flow, which are not built
yet, one project row is missed: the converter's reference-side units reach 1.65 to 1.70 V Vce for
a few nanoseconds when VCC comes up well before IREF (`collector_emitter_ramp`, four attempts
recorded in the pending list). The stretch rows of 20 GHz and 2 µA, and the stretch allocations of
the input stage and the converter, are missed at some corners, as the table shows.

## Building and checking

Two commands, from the project's root:

```
make          # trim logic for Icarus, both layouts and their extraction, generated testbench files
make check    # measurement tests, then signoff/pending, then signoff on each configuration
```

On a fresh machine, `.ci/run` installs the packages that these use (make, patch, pytest, NumPy)
and then runs `make check`, which is the test command. The machine must also carry ngspice 45,
Icarus Verilog, KLayout, Magic and Netgen, the ihp-sg13g2 kit under `$PDK_ROOT`, and `signoff`.

`signoff` is the project's sign-off tool and is needed to run the checks. It draws nothing: it runs
DRC, LVS and extraction on the drawn blocks (`signoff/itia.toml`, `signoff/converter.toml`),
simulates every testbench of `signoff/tia.toml` at each corner and mismatch sample, holds each
figure to its row, and ends with a verdict. Only SIGNOFF PASS is signed off. The two drawn blocks
end SIGNOFF PASS on their own. The whole circuit ends SIGNOFF OPEN, which means that every failed
item stands in `signoff/pending` with its reason.

`make crossed` runs each block's shortest testbench at six corners that cross process, supply,
temperature and the passives, outside CI. The results are in `doc/crossed_corners.rst`.

| Path | Contents |
|---|---|
| cells/ | one block a file (bias, itia, inductor, converter, dac, buffer, comparator) and the top level tia |
| layout/ | itia.py and converter.py, one klayout.db script a drawn block |
| rtl/ | trim_sar.sv and its d_cosim wrapper |
| bench/ | ngspice testbenches on one fixture, and files generated by tools/ |
| tools/ | eye and noise measurements, PRBS7, probe and thermal-hold generators |
| tests/ | tests of the measurements and generators, and planted faults under tests/faults/ |
| signoff/ | the locked limits, one configuration for the whole circuit and one for each drawn block, and the pending list |
| crossed/ | the configuration of the crossed corners |
| doc/ | design review, DC levels, crossed corners, layout pictures, and notes on design failures |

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

Three faults are planted as patches under tests/faults/ and must be caught by CI:

| Fault | Caught by |
|---|---|
| feedback resistor drawn at twice its length, in schematic and layout | `bandwidth` (ss_hot) |
| comparator inputs swapped, so the trim runs the wrong way | `offset_trimmed_typical` (one nominal trim at tt) |
| via missing from the converter's reference filter resistor to REFF | LVS of `signoff/converter.toml` |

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

The tables above, and the DC levels in doc/, come from one CI run: `bash .ci/run` on a clean
clone of commit bccff1b next to a read-only copy of ../shared, with CI=true and an empty HOME, on
an 8-core machine, on 2026-12-20. It ended SIGNOFF PASS for `signoff/itia.toml` and
`signoff/converter.toml` and SIGNOFF OPEN for `signoff/tia.toml`, with every planted fault caught.
It took 13 minutes 57 seconds of wall time and 103.6 CPU-minutes (6160 s user and 56 s system, from
`/usr/bin/time`), against the 30-minute aim and the 120-CPU-minute limit. Later commits change
documents only. Two earlier clean-clone runs, of f894827 and dd206bc, ended the same way in 13 min
21 s and 98.6 CPU-minutes and in 13 min 59 s and 103.8 CPU-minutes.

Each simulation runs on one thread, so the summed run time of a bench below is close to its CPU
time. The last column is when the bench's last run ended, counted from the first run's start of
`signoff/tia.toml`. Run times are read from the file times of each run folder. The two drawn
blocks' configurations took under a minute together before it (DRC 7 and 8 s, LVS and extraction
1 s each, block testbench 4 s, layout fault 4 s).

| Bench | Runs | Summed run time (min) | Longest run (min) | Done after (min) |
|---|---|---|---|---|
| ac | 5 | 0.6 | 0.2 | 0.2 |
| buffer_block | 5 | 0.0 | 0.0 | 9.4 |
| comparator | 25 | 7.6 | 0.4 | 9.4 |
| converter_block | 5 | 0.2 | 0.1 | 9.4 |
| dac_reach | 250 | 14.8 | 0.1 | 12.6 |
| dac_sweep | 5 | 0.8 | 0.3 | 9.5 |
| droop | 1 | 0.8 | 0.8 | 10.2 |
| fault: comparator_swapped | 2 | 1.0 | 0.5 | 13.2 |
| fault: rf_double_length | 6 | 0.9 | 0.3 | 13.0 |
| itia_block | 5 | 0.2 | 0.1 | 9.4 |
| noise | 5 | 0.5 | 0.1 | 0.2 |
| ramp | 2 | 3.1 | 1.6 | 9.1 |
| stab | 5 | 0.8 | 0.2 | 4.3 |
| startup | 5 | 1.2 | 0.3 | 8.0 |
| stress | 15 | 18.0 | 1.4 | 8.7 |
| system | 5 | 12.8 | 2.6 | 6.2 |
| trim | 51 | 29.0 | 0.7 | 8.7 |
| trim_drift | 20 | 9.7 | 0.6 | 10.9 |

The trim bench (51 runs, each a 102 ns transient with the logic in Icarus) and the stress bench
(three codes in each of 15 runs) cost most. Four things brought the run down from 280 CPU-minutes:
ending the start-up ringing, step ceilings fitted to each transient with ngspice's default
truncation-error tolerance where XSPICE devices had cut it, a binary search of the comparator's
threshold in place of a slow ramp, and operating points that go straight to gmin stepping where
the direct Newton attempt never converges. The swapped-comparator fault now fails a nominal trim
row at tt instead of rerunning the system bench.
