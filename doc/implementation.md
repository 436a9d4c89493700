# cleaneye-tia implementation

## Real-number model

`model/tia_model.sv` follows the chain block by block. The photodiode and bond wire are the
current transfer ratio of equation (1) of the InP reference, with R_in for the stage's input
impedance. The input stage is a transimpedance with two poles and a zero, the converter and the
buffer are a gain with one pole each, the DAC adds a weight for each set bit at the converter's
collectors, and the comparator adds its offset and decides on the strobe's rising edge. At start
the model turns each transfer function into a digital filter by the bilinear transform and then
steps them all with a fixed time step. It runs in Icarus.

The model testbench (`tools/model_bench.py` with `bench/model_chain.spice`) fits every parameter
at the corner that signoff gives, from one run of the whole chain on the same netlist as the
other testbenches. The AC sweep at the operating point, at code 100000, gives each stage's own
response in place: the current into IN through a zero-volt source, node T, the converter's
output and OUTP − OUTN. R_in is the value for which equation (1) best matches the simulated
current transfer from 1 to 40 GHz, and the stages are fitted by a rational least-squares fit over
the same band. The DAC's bits come from seven operating points near the balance code, and the
comparator's offset from a DC sweep of a second comparator at the outputs' common mode. The
photodiode values are read from the testbench fixture. The testbench then simulates the model's
own response to swept photocurrent tones in Icarus and prints the bandwidth error against the
chain's AC bandwidth at that corner (`model_bandwidth`) and the model's own bandwidth (`model_own_bandwidth`, which
the RF-length fault must fail).

The model's bandwidth lies a few percent low, mostly because the stage's input impedance runs from
19 ohm at 1 GHz to 54 ohm near 25 GHz, while equation (1) takes it as constant (see doc/notes).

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
as separate Nx=1 instances. The peaking inductor and the DAC connect at labelled pins on metal.
The generated probe and thermal-hold files take the device names from the extraction, which
`make` runs through `signoff extract`.

![input stage](itia-layout.png) ![converter](converter-layout.png)

