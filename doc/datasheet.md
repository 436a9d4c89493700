# cleaneye-tia datasheet

cleaneye-tia is the receive front end of one 25 Gb/s NRZ optical lane in IHP SG13G2. It turns the current of an external photodiode into a differential CML signal into 50 Ω per side, with 52.8 dBΩ of transimpedance and 23.9 GHz of bandwidth at the typical corner. The input stage is the InP HBT shunt-feedback stage of Nosal's "60 GHz Bandwidth InP HBT Transimpedance Amplifiers for Optical Link Applications" (Section III, Input Stage Design), carried to npn13G2 at 2.5 V. At start-up, with the photodiode dark, a successive-approximation search trims the output offset through a 6-bit DAC, judged by a latched comparator on the outputs.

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
| converter | npn pair between the gain node T and the replica level through a 100 Ω, 16 pF filter |
| buffer | cascode CML pair with on-chip 50 Ω back terminations |
| dac | 6-bit differential current steering into the converter's collectors |
| comparator | four-stage npn preamplifier, level shift, StrongARM latch and set-reset latch |
| bias | sg13_hv mirrors from IREF, the headroom current, the cascode base and the DAC's ΔVbe/R feed |
| trim_sar | reset synchroniser, wait, search, strobe and DONE |

## Pins

The levels are those of the typical corner (2.5 V, 27 °C), dark and with the DAC at code 100000, from the stress testbench of the CI run named below. The ranges cover the five corners (the output common mode from the buffer testbench).

| Pin | Block | Direction | Level | Use |
|---|---|---|---|---|
| IN | tia | in | 0.845 V (0.789 to 0.873 V) | photodiode anode; photocurrent flows in |
| OUTP, OUTN | tia | out | 2.336 V common mode (0.13 to 0.18 V below VCC) | CML outputs into 50 Ω to VCC; light makes OUTP − OUTN positive |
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

Release RST_N only after VCC, VDD_LOGIC and IREF have settled, with the photodiode dark. The search then runs by itself and ends with DONE.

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
| transimpedance | ≥ 48 dBohm | 52.84 | 50.64 | 51.47 | 54.57 | 54.17 | schematic (converter, itia extracted) | ac |
| bandwidth | ≥ 15 GHz | 23.89 | 19.94 | 18.5 | 30.94 | 27.93 | schematic (converter, itia extracted) | ac |
| peaking | ≤ 2 dB | 1.176 | 1.008 | 1.078 | 1.284 | 1.393 | schematic (converter, itia extracted) | ac |
| input_noise | ≤ 3 uA | 1.819 | 1.719 | 2.007 | 1.651 | 2.031 | schematic (converter, itia extracted) | noise |
| offset_trimmed | ≤ 8 mV | 1.736 | 1.971 | 3.192 | 2.796 | 3.477 | schematic (converter, itia extracted) | trim, 10 samples |
| eye_opening | ≥ 70 % | 82.52 | 95.71 | 96.67 | 85.83 | 83.3 | schematic (converter, itia extracted) | system |
| power | ≤ 110 mW | 97.55 | – | – | – | – | schematic (converter, itia extracted) | system |
| offset_untrimmed | reported | 27.88 | 16.98 | 23.57 | 36.32 | 43.02 | schematic (converter, itia extracted) | trim, 10 samples |
| bandwidth_stretch | ≥ 20 GHz (stretch) | 23.89 | 19.94 | 18.5 | 30.94 | 27.93 | schematic (converter, itia extracted) | ac |
| input_noise_stretch | ≤ 2 uA (stretch) | 1.819 | 1.719 | 2.007 | 1.651 | 2.031 | schematic (converter, itia extracted) | noise |
| function_typical | ≤ 0 | 0 | – | – | – | – | schematic (converter, itia extracted) | system |
| function | ≤ 0 | 0 | 0 | 0 | 0 | 0 | schematic (converter, itia extracted) | system |
| loop_stability | ≥ 45 deg | 57.55 | 58.75 | 59.91 | 56.16 | 56.67 | schematic (converter, itia extracted) | stab |
| collector_emitter | ≤ 1.5 V | 1.42 | 1.436 | 1.461 | 1.424 | 1.495 | schematic (converter, itia extracted) | stress, vdd=2.625 |
| model_bandwidth | ≤ 10 % | 5.406 | 5.47 | 6.11 | 3.265 | 4.468 | model, fitted on schematic (converter, itia extracted) | model |
| logic_bench | ≤ 0 | 0 | – | – | – | – | RTL in Icarus, model fitted on schematic (converter, itia extracted) | logic |
| logic_reset | ≤ 0 | 0 | – | – | – | – | RTL in Icarus, model fitted on schematic (converter, itia extracted) | logic |
| flow_routing | ≤ 0 | 0 | – | – | – | – | trim_sar routed by OpenROAD | flow |
| flow_setup | ≥ 0 ns | 0.1456 | – | – | – | – | trim_sar routed by OpenROAD | flow |
| flow_hold | ≥ 0 ns | 0.1252 | – | – | – | – | trim_sar routed by OpenROAD | flow |
| collector_emitter_low_supply | ≤ 1.5 V | 1.283 | 1.313 | 1.297 | 1.284 | 1.328 | schematic (converter, itia extracted) | stress, vdd=2.375 |
| lv_terminals | ≤ 1.32 V | 1.182 | 1.063 | 1.064 | 1.313 | 1.3 | schematic (converter, itia extracted) | stress |
| lv_terminals_ramp | ≤ 1.32 V | – | – | – | 1.305 | 1.304 | schematic (converter, itia extracted) | ramp |
| collector_emitter_ramp | ≤ 1.5 V | – | – | – | 1.58 | 1.369 | schematic (converter, itia extracted) | ramp |
| startup_ringing | ≤ 1 mV | 0.2797 | 0.3904 | 0.2812 | 0.2861 | 0.2645 | schematic (converter, itia extracted) | startup |
| lv_terminals_strobing | ≤ 1.32 V | 1.144 | 1.067 | 1.044 | 1.283 | 1.281 | schematic | comparator |
| dark_offset_typical | ≤ 8 mV | 1.937 | – | – | – | – | schematic (converter, itia extracted) | system |
| offset_trimmed_typical | ≤ 8 mV | 1.932 | – | – | – | – | schematic (converter, itia extracted) | trim |
| dark_offset | ≤ 8 mV | 1.937 | 1.627 | 1.355 | 2.446 | 1.851 | schematic (converter, itia extracted) | system |
| comparator_offset | ≤ 3.5 mV | 2.113 | – | – | – | – | schematic | comparator, 3sigma of 20 samples |
| comparator_vbc | ≤ 0.4 V | 0.3249 | 0.3416 | 0.3451 | 0.306 | 0.309 | schematic | comparator |
| dac_range | ≥ 100 mV | 151.2 | 108.9 | 146.6 | 161 | 187.7 | schematic (converter extracted) | dac_sweep |
| itia_bandwidth | ≥ 30 GHz (stretch) | 30.99 | 24.18 | 22.27 | 61.16 | 41.04 | schematic (itia extracted) | itia_block |
| converter_bandwidth | ≥ 40 GHz (stretch) | 32.52 | 29.23 | 28.25 | 36.9 | 36.53 | schematic (converter extracted) | converter_block |
| buffer_bandwidth | ≥ 40 GHz (stretch) | 69.39 | 66.21 | 62.15 | 75.98 | 71.04 | schematic | buffer_block |
| lowfreq_flatness | ≤ 1 dB | 0 | 0.0187 | 0.3495 | 0 | 0 | schematic (converter, itia extracted) | ac |
| lowfreq_droop | ≤ 1 dB | – | – | 0 | – | – | schematic (converter, itia extracted) | droop |
| trim_temperature_drift | ≤ 4.5 mV | – | 3.906 | – | 4.201 | – | schematic (converter, itia extracted) | trim_drift, 10 samples |
| dac_reach | ≥ 6 mV | 42.31 | 30.28 | 40.48 | 42.01 | 46.09 | schematic (converter, itia extracted) | dac_reach, 3sigma of 50 samples |
| model_own_bandwidth | ≥ 15 GHz | 22.6 | 18.85 | 17.37 | 29.93 | 26.69 | model, fitted on schematic (converter, itia extracted) | model |
<!-- end of rows -->

Every binding row of the specification is met at every corner. One project row is missed and marked out of reach: `collector_emitter_ramp` holds the npn13G2 collector-emitter voltage to 1.5 V while the supplies ramp with IREF late, and the input stage's common-emitter pair reaches 1.58 V at ff_cold while VCC passes 1.70 V, where the stage has almost no headroom and the pair's collector sits within 0.1 V of VCC. It is met at ff_hot (1.37 V), and the steady state holds 1.5 V at every corner. A hand run of the same ramp over 1 µs at ff_cold, outside CI, gives 1.573 V with IREF absent and 1.499 V with IREF applied together with VCC. The stretch bandwidth of 20 GHz is missed at ss_cold and ss_hot and the stretch noise of 2 µA at ss_hot and ff_hot.

Power at the other corners, from the same system testbench: 71.6 mW at ss_cold, 86.5 mW at ss_hot, 113.5 mW at ff_cold and 136.1 mW at ff_hot. The specification states power at the typical corner only.

## Input range

This release takes at most 0.5 mApp of photocurrent (PRBS, average half of that). Every row above holds at 100 µApp, and the stress testbench holds every npn13G2 to 1.5 V from collector to emitter with 0.5 mApp at 2.625 V. Above that the chain breaks its device limits and closes its eye, because it has no gain control yet. With 1 mApp of PRBS7 at ff_hot and 2.625 V, the buffer's input device xbuf.xq2a reaches 1.523 V at code 000000 and the feedback follower Q6 1.484 V at mid code. On the extracted core at tt, 1 mApp gives 170 mV of differential swing where a linear chain would give 440 mV, 12 ps of crossing spread and a 76 % eye, and 2 mApp gives 195 mV, 19 ps and 60 %. These figures come from runs of the stress and system testbenches at 1 and 2 mApp on a copy of commit fed37cb, outside CI.

| Quantity | Limit |
|---|---|
| Photocurrent | 0 to 0.5 mApp, 0.25 mA average |
| VCC | 2.375 to 2.625 V |
| VDD_LOGIC | 1.08 to 1.32 V |
| Temperature | −10 to 100 °C |

## Curves

Transimpedance of OUTP − OUTN against frequency (ac testbench, thermal nodes held in the sweep):

![transimpedance](transimpedance.png)

Group delay of the same response. From 0.1 to 15 GHz it stays within ±4.9 ps of its middle at tt, ±5.5 ps at ss_cold, ±8.2 ps at ss_hot, ±5.0 ps at ff_cold and ±4.2 ps at ff_hot, so the ±5 ps allocation of the architecture is missed at the slow corners. At ss_hot most of that is a bump near 200 MHz, which lies near the replica filter's corner (100 Ω, 16 pF) and has not been traced further; from 1 to 15 GHz the spread is ±5.9 ps. The eyes below still open 82.5 % or more.

![group delay](group-delay.png)

Input-referred noise current density, the output noise density over the transimpedance at each frequency (noise testbench, .noise on the whole circuit at its operating point):

![input noise](input-noise.png)

The eye at 100 µApp, OUTP − OUTN over the last two PRBS7 periods after start-up and trim, folded at the latency and phase that the eye measurement finds (system testbench):

![eye](eye.png)

Output offset before and after trim over the ten mismatch samples of each corner (trim testbench):

![offset before and after trim](offset-trim.png)

## Real-number model

model/tia_model.sv models the chain as the photodiode network of equation (1) of the InP reference, the input stage as two poles and a zero, the converter and the buffer as one pole each, the DAC as a weight a bit, and the comparator as an offset and a decision. Its parameters are fitted at each corner by the model testbench from the chain's own responses (tools/model_bench.py, bench/model_chain.spice), and its bandwidth is read from its own swept-tone response in Icarus. The model's bandwidth lies 3.3 % to 6.1 % below the transistors' at every corner (row model_bandwidth), mostly because equation (1) takes the stage's input impedance as a constant. `make model-records` runs long records on the model: a PRBS31 eye of 65,036 bits at 100 µApp opens 95.7 % to 98.5 %, and after trim no offset inside the DAC's reach is left above 3.2 mV. These are the model's figures, not the transistors'. The model's eye is wider than the transistors' PRBS7 eye at tt and at the fast corners (82.5 % to 85.8 %). The model holds only what its poles fitted from 1 to 40 GHz hold, so it leaves out the response below 1 GHz, such as the group-delay bump near 200 MHz; which part closes the transistors' eye has not been traced. The records are in doc/model_records.md.

## Trim logic implementation

trim_sar goes through the kit's stock OpenROAD flow (flow/) at 500 MHz with the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) libraries and a 5 % derate. The routed block holds 109 instances (1,974 µm² of cells) on a die of 14,007 µm². It routes with no violation, with 0.146 ns of setup slack and 0.125 ns of hold slack. The self-checking logic testbench runs 49 searches around the model fitted at tt, six of them interrupted by a reset, and the reset test in Icarus finds no unknown output.

## Layout

The input stage with its replica and the converter are drawn by klayout.db scripts (layout/itia.py, layout/converter.py). Both are DRC-clean and match their schematics in LVS.

| Block | Area (µm²) | Matching |
|---|---|---|
| itia | 16,550 | stage and replica units in common-centroid npn and resistor rows, with dummies |
| converter | 25,036 | pair drawn ABBA ABBA with dummies, loads interdigitated |

![input stage](itia-layout.png) ![converter](converter-layout.png)

## Runs

The characteristics, pin levels and flow figures come from `bash .ci/run` on a clean clone of commit 3e92040, next to a read-only copy of the project's shared documents, with an empty HOME, on an 8-core machine on 2026-12-20. It ended SIGNOFF PASS for the two drawn blocks and SIGNOFF OPEN for the whole circuit, with only `collector_emitter_ramp` at ff_cold failing (recorded as out of reach), and every planted fault caught. The curves were drawn from the run of commit 7ba0ced, which wrote the same value in every row. The model records come from `make model-records`, whose commit is named in doc/model_records.md.
