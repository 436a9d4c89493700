# Ideal bias in the itia block testbench

The itia block testbench fed the stage's I_H from an ideal source sized with the typical 2 Vbe
(1.76 V), so away from tt its operating point differed from the whole circuit's. It now takes
I_H and the bias current from the bias block, fed by the bench reference, and its levels agree
with the stress testbench at every corner.
