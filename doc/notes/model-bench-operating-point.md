# Model bench operating points at ss_hot

After the power-up capacitors were added to the bias block, the model bench stopped at ss_hot in a clean-clone CI run: its DC sweep over the DAC codes could not find the operating point of the third code, and ngspice named the headroom current's upper diode (xbias.xqa) at every failed point. The capacitors change nothing at DC, but they change the matrix, and a DC sweep starts each point from the last one, while consecutive codes there (011111 to 100001) flip every bit. The chain's AC run had already passed, so no figure came out wrong; the bench exited with an error and the row had no value.

Raising the iteration limits to 300 with a starting guess on the headroom diodes let the sweep finish, but the model bench then took 40 to 100 s a corner instead of about 20, and CI came to 118.5 CPU-minutes. Each DAC code now gets an operating point of its own, set by alter, that goes straight to gmin stepping from the same guess, as the dac_reach testbench does. The bench runs in 20 to 40 s again, and the fitted DAC bits agree with the sweep's to five digits at tt.

The first form of the per-code operating points read VDD_LOGIC as a whole vector left by the comparator's sweep, so every alter failed with an error and all codes read the same level. ngspice went on and exited normally, so the bench now fails on any error line in the ngspice log.
