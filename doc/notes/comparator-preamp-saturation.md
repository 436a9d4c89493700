# Comparator preamplifier saturation

The stress testbench read a forward base-collector voltage of 0.61 to 0.66 V on the third
preamplifier stage (xcmp.xq3p1) at every corner, and about 0.5 V on the second. The testbench
holds the trim at mid code, so the comparator sees the untrimmed offset, and any offset above a
few mV switches every stage after the first fully to one side.

The stages were direct-coupled with equal common modes. When a stage is fully switched, one of
its collectors sits at VCC and drives the base of the next stage, whose own collector on the
same side is pulled down by that stage's full swing. The forward Vbc of a stage is therefore its
own full swing, and the second and third stages swung 0.6 V and 0.5 V (plus about 0.13 V of
divider current on the third) to give gains of 10 and 9. The third stage sat in saturation and
had to recover its stored charge whenever the input crossed zero. With presets at ±8 mV the
threshold moved by about 1.5 mV with the previous decision at tt.

We now use four stages. The first is unchanged (32 devices a side, 1 kΩ, gain near 5). The three
after it swing at most 0.3 V (1.5 kΩ, 1.5 kΩ and 1.25 kΩ at 200 µA), for a gain of about 5 each,
and the divider ratio went from 0.47 to 0.43 to keep the StrongARM inputs near 0.95 V. The gain
to the latch inputs is higher than before. The comparator testbench holds ±100 mV on the inputs,
beyond the DAC's reach of about ±70 mV, and prints the largest forward Vbc of every preamplifier
device as cmp_vbc_max_v. It reads 0.31 to 0.35 V at the five corners, and the row comparator_vbc
holds it to 0.4 V. At that level the base-collector junction injects nothing of note, even at
100 °C.
