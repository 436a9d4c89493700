# cleaneye-tia

cleaneye-tia is a 25 Gb/s NRZ transimpedance amplifier for the receive lane of a short-reach optical
link in IHP SG13G2. It turns a photodiode current into a differential CML output into 50 Ω per
side. The input stage is the InP HBT shunt-feedback stage of Nosal's "60 GHz Bandwidth InP HBT
Transimpedance Amplifiers for Optical Link Applications" (Section III, Input Stage Design), carried
to npn13G2. A single-ended-to-differential converter compares it against a 1/4-scale replica, and a
cascode CML buffer drives the pads. At start-up, with the photodiode dark, a successive-approximation
search in SystemVerilog sets a 6-bit DC balance DAC, judged by a latched comparator on the outputs.

```
 photodiode + bond wire (testbench)                        VCC 2.5 V
   IN ──► itia ──T──► converter ──► buffer ──┬──► OUTP / OUTN (50 Ω to VCC per side)
           │ replica ─REF─RC─┘ ▲             │
           │                   dac ◄─ code[5:0] ◄─ trim_sar ◄─ comparator ◄─┘
        bias ◄── IREF (100 µA)                    (logic, VDD_LOGIC 1.2 V)
```

This is the first cut of the whole circuit as transistors. Every block is hand-written SPICE of
the kit's devices with estimated wire loads. Nothing is drawn yet, so every figure below comes
from the schematic.

## Results

Every figure below comes from the schematic (all blocks as transistors, with estimated wire
loads), in the CI run of `signoff run signoff/tia.toml` named under CI time (commit 16c18d1), at the five locked
corners. Where a row runs over mismatch samples, the cell holds the worst sample at that corner
(for the comparator, the larger side of mean ± 3σ over 20 samples). The function rows count bit
errors over the last 254 bits of PRBS7 after start-up and trim.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| transimpedance | ≥ 48 dBohm | 52.86 | 50.73 | 51.82 | 54.58 | 54.1 |
| bandwidth | ≥ 15 GHz | 26.67 | 21.63 | 19.83 | 37.4 | 32.64 |
| peaking | ≤ 2 dB | 0.5563 | 0.4023 | 0.466 | 0.6365 | 0.7846 |
| input_noise | ≤ 3 uA | 1.758 | 1.684 | 1.957 | 1.592 | 1.959 |
| offset_trimmed | ≤ 8 mV | 2.426 | 2.584 | 2.064 | 1.947 | 2.155 |
| eye_opening | ≥ 70 % | 89.52 | 98.08 | 96.42 | 88.9 | 89.38 |
| power | ≤ 110 mW | 81.8 | – | – | – | – |
| offset_untrimmed | reported | 32.29 | 23.97 | 39.12 | 31.64 | 47.46 |
| bandwidth_stretch | ≥ 20 GHz (stretch) | 26.67 | 21.63 | 19.83 | 37.4 | 32.64 |
| input_noise_stretch | ≤ 2 uA (stretch) | 1.758 | 1.684 | 1.957 | 1.592 | 1.959 |
| function_typical | ≤ 0 | 0 | – | – | – | – |
| function | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| loop_stability | ≥ 45 deg | 65.28 | 66.13 | 66.86 | 64.51 | 64.63 |
| collector_emitter | ≤ 1.5 V | 1.452 | 1.442 | 1.475 | 1.451 | 1.461 |
| collector_emitter_low_supply | ≤ 1.5 V | 1.272 | 1.306 | 1.315 | 1.273 | 1.292 |
| lv_terminals | ≤ 1.32 V | 1.223 | 1.081 | 1.081 | 1.322 | 1.322 |
| lv_terminals_ramp | ≤ 1.32 V | – | – | – | 1.323 | 1.323 |
| collector_emitter_ramp | ≤ 1.5 V | – | – | – | 1.883 | 1.743 |
| lv_terminals_strobing | ≤ 1.32 V | 1.33 | 1.199 | 1.187 | 1.47 | 1.447 |
| dark_offset_typical | ≤ 8 mV | 1.67 | – | – | – | – |
| dark_offset | ≤ 8 mV | 1.67 | 0.9181 | 1.6 | 0.9418 | 0.3882 |
| comparator_offset | ≤ 3.5 mV | 2.11 | – | – | – | – |
| dac_range | ≥ 100 mV | 129 | 127.9 | 109.4 | 140 | 117.7 |
| itia_bandwidth ¹ | ≥ 30 GHz (stretch) | 37.89 | 26.9 | 24.47 | 62.35 | 60.57 |
| converter_bandwidth | ≥ 40 GHz (stretch) | 43.52 | 37.9 | 36.18 | 51.48 | 50.94 |
| buffer_bandwidth | ≥ 40 GHz (stretch) | 71.26 | 67.79 | 63.8 | 77.85 | 73.03 |

¹ After the CI run, the itia block testbench was changed to take its bias from the bias block
rather than from ideal sources sized for tt. This row comes from `signoff sim signoff/tia.toml
itia_block` on the schematic, run at the commit that made that change.

The locked rows of the specification that are built are all met on the schematic. The rows of the
real-number model, the logic bench and the OpenROAD flow are not built yet, and no block is drawn,
so none of the binding rows has been judged on an extracted core. Four project rows are missed
(`lv_terminals`, `lv_terminals_ramp`, `collector_emitter_ramp`, `lv_terminals_strobing`), and
the stretch bandwidth of 20 GHz is missed at ss_hot. Each open item is in `signoff/pending` with
its reason, and "DC levels at the corners" in doc/ gives the operating point at each corner and what does not
close yet.

Two circuit faults are planted as patches under tests/faults/ and must be caught by CI. The
comparator with swapped inputs trims the wrong way and fails `dark_offset_typical`. The feedback
resistor drawn at twice its length fails `bandwidth` (12.1 GHz at ss_hot). It cannot fail
`transimpedance`, because that row has only a minimum and the longer resistor raises the gain.

## Building and checking

Two commands, from the project's root:

```
make          # builds the trim logic for Icarus and the generated testbench files
make check    # runs the measurement tests, prints signoff/pending and runs signoff on each configuration
```

On a fresh machine, `.ci/run` installs the packages that these use (make, patch, pytest, NumPy)
and then runs `make check`, which is the test command. The machine must also carry ngspice 45,
Icarus Verilog, the ihp-sg13g2 kit under `$PDK_ROOT`, and `signoff`.

`signoff` is the project's sign-off tool and is needed to run the checks. It simulates every
testbench at each corner and mismatch sample, holds each figure to its row, and ends with a
verdict. Only SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, which means that every
failed item stands in `signoff/pending` with its reason. That list is printed at the start of
`make check`.

| Path | Contents |
|---|---|
| cells/ | one block a file (bias, itia, inductor, converter, dac, buffer, comparator) and the top level tia |
| rtl/ | trim_sar.sv and its d_cosim wrapper |
| bench/ | ngspice testbenches on one fixture, and files generated by tools/ |
| tools/ | eye and noise measurements, PRBS7 and probe generators |
| tests/ | tests of the measurements, and planted faults under tests/faults/ |
| signoff/ | the locked limits, the configuration with the project's rows, and the pending list |
| doc/ | design review, DC levels at the corners, and notes on design failures |

## What changed from the InP design

- The supply is 2.5 V rather than 3.3 V, because npn13G2 breaks down near 1.6 V. Every device is
  held to Vce ≤ 1.5 V at 2.625 V.
- The common-emitter half of the gain stage hangs on a tap below the gain node T. On T itself its
  devices would see two Vbe, about 1.9 V at -10 °C. The tap drop has a fixed part (a sink of six
  times the bias current) so that it stays inside 0.45 to 0.75 V at every corner.
- The gain devices carry no emitter degeneration. With only 2.5 V the load drop is a few tenths of
  a volt, and even 0.1 V of degeneration would cut the open-loop gain from about 20 to 3.
- The converter takes T directly, with no output follower, which would leave the converter's tail
  at 0 V.
- The feedback follower's collector drop and the converter's load drop track the headroom
  VCC - T, through a current (VCC - 2 Vbe)/R_H from the bias block. A fixed drop cannot stay below
  1.5 V at ff_hot and out of saturation at ss_cold at once.
- The reference side of the converter comes from a 1/4-scale replica of the input stage through a
  100 MHz filter, and the DC balance is set once at start-up, with the photodiode dark, by a 6-bit
  DAC under a successive-approximation search.
- Transmission-line sections become lumped inductors with a Q of 10 at 15 GHz. The split gain
  stage and the feedforward transistor whose Cbc sits across RF stay as in the reference.

## CI time

The results table above and the table of DC levels in doc/ come from one CI run: `bash .ci/run` on a clean clone of
commit 16c18d1, with an empty HOME, on an 8-core machine, on 2026-12-20. Later commits change
documents, tests, the pending list and the itia block testbench only (see ¹). The run ended SIGNOFF OPEN, with both planted faults caught.

CI aims at 30 minutes on 8 cores and does not meet it yet. That run took 50 minutes of wall time
and 280 CPU-minutes (`time`). Each simulation runs on one thread, so the summed run time of a bench below is close
to its CPU time. The last column is when the bench's last run ended, counted from the first run's
start. Run times are read from the file times of each run folder.

| Bench | Runs | Summed run time (min) | Longest run (min) | Done after (min) |
|---|---|---|---|---|
| ac | 5 | 0.5 | 0.1 | 0.1 |
| buffer_block | 5 | 0.0 | 0.0 | 34.0 |
| comparator | 25 | 44.0 | 2.2 | 35.1 |
| converter_block | 5 | 0.3 | 0.1 | 34.0 |
| dac_sweep | 5 | 0.8 | 0.4 | 33.9 |
| itia_block | 5 | 0.1 | 0.1 | 33.9 |
| noise | 5 | 1.2 | 0.3 | 0.3 |
| ramp | 2 | 9.1 | 4.7 | 27.7 |
| stab | 5 | 1.0 | 0.3 | 15.4 |
| stress | 15 | 20.8 | 1.7 | 23.1 |
| system | 5 | 81.0 | 19.3 | 33.5 |
| trim | 50 | 115.9 | 3.3 | 16.1 |
| fault: comparator_swapped | 1 | 14.9 | 14.9 | 50.0 |
| fault: rf_double_length | 5 | 0.4 | 0.1 | 35.3 |

The system bench dominates. About a third of its steps fall in the first 20 ns, where the input
stage still rings during the supply ramp (see the note on input stage ringing in doc/notes), and another third in
the 15.5 ns of 25 Gb/s data with 12 ps edges (ff_hot: 15500 and 14400 of 43900 steps). The swapped-comparator fault reruns that bench at tt after the main runs, which
adds its whole length to the wall time.
