# Model bench operating points at ss_hot

After the power-up capacitors were added to the bias block, the model bench stopped at ss_hot in a clean-clone CI run: its DC sweep over the DAC codes could not find the operating point of the third code, and ngspice named the headroom current's upper diode (xbias.xqa) at every failed point. The capacitors change nothing at DC, but they change the matrix, and the sweep's steps between codes start each point from the last one, which at ss_hot needed more than the default 100 iterations. The chain's AC run had already passed, so no figure came out wrong; the bench exited with an error and the row had no value.

The dac_reach testbench had met the same stall in some mismatch samples. The model deck now takes the same remedy: an iteration limit of 300 for operating points and DC sweep points, and a starting guess on the two headroom diodes. The model bench then ran at all five corners. At the four corners that had run with the capacitors in place, its figures were unchanged to the printed digits, and the logic bench, which runs the same fit at tt, still counts no failure.
