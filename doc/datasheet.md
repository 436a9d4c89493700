# cleaneye-tia datasheet

cleaneye-tia is the receive front end of one 25 Gb/s NRZ optical lane in IHP SG13G2. It turns the current of an external photodiode into a differential CML signal into 50 Ω per side, with 54.0 dBΩ of transimpedance and 20.7 GHz of bandwidth at the typical corner. The input stage is the InP HBT shunt-feedback stage of Nosal's "60 GHz Bandwidth InP HBT Transimpedance Amplifiers for Optical Link Applications" (Section III, Input Stage Design), carried to npn13G2 at 2.5 V. At start-up, with the photodiode dark, a successive-approximation search trims the output offset through a 6-bit DAC, judged by a latched comparator on the outputs.

The IP is delivered as the SPICE subcircuit `tia` (cells/), the drawn core (layout/), the trim logic `trim_sar` in SystemVerilog (rtl/) and a real-number model of the chain (model/).

## Block diagram

```
 photodiode + bond wire (application)                     VCC 2.5 V
   IN ──► itia ──T──► converter ──► buffer ──┬──► OUTP / OUTN (50 Ω to VCC per side)
           │ replica ─REF─RC─┘ ▲             │
           │                   dac ◄─ code[5:0] ◄─ trim_sar ◄─ comparator ◄─┘
        bias ◄── IREF (100 µA)                    (logic, VDD_LOGIC 1.2 V)
```

| Block | Function |
|---|---|
| itia | shunt-feedback input stage (cascode and common-emitter halves, emitter-follower feedback, feedforward transistor across RF) and its full-scale DC replica |
| converter | cascoded npn pair between the gain node T and the replica level through a 100 Ω, 16 pF filter |
| buffer | cascode CML pair with on-chip 50 Ω back terminations |
| dac | 6-bit differential current steering into the converter's collectors |
| comparator | four-stage npn preamplifier, level shift, StrongARM latch and set-reset latch |
| bias | sg13_hv mirrors from IREF, the headroom current, the cascode base and the DAC's ΔVbe/R feed |
| trim_sar | reset synchroniser, wait, search, strobe and DONE |

## Pins

The levels are those of the typical corner (2.5 V, 27 °C), dark and with the DAC at code 100000, from the levels testbench of the CI run named below. The ranges cover the five corners.

| Pin | Block | Direction | Level | Use |
|---|---|---|---|---|
| IN | tia | in | 0.845 V (0.790 to 0.872 V) | photodiode anode; photocurrent flows in |
| OUTP, OUTN | tia | out | 2.332 V common mode (0.14 to 0.20 V below VCC) | CML outputs into 50 Ω to VCC; light makes OUTP − OUTN positive |
| VCC | tia | supply | 2.375 to 2.625 V | analog supply |
| GND | tia | supply | 0 V | common ground |
| VDD_LOGIC | tia, trim_sar | supply | 1.08 to 1.32 V | comparator latch, logic, kit buffer cells |
| IREF | tia | in | 100 µA | reference current, sunk by a diode-connected sg13_hv NMOS |
| CODE0 to CODE5 | tia ← trim_sar | in | VDD_LOGIC logic | DAC code; raising it moves OUTP − OUTN down |
| STROBE | tia ← trim_sar | in | VDD_LOGIC logic | comparator decides on the rising edge |
| DEC | tia → trim_sar | out | VDD_LOGIC logic | high when OUTP − OUTN is above the comparator's threshold, held until the next strobe |
| CLK | trim_sar | in | VDD_LOGIC logic | 500 MHz trim clock |
| RST_N | trim_sar | in | VDD_LOGIC logic | low holds code 100000; the rising edge starts the trim |
| DONE | trim_sar | out | VDD_LOGIC logic | trim finished, code frozen, strobe stopped |

Inside `tia` the code, strobe and decision lines cross between the logic and the analog blocks through sg13g2_buf_1 and sg13g2_buf_2 cells on a rail 20 mV inside VDD_LOGIC.

## Trim sequence

Release RST_N only after VCC, VDD_LOGIC and IREF have settled, with the photodiode dark. VCC must take at least 30 ns to rise from 0 V to its level. A 10 ns rise to 2.625 V on slow devices at −10 °C fails, with 1.61 V across the replica's feedback follower. The search then runs by itself and ends with DONE.

| Step | Clocks | Time at 500 MHz |
|---|---|---|
| RST_N released, two-flop synchroniser | 2 | 4 ns |
| wait for the replica filter (20 τ) | 16 | 32 ns |
| each bit, MSB first: trial bit set, chain and preamplifier settle | 3 | 6 ns |
| strobe high | 1 | 2 ns |
| decision travels back, bit kept if DEC is high | 1 | 2 ns |
| six bits | 30 | 60 ns |
| DONE after the release | 48 | 96 ns |

The system testbench releases RST_N at 12 ns and sees DONE at 106.05 ns at every corner. After DONE the code holds and the strobe stays low, so the latch does not kick the outputs during data. The comparator takes 1.22 ns to decide at ss_cold (comparator testbench, 8 mV), which is why DEC is read two clocks after the strobe rises.

## Conditions

Every figure below comes from the CI run named under Runs. The testbench fixture is the photodiode and bond-wire model of the specification (Cj 30 fF, Rs 20 Ω, Cp 20 fF, Lb 200 pH, Cin 15 fF), 50 Ω per side to VCC with 100 fF of pad, IREF 100 µA, and the clock through 50 Ω with 20 ps edges. Data is PRBS7 at 25 Gb/s, 0 to 100 µA, with 12 ps edges. The peaking inductor is a lumped model with a Q of 10 at 15 GHz.

| Corner | Process | VCC | VDD_LOGIC | Temperature | Passives, HBT |
|---|---|---|---|---|---|
| tt | tt | 2.5 V | 1.2 V | 27 °C | typical |
| ss_cold | ss | 2.375 V | 1.08 V | −10 °C | wcs |
| ss_hot | ss | 2.375 V | 1.08 V | 100 °C | wcs |
| ff_cold | ff | 2.625 V | 1.32 V | −10 °C | bcs |
| ff_hot | ff | 2.625 V | 1.32 V | 100 °C | bcs |

## Characteristics

The table holds every row of the specification and every row the project adds, at each corner. Where a row runs over mismatch samples, the cell holds the worst sample, and for a three-sigma row the binding side of mean ± 3σ. The netlist column says what each row was judged on. "schematic (converter, itia extracted)" means that the input stage and the converter were simulated from Magic's extraction of their drawn layout (capacitance only) and every other block from its schematic with estimated wire loads; signoff itself labels these rows "on the schematic". The model rows judge the real-number model, whose parameters were fitted from that netlist at the same corner. The table was written by `make datasheet` (tools/datasheet.py) from the run's values.

<!-- rows: written by make datasheet -->
| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Netlist | Testbench |
|---|---|---|---|---|---|---|---|---|
| transimpedance | ≥ 48 dBohm | 53.96 | 51.9 | 52.08 | 55.88 | 54.82 | schematic (converter, itia extracted) | ac |
| bandwidth | ≥ 15 GHz | 20.68 | 17.01 | 16.1 | 26.73 | 24.53 | schematic (converter, itia extracted) | ac |
| peaking | ≤ 2 dB | 0.7483 | 0.5794 | 0.7351 | 1.155 | 0.9597 | schematic (converter, itia extracted) | ac |
| input_noise | ≤ 3 uA | 1.693 | 1.555 | 1.839 | 1.575 | 1.936 | schematic (converter, itia extracted) | noise |
| offset_trimmed | ≤ 8 mV | 2.263 | 1.764 | 2.588 | 2.332 | 3.131 | schematic (converter, itia extracted) | trim, 10 samples |
| eye_opening | ≥ 70 % | 96.23 | 94.81 | 94.12 | 88.15 | 85.9 | schematic (converter, itia extracted) | system |
| power | ≤ 110 mW | 98.8 | – | – | – | – | schematic (converter, itia extracted) | system |
| offset_untrimmed | reported | 15.18 | 9.742 | 14.17 | 17.85 | 22.47 | schematic (converter, itia extracted) | trim, 10 samples |
| bandwidth_stretch | ≥ 20 GHz (stretch) | 20.68 | 17.01 | 16.1 | 26.73 | 24.53 | schematic (converter, itia extracted) | ac |
| input_noise_stretch | ≤ 2 uA (stretch) | 1.693 | 1.555 | 1.839 | 1.575 | 1.936 | schematic (converter, itia extracted) | noise |
| function_typical | ≤ 0 | 0 | – | – | – | – | schematic (converter, itia extracted) | system |
| function | ≤ 0 | 0 | 0 | 0 | 0 | 0 | schematic (converter, itia extracted) | system |
| loop_stability | ≥ 45 deg | 63.12 | 64.54 | 65.05 | 61.89 | 61.73 | schematic (converter, itia extracted) | stab |
| collector_emitter | ≤ 1.5 V | 1.334 | 1.371 | 1.317 | 1.335 | 1.279 | schematic (converter, itia extracted) | stress, vdd=2.625 |
| model_bandwidth | ≤ 10 % | 0.5963 | 0.5105 | 0.2284 | 1.109 | 1.096 | model, fitted on schematic (converter, itia extracted) | model |
| logic_bench | ≤ 0 | 0 | – | – | – | – | RTL in Icarus, model fitted on schematic (converter, itia extracted) | logic |
| logic_reset | ≤ 0 | 0 | – | – | – | – | RTL in Icarus, model fitted on schematic (converter, itia extracted) | logic |
| flow_routing | ≤ 0 | 0 | – | – | – | – | trim_sar routed by OpenROAD | flow |
| flow_setup | ≥ 0 ns | 0.1456 | – | – | – | – | trim_sar routed by OpenROAD | flow |
| flow_hold | ≥ 0 ns | 0.1252 | – | – | – | – | trim_sar routed by OpenROAD | flow |
| collector_emitter_low_supply | ≤ 1.5 V | 1.264 | 1.297 | 1.246 | 1.265 | 1.212 | schematic (converter, itia extracted) | stress, vdd=2.375 |
| lv_terminals | ≤ 1.32 V | 1.182 | 1.098 | 1.098 | 1.313 | 1.3 | schematic (converter, itia extracted) | stress, vdd=2.375, vdd=2.625 |
| resistor_current | ≤ 1 | – | – | – | – | 0.8786 | schematic (converter, itia extracted) | stress, vdd=2.625 |
| tap_window | ≥ 0.45 V, ≤ 0.75 V | 0.5775 | 0.4723 | 0.5538 | 0.6296 | 0.7108 | schematic (converter, itia extracted) | levels |
| lv_terminals_ramp | ≤ 1.32 V | – | – | – | 1.303 | 1.301 | schematic (converter, itia extracted) | ramp, vdd=2.625 |
| collector_emitter_ramp | ≤ 1.5 V | 1.364 | 1.442 | 1.239 | 1.424 | 1.235 | schematic (converter, itia extracted) | ramp, vdd=2.625 |
| startup_ringing | ≤ 1 mV | 0.243 | 0.303 | 0.209 | 0.329 | 0.2324 | schematic (converter, itia extracted) | startup |
| lv_terminals_strobing | ≤ 1.32 V | 1.144 | 1.067 | 1.044 | 1.283 | 1.281 | schematic | comparator |
| dark_offset_typical | ≤ 8 mV | 1.862 | – | – | – | – | schematic (converter, itia extracted) | system |
| offset_trimmed_typical | ≤ 8 mV | 1.863 | – | – | – | – | schematic (converter, itia extracted) | trim |
| dark_offset | ≤ 8 mV | 1.862 | 1.545 | 1.302 | 0.0405 | 1.949 | schematic (converter, itia extracted) | system |
| comparator_offset | ≤ 3.5 mV | 2.113 | – | – | – | – | schematic | comparator, 3sigma of 20 samples |
| comparator_vbc | ≤ 0.4 V | 0.3249 | 0.3416 | 0.3451 | 0.306 | 0.309 | schematic | comparator |
| dac_range | ≥ 100 mV | 141 | 103.8 | 134.6 | 150.4 | 171.4 | schematic (converter extracted) | dac_sweep |
| itia_bandwidth | ≥ 30 GHz (stretch) | 29.23 | 22.41 | 20.95 | 58.97 | 40.54 | schematic (itia extracted) | itia_block |
| converter_bandwidth | ≥ 40 GHz (stretch) | 32.44 | 27.49 | 27.1 | 37.65 | 37.7 | schematic (converter extracted) | converter_block |
| buffer_bandwidth | ≥ 40 GHz (stretch) | 59.39 | 57.25 | 55.41 | 64.04 | 60.19 | schematic | buffer_block |
| lowfreq_flatness | ≤ 0.5 dB | 0.7305 | 0.4941 | 0.2117 | 1.155 | 0.9259 | schematic (converter, itia extracted) | ac |
| lowfreq_droop | ≤ 1 dB | – | – | 0.07099 | – | – | schematic (converter, itia extracted) | droop |
| step_creep | ≤ 5 % | 8.367 | 5.848 | 2.804 | 12.79 | 10.39 | schematic (converter, itia extracted) | step |
| step_residue | ≤ 5 % | 8.216 | 5.797 | 2.516 | 13.05 | 10.38 | schematic (converter, itia extracted) | step |
| group_delay | ≤ 5 ps | 4.614 | 4.826 | 5.861 | 6.886 | 4.84 | schematic (converter, itia extracted) | ac |
| eye_opening_margin | ≥ 85 % | 96.23 | 94.81 | 94.12 | 88.15 | 85.9 | schematic (converter, itia extracted) | system |
| trim_temperature_drift | ≤ 4.5 mV | – | 2.512 | – | 3.916 | – | schematic (converter, itia extracted) | trim_drift, 10 samples |
| dac_reach | ≥ 6 mV | 37.1 | 28.87 | 36.17 | 35.47 | 37.61 | schematic (converter, itia extracted) | dac_reach, 3sigma of 50 samples |
| model_own_bandwidth | ≥ 15 GHz | 20.55 | 16.93 | 16.06 | 26.43 | 24.26 | model, fitted on schematic (converter, itia extracted) | model |
| model_cursors | ≤ 3 % | 1.544 | 2.564 | 2.281 | 1.774 | 1.561 | model, fitted on schematic (converter, itia extracted) | model |
| model_eye | reported | 85.87 | 96.71 | 98.16 | 91.25 | 88.86 | model, fitted on schematic (converter, itia extracted) | model |
| model_own_bandwidth_slow | ≥ 15 GHz | – | – | 16.06 | – | – | model, fitted on schematic (converter, itia extracted) | model |
<!-- end of rows -->

Every binding row of the specification is met at every corner, and so is every row of the model, the logic and the flow. Five project rows are missed and stand in the pending list. The self-heating of the converter's and the buffer's pairs still lifts the gain below some tens of MHz, by 1.15 dB at ff_cold against the 0.5 dB that `lowfreq_flatness` allows, and a 100 µA step creeps by 12.8 % over 50 ns there (`step_creep`, `step_residue`, 5 %). The group delay spreads by ±5.9 ps at ss_hot and ±6.9 ps at ff_cold against ±5 ps (`group_delay`). The stretch bandwidth of 20 GHz is missed at ss_cold and ss_hot, the stretch noise of 2 µA is met at every corner, and the stretch allocations of the input stage and the converter are missed at some corners.

Power at the other corners, from the same system testbench: 72.4 mW at ss_cold, 88.7 mW at ss_hot, 114.6 mW at ff_cold and 138.4 mW at ff_hot. The specification states power at the typical corner only.

## Input range

This release takes at most 0.5 mApp of photocurrent (PRBS, average half of that). Every row above holds at 100 µApp, and the stress testbench holds every npn13G2 to 1.5 V from collector to emitter with 0.5 mApp at 2.625 V. Above that the chain breaks its device limits and closes its eye, because it has no gain control yet. With 1 mApp of PRBS7 at ff_hot and 2.625 V, the buffer's input device xbuf.xq2a reaches 1.523 V at code 000000 and the feedback follower Q6 1.484 V at mid code. On the extracted core at tt, 1 mApp gives 170 mV of differential swing where a linear chain would give 440 mV, 12 ps of crossing spread and a 76 % eye, and 2 mApp gives 195 mV, 19 ps and 60 %. These figures come from runs of the stress and system testbenches at 1 and 2 mApp on a copy of commit fed37cb, outside CI.

| Quantity | Limit |
|---|---|
| Photocurrent | 0 to 0.5 mApp, 0.25 mA average |
| VCC | 2.375 to 2.625 V |
| VCC rise from 0 V to its level | at least 30 ns |
| VDD_LOGIC | 1.08 to 1.32 V |
| Temperature | −10 to 100 °C |

## Curves

Transimpedance of OUTP − OUTN against frequency (ac testbench, thermal nodes held in the sweep):

![transimpedance](transimpedance.png)

Group delay of the same response. From 0.1 to 15 GHz it stays within ±4.6 ps of its middle at tt, ±4.8 ps at ss_cold, ±5.9 ps at ss_hot, ±6.9 ps at ff_cold and ±4.8 ps at ff_hot. Above 1 GHz the delay rises with the input stage's loop peaking, which the 5 fF capacitor across RF damps. Below 1 GHz two doublets near 200 to 300 MHz, from the comparator's input and from the converter's level shift, move the delay at 0.1 GHz by up to 13 ps, and they set the spread at ff_cold (see doc/notes/group-delay-and-overshoot.md).

![group delay](group-delay.png)

Input-referred noise current density, the output noise density over the transimpedance at each frequency (noise testbench, .noise on the whole circuit at its operating point):

![input noise](input-noise.png)

The eye at 100 µApp, OUTP − OUTN over the last two PRBS7 periods after start-up and trim, folded at the latency and phase that the eye measurement finds (system testbench):

![eye](eye.png)

Output offset before and after trim over the ten mismatch samples of each corner (trim testbench):

![offset before and after trim](offset-trim.png)

## Real-number model

model/tia_model.sv models the chain as the photodiode network of equation (1) of the InP reference, the input stage as two poles and a zero, the converter and the buffer as one pole each with a self-heating shelf after the converter, the DAC as a weight a bit, and the comparator as an offset and a decision. The model testbench fits its parameters at each corner from the chain's own responses, its AC sweep, its DC slope and a single-bit 100 µA pulse, on the same netlist as the other rows (doc/implementation.md). In the CI run its bandwidth lies within 0.2 % to 1.1 % of the transistors' (row model_bandwidth), and its pre-cursor, main cursor and first two post-cursors of the single-bit pulse lie within 1.5 % to 2.6 % of the transistors' main cursor (row model_cursors).

The model's PRBS7 eye at 100 µApp, with the system testbench's bits and eye measurement, against the transistors':

| Corner | Model (%) | Transistors (%) | Model less transistors (points) |
|---|---|---|---|
| tt | 85.9 | 96.2 | −10.4 |
| ss_cold | 96.7 | 94.8 | +1.9 |
| ss_hot | 98.2 | 95.0 | +3.2 |
| ff_cold | 91.3 | 88.2 | +3.1 |
| ff_hot | 88.9 | 85.9 | +3.0 |

The pulses agree within a few percent of the main cursor at every corner, but the eye figure takes the phase of the widest opening in millivolts and divides by the swing there, so a small shift of that phase moves it by several points. `make model-records` runs long records on the model at each corner (doc/model_records.md, which names its run): a PRBS31 eye of 65,536 bits opens 86.2 % to 97.8 %, and after trim no offset inside the DAC's reach is left above 2.9 mV. These are the model's figures, not the transistors'.

## Trim logic implementation

trim_sar goes through the kit's stock OpenROAD flow (flow/) at 500 MHz with the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) libraries and a 5 % derate. The routed block holds 109 instances (1,974 µm² of cells) on a die of 14,007 µm². It routes with no violation, with 0.146 ns of setup slack and 0.125 ns of hold slack. The self-checking logic testbench runs 49 searches around the model fitted at tt, six of them interrupted by a reset, and the reset test in Icarus finds no unknown output.

## Layout

The input stage with its replica and the converter are drawn by klayout.db scripts (layout/itia.py, layout/converter.py). Both are DRC-clean and match their schematics in LVS. Their supply, ground, tail and load wires are still signal-width tracks that exceed the metals' current limits (doc/notes/resistor-and-wire-current.md).

| Block | Area (µm²) | Extracted wiring (fF) | Matching |
|---|---|---|---|
| itia | 16,674 | 378 | stage and replica units in common-centroid npn and resistor rows, the replica's units split between both ends, dummies at both ends |
| converter | 44,408 | 445 | pair drawn ABBA four times and its cascodes ABBA twice, each row between dummies, loads interdigitated |

![input stage](itia-layout.png) ![converter](converter-layout.png)

## Runs

The characteristics, pin levels, curves, areas and flow figures come from `bash .ci/run` on a clean clone of commit d49198d, next to a read-only copy of the project's shared documents, with CI=true and an empty HOME, on an 8-core AMD EPYC on 2026-12-24. It ended SIGNOFF PASS for the two drawn blocks and SIGNOFF OPEN for the whole circuit, with only the rows of the pending list failing, and every planted fault caught. The failing 10 ns rise of the trim sequence comes from `signoff sim signoff/tia.toml ramp --corner ss_cold --at vdd=2.625` on commit 594707a, whose ramp testbench raised VCC in 10 ns (input stage and converter extracted). The input-range figures come from the runs named in that section, and the model records from `make model-records`, whose commit is named in doc/model_records.md.
