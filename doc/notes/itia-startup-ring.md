# Input stage ringing while the bias comes up

The system testbench spent half of its run time in the 12 ns after the supply ramp, at steps of
about 0.4 ps. Saving every node over the first 22 ns showed why. The replica rang near 48 GHz with
40 to 67 mV peak to peak at its follower collector and tap, and the main stage carried 16 to 19
GHz at about 25 mV, from the end of the ramp until about 19 ns. Over that time the cascode base
(vcas) was still below 0.3 V, so Q2 and its replica were off and only the common-emitter half of
the gain stage worked, a loop that the compensation was never meant for. The cascode diodes took
their 100 uA from the IREF mirror, which itself came up with the ramp, into 600 fF.

The PMOS that feeds the cascode diodes is now mirrored from I_H, which flows as soon as VCC
exists, with or without IREF. At the typical corner I_H is 100 uA, so the operating point does
not move, and over corners the cascode base moves by the diode's VT ln(I_H / 100 uA). A test deck
with VCC ramped and IREF never applied then ran 30 ns in about 9900 steps, with vcas at 1.60 V
and under 1 mV of ripple left at F and FR. The same deck before the change had not finished after twice that run time (4 minutes against 8) when it was stopped, so its ripple was not measured.

The small-signal stability bench cannot see this, because it breaks the loops at the final
operating point. The supply ramps in the system and ramp testbenches are what exercise it.
