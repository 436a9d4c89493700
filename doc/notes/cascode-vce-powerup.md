# Cascode Vce during power-up with IREF late

The ramp testbench raises VCC first and applies IREF 80 ns later. Until IREF arrives the input
stage carries only the currents that I_H sets, the load drop is small and T sits near VCC. The
cascode base is already up from I_H, so Q2's emitter sits one Vbe below it, and Q2 sees T minus
that level across collector and emitter: 1.88 V at ff_cold and 1.74 V at ff_hot in the CI run,
against 1.5 V. The state before the cascode base was fed from I_H was not measured, because the
ramp testbench did not finish then. The steady state holds 1.5 V at every corner. A fix could
give the gain stage part of its current from I_H, or clamp T, before IREF arrives. The row
collector_emitter_ramp is on the pending list.

The ramp testbench first tied the code inputs straight to ground and VDD_LOGIC, so the generated
probes, which name the code nets, failed to parse. It now drives named code nets from 0 V sources.
Before the start-up ringing was shortened, the same testbench did not finish within 30 minutes.

With the cascode base fed from VCC through a resistor (see the note on input stage ringing), the
ramp testbench at ff_cold, VCC first, holds Q2 below 0.97 V throughout. Its worst device is now the
converter's reference-side npn, at 1.653 V 13.5 ns after the start of the VCC ramp. The converter's
collectors sit at VCC until its tail mirror, whose gate of about 1 pF is charged by I_H, brings the
tail current up, while the emitters already follow REF and T. The row stays on the pending list
until the converter's bias comes up with the rest of the chain.

Two further attempts at the converter, in a scratch copy on schematics, each made it slightly
worse in the ramp testbench at ff_hot (1.706 V before): a tail diode of four units fed with four
times I_H, to charge the 1 pF tail gate four times faster, gave 1.718 V, and the I_H mirror's
PMOS at a quarter of the gate area, to bring I_H up sooner, gave 1.722 V. Neither was kept. The
tail gate's charge time is therefore not what sets the peak. With the full-scale replica in, the
ramp testbench reads 1.651 V at ff_cold and 1.704 V at ff_hot on the converter's reference-side
units, and the row stays on the pending list with these attempts.

A probe of the converter during the ramp at ff_hot showed the mechanism. T and REF reach 1.6 V
by the time VCC reaches 2.625 V (11 ns), but the tail gate is still at 0.3 V: I_H only starts once
VCC passes two Vbe, and it then charges the gate of about 1 pF for another 10 ns. As the tail
current starts, the emitters drop to T minus one Vbe while the collectors, carrying almost no
current, are still at VCC, so Vce(ref) = VCC - T + Vbe reaches 1.70 V at 13.5 ns. A faster mirror
alone could not help, because I_H itself arrives late. A 1 pF capacitor from VCC to the tail gate
(in the bias block) now charges the gate as VCC rises. It gave 1.31 V at that device; 2 pF gave
1.23 V but drove the tail current so far past its final value that the signal device's Vbc reached
0.73 V forward, so 1 pF was kept.

With the converter fixed, the worst device at ff_cold became the bias block's delta-Vbe stage
(xqpb0), 1.650 V before and 1.659 V after: its collector follows the PMOS diode pp, which rides up
with VCC through its gate capacitance faster than the stage's 20 uA can pull it down. A 0.5 pF
capacitor from its collector to ground holds the collector back; the device then stays at its
steady 1.24 V. 1 pF did the same but raised lv_terminals_ramp from 1.3024 to 1.3068 V, against
1.3053 V with 0.5 pF.

The ramp testbench then reads 1.37 V at ff_hot and 1.58 V at ff_cold. The worst device at ff_cold
is now a common-emitter device of the input stage (Q3/Q4, on the tap), 7.5 ns into the ramp, while
VCC passes 1.70 V. T is then at 1.62 V, IN one Vbe below it through Q6 and RF is still 0.81 V, so
the pair conducts about 0.2 mA and the tap sits 40 mV under T. A 0.25 pF or 0.4 pF kick on the
input stage's I_H gate made it worse (1.594 and 1.604 V). A tap sink fed from VCC while IREF is
absent (a detector on the IREF diode and a source follower into the input stage's ib line) left it
at 1.580 V, because at VCC = 1.70 V such a sink does not conduct yet.

The peak is not a matter of ramp speed. In a hand run of the probe deck (not committed) with VCC
ramped over 1 us instead of 10 ns at ff_cold, and IREF absent, the tap reaches 1.573 V at VCC = 1.69 V; with IREF applied together with VCC it reaches
1.499 V. As VCC passes 1.7 V the stage has almost no headroom, its gain current and with it the
pair's current are small, and the pair's collector sits within about 0.1 V of VCC, so its Vce is
close to VCC itself. Holding it under 1.5 V for every ramp would need the pair's collector fed or
clamped differently, a change to the drawn input stage and to the tap window that R3 fixed. The
row is marked out of reach with these attempts and stays on the pending list with its best figure.

The tap's own path was then tried, as the design review suggested. A resistor of 1.9 kohm from
the tap to ground, in place of the NMOS sink, conducts as soon as VCC rises, so the pair's
collector is held down while the stage still has no headroom. With it the pair stays at 1.42 V
at ff_cold, and the worst device became the bias block's I_H copy (1.53 V), whose collector
follows the PMOS diode's gate line up the ramp before I_H flows. A 0.5 pF capacitor from that
collector to ground holds it back, as on the delta-Vbe stage. The ramp testbench now reads
1.424 V at ff_cold and 1.373 V at ff_hot with the input stage extracted, and the row is met
(doc/attempts/collector-emitter-ramp-5.md).
