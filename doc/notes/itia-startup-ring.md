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

That left ringing while VCC itself ramped (from about 6 ns, at 1.4 V, until I_H was up at
13 ns), because the cascode base could not be biased before the I_H mirror came up. The startup
testbench, which ramps every supply and IREF together as the system testbench does, measured it
through two 10 GHz high-pass sections at F and FR: 5.8 mV at F at tt, with vcas still at 0.2 V
when VCC was already at 2.44 V.

The cascode diodes are now fed from VCC through a 2.2 kohm resistor in the bias block, and the
PMOS mirror is gone. The diode current is (VCC - vcas)/R, which follows the headroom just as
4 I_H did, and vcas follows VCC within the resistor's 1.3 ns time constant while the supply
ramps. Q2 is then biased whenever Q1 conducts, so the loop is the compensated one throughout.
The startup testbench now reads 0.29 to 0.35 mV at the five corners, the residue of the smooth
ramp, and the row startup_ringing holds it to 1 mV. The startup run at tt went from 88 s to 9 s.
Loop gain, transimpedance and bandwidth at tt moved by less than 0.01 dB, 0.01 GHz and 0.01
degree.
