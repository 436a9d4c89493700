# Trim made at one temperature end, read at the other

The code is set once, at start-up, so the offset it leaves must hold as the die warms or cools. In the first cut, ten samples trimmed at ss_cold read -14.5 to -2.4 mV at 100 C with the same code, and five of them failed 8 mV. Most of the common part came from the converter's reference-side base current crossing the 800 ohm filter resistor: with the tail following I_H the drop grew from 2.0 mV at -10 C to 7.2 mV at 100 C, which moved the output by -6.2 mV with no mismatch at all.

The filter is now 100 ohm with 16 pF (four 4 pF MIM capacitors), which keeps the 1.6 ns time constant and cuts the drop eightfold. The filter's drop is 0.15 to 0.87 mV over the corners, and the systematic output offset at mid code is -0.4 to +4.2 mV (dac_reach testbench, no mismatch), where it was -8 to -17 mV before.

The trim_drift testbench searches the code by operating points at one end, reads OUTP - OUTN with that code at the other end, and does the same the other way round. It sets the temperature within the run, and prints the Vbe of a bias diode at both ends to show that the devices really moved (0.8246 V at -10 C, equal to the ss_cold corner's own, and 0.7226 V at 100 C).

| Corner, 10 samples | Cold trim read hot (mV) | Hot trim read cold (mV) | Codes found cold |
|---|---|---|---|
| ss_cold | -5.2 to +7.2 | -6.0 to +8.1 | 30 to 39 |
| ff_cold | -7.9 to +13.0 | -10.4 to +11.1 | 27 to 45 |

What is left follows the code. Samples trimmed far from mid code drift the most, and in the direction of their own offset. The untrimmed offset comes mostly from Vbe mismatch, which grows with absolute temperature (1.42 times from -10 to 100 C), while the DAC's current comes from IREF and does not change. A sample with a 20 mV untrimmed offset at -10 C therefore comes back with about 8 mV at 100 C. Two changes outside the converter would close it: a DAC full scale that follows the converter's tail current (I_H), so that the correction scales with the offset it cancels, and a smaller untrimmed offset (see the note on the DAC reach). The DAC's feed now rises with temperature (see the note on the DAC full scale over temperature), which brought the row to 5.5 to 5.7 mV.

With both changes in, the full-scale replica (see the note on the replica mismatch) and the DAC
feed that rises with temperature, the row is met: `signoff sim signoff/tia.toml trim_drift` gave
4.07 mV at ss_cold (sample 8) and 4.31 mV at ff_cold (sample 9) over 10 samples, with the input
stage and converter extracted. The margin to 4.5 mV is small, and the CI run named in the README
holds the figure that signs off.
