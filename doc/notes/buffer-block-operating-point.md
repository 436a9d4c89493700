# Buffer testbench operating point

Once the buffer's cascode base hung on a resistor from VCC with a 0.23 mA sink below it, the
buffer testbench's direct Newton attempt at tt ended on a false operating point, with the tail
gates near -2e15 V, and its bandwidth measure found no crossing. Gmin stepping reaches the right
operating point, so the testbench now goes straight to it (`.option noopiter`), as the stress and
DAC testbenches already did. It then reads 72.0 GHz at tt on the circuit of that commit.
