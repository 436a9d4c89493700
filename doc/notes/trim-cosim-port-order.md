# Port order of trim_sar under d_cosim

The first co-simulation listed the nodes of each vector LSB first. d_cosim maps the first node to the MSB, so the clock went to dec and dec to the clock, and the search never started. The code that came back was the reset code read on the wrong pins (000100).

The deck now lists the wrapper's vectors MSB first, in = {dec, rst_n, clk} and out = {done, strobe, code[5:0]}, as written in the wrapper's declaration.
