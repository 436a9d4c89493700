# Half an LSB in the logic bench, against the DAC's MSB step

The logic bench checks that each search ends within half an LSB of the ideal code. The first form of the check took the LSB as the DAC's mean step, its range over 63, and put the ideal code where the comparator input is half of that. The search keeps a bit while the comparator input is positive, so it ends on the last code with a positive input, and the input there lies between zero and one local step. That code is within half a code of the ideal only where the local step equals the mean step.

The fit at tt (logic bench, DAC and comparator on the schematic) gives a mean step of 2.377 mV, bit 0 at 2.325 mV, and a step of 3.50 mV from code 31 to code 32, because bit 5 is 76.62 mV against 73.12 mV for bits 0 to 4 together. That is a differential nonlinearity of +0.47 LSB at the MSB. With the mean step, a correct search whose input at code 31 lies near 3.5 mV would sit 0.66 code from the ideal and fail, although the logic did exactly what it must. The scratch parameters that the bench was first run on had a 2.47 mV MSB step against a 2.40 mV mean, and the chosen offset on the MSB boundary would already have missed by 0.01 code.

The bench now finds the real-valued code at which the comparator input crosses zero, linear between neighbouring codes, and takes the ideal code half a code below it, where the input is half the local step. For an even DAC this is the same point as half the mean LSB. The check then fails only if the search ends on another code than the last one with a positive input, which is a fault of the logic. The DAC's own step at the MSB is a matter for the offset rows, which the trim bench holds on the transistors.
