# Input stage ringing while the bias comes up

The system testbench spent half of its run time in the 12 ns after the supply ramp, at steps of
about 0.4 ps. Saving every node over the first 22 ns at tt showed why. The replica rang near
48 GHz with 40 to 67 mV peak to peak at its follower collector and tap, and the main stage rang
at about 25 mV, from the middle of the ramp until about 19 ns. Over that time the cascode base
(vcas) was still below 0.3 V, so Q2 and its replica were off and only the common-emitter half of
the gain stage worked, a loop that the compensation was never meant for. The cascode diodes took
100 uA from the IREF mirror, which itself came up with the ramp, into 600 fF.

We first mirrored the cascode diodes' 100 uA from I_H instead, which flows as soon as VCC does,
with or without IREF. A deck with VCC ramped and IREF never applied then ran 30 ns with vcas at
1.60 V and under 1 mV of ripple at F and FR. In the system deck, though, the ringing went on
until about 19 ns, because I_H itself is only up at about 13 ns and 100 uA still needed some
10 ns to charge 600 fF. The PMOS now carries four times I_H into diodes of four times the area
and a quarter of the resistance, so vcas charges in about 2.5 ns and sits where it did at the
typical corner. In the system deck at tt, vcas then reaches 1.5 V by 16 ns, the ringing stops at
about 15.5 ns, and the first 22 ns take 20100 steps instead of 27300 with 100 uA. The no-IREF deck was not
rerun with the final sizes. The transimpedance, bandwidth and
peaking at the five corners moved by less than 0.01 dB and 0.01 GHz.

Ringing remains while VCC itself ramps (from about 6 ns, at 1.4 V, until I_H is up at 13 ns),
because the cascode cannot be biased before I_H exists. It is on the pending list. The
small-signal stability testbench cannot see it, because it breaks the loops at the final
operating point. The supply ramps of the system and ramp testbenches are what exercise it.
