# cleaneye-tia implementation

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

The model's eye and the transistors' can part by many points although their pulses agree within
a few percent of the main cursor; the datasheet gives both at each corner. The eye measurement
takes the phase of the widest opening in millivolts and divides by the mean swing there. In the
model testbench at commit 1f9e11d at ss_cold, the model's widest opening lay at the pulse's peak
while the transistors' lay about 10 ps earlier, where the swing is smaller, and the two openings
in millivolts were within 5 % of each other (see the note "Model eye more open than the
transistors'").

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

Every npn13G2 of both blocks is the kit's one-emitter cell, and the schematics hold each device
as separate Nx=1 instances. The input stage's units and its replica's share common-centroid npn
and resistor rows with dummies at both ends; the tap resistors and the bias sinks sit beside the
feedback resistors, and the 5 fF capacitor across RF below them. The converter's pair is drawn
ABBA four times and its cascodes ABBA twice, each row between dummies, with the cascode base's
multiplier and its diode at the end of the cascode row. The peaking inductor and the DAC connect at labelled pins on metal.
Substrate ties under the ground tracks keep every part of N+ Activ within 20 µm of a tie (LU.b),
and each tie bar beside an npn's emitter strip keeps the 0.22 µm that Metal1 needs beside a wide
line (M1.e). The kit's KLayout deck, as signoff runs it, passes a 0.21 µm space beside the
emitter strip and a device that a tie reaches only in part. Both rules were checked by hand with a
KLayout script on the GDS files that `make layout` writes, and CI does not check them.
The generated probe and thermal-hold files take the device names from the extraction, which
`make` runs through `signoff extract`.

![input stage](itia-layout.png) ![converter](converter-layout.png)

