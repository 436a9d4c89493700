# Half an LSB in the logic bench, and the DAC seen by the model

The logic bench checks that each search ends within half an LSB of the ideal code. The first form of the check took the LSB as the DAC's mean step, its range over 63, and put the ideal code where the comparator input is half of that. The search keeps a bit while the comparator input is positive, so it ends on the last code with a positive input, and the input there lies between zero and one local step. That code is within half a code of the ideal only where the local step equals the mean step.

The first model fit made the local step at the MSB much larger than the mean. It measured each DAC bit alone from code 000000, where OUTP - OUTN sits near +76 mV at tt and the buffer already compresses, and bit 5 from the same start crosses the whole linear range. At tt that gave bit 5 at 76.6 mV against 73.1 mV for bits 0 to 4 together, a step of 3.50 mV from code 31 to code 32 against a mean of 2.38 mV. At ff_hot it gave 9.4 mV, and the offset record on the model then showed 8.06 mV after trim near the balance point. The DAC itself has no such step: the dac_sweep testbench at ff_hot reads a largest differential nonlinearity of 0.12 LSB and a step of 3.2 mV from code 31 to 32 against an LSB of 2.98 mV.

The fit now takes the bits near the balance point, where the search decides, from codes 100000, 011111 and 100000 with each of bits 0 to 4 added. At tt the step from code 31 to 32 is then 2.49 mV against a bit 0 of 2.41 mV, and at ff_hot 3.22 mV against 3.16 mV.

The bench keeps its definition, which holds for any monotonic DAC. It finds the real-valued code at which the comparator input crosses zero, linear between neighbouring codes, and takes the ideal code half a code below it, where the input is half the local step. For an even DAC this is the same point as half the mean LSB. The check then fails only if the search ends on another code than the last one with a positive input, which is a fault of the logic.
