# DAC reach against the untrimmed offset

The untrimmed offset must lie inside the DAC's reach in every sample, with room for the comparator's offset and one LSB, or the search ends at an end code. The dac_reach testbench reads the dark OUTP - OUTN at mid code and at codes 000000 and 111111 by operating points, and prints how far the weaker end reaches beyond zero.

At ff_hot over 50 samples the untrimmed offset has a mean of 0.2 mV and a sigma of 32.1 mV, and the DAC reaches +73.5 and -65.5 mV from the nominal balance. The smallest reach beyond zero was 7.5 mV, with a mean of 42.9 mV and a sigma of 16.6 mV, so the row (mean less three sigma, at least 6 mV) is not met. Reach for four sigma would need about 130 mV a side.

Regressing the samples against the input stage's own difference T - REF shows where the sigma comes from:

| Source | Output sigma (mV) |
|---|---|
| Input stage against its replica (T - REF, sigma 12.0 mV, gain -2.45 to the output) | 29.4 |
| Converter pair and loads (14.2 mV at the collectors) | about 11 |
| Level shift followers and dividers (5.2 mV at the shifted node) | about 4 |
| Buffer (6.4 mV at the output) | 6.4 |
| All, as run | 32.1 |

The replica's single-instance devices and narrow resistors dominate, so the sigma must be cut there. Doubling the DAC's full scale would move each converter collector by about 110 mV from mid code, which would leave Vce at 1.47 V at ff_hot and 2.625 V and forward Vbc at -0.03 V at ss_cold and 2.375 V, so we did not do it.

With the default options some samples at ff_hot stalled their first operating point (one of 50 with the default solver, eight with KLU). The testbench runs with reltol=1e-4, which settles all 50.

The replica is now full scale, which cuts the T - REF sigma at ff_hot to 5.2 mV and the untrimmed sigma to 18.0 mV, and the row is met at every corner (see the note on replica mismatch and the DAC's reach).
