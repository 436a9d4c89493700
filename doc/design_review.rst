Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each case below is a
fault they could show, with the fix taken into the plan and the run that covers it. Cases C1 and C2
came from a second reading of the plan and the specification. A run named here is the one that
covers the case; whether it passes today is in the README's results table and in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A preamplifier pair of single npn13G2 instances has about 3.7 mV of Vbe mismatch (4.6 mV at
       100 C), so a hot sample trims to 8.3 to 10.3 mV.
     - high
     - Each preamplifier side is 32 separate instances in the first stage, 8 in the second and 2 in
       the third. Budget: 3 sigma at most 3.5 mV.
     - ``comparator_offset`` over 20 samples; ``offset_trimmed`` over 10 samples at every corner.
   * - R2
     - The converter reaches Vce 1.53 to 1.55 V at ff_hot with 0.5 mApp of signal.
     - high
     - Converter collectors sit about 0.6 (VCC - T) below VCC, fed by the headroom current.
     - ``collector_emitter`` (stress bench, 0.5 mApp PRBS7, 2.625 V, every corner).
   * - R3
     - With emitter degeneration the common-emitter pair's Vce rose to 1.64 V at ss_cold.
     - high
     - No degeneration on any device on IN. The tap drop has a fixed part (a sink of six times the
       reference current through the lower load resistor) and stays within 0.45 to 0.75 V.
     - ``collector_emitter`` and ``collector_emitter_low_supply``; the stress bench prints the tap
       drop.
   * - R4
     - Poles of 28, 35 and 35 GHz give about 14.4 GHz at ss_hot.
     - high
     - Bandwidth is allocated at ss_hot (input stage 30 GHz, converter and buffer 40 GHz each).
     - ``bandwidth`` at every corner; block benches print each stage's bandwidth
       (``itia_bandwidth``, ``converter_bandwidth``, ``buffer_bandwidth``).
   * - R5
     - Degeneration left A0 at 3 to 7, so the bond-wire network moved the response by 2.1 dB over
       corners.
     - high
     - No degeneration; no bandwidth credit from the bond wire.
     - ``transimpedance``, ``bandwidth``, ``peaking`` at every corner; the stab bench prints A0 at
       1 GHz.
   * - R6
     - The DAC reached about half of its stated range.
     - medium
     - Full scale raised to 2.4 mA into a 46 ohm load.
     - ``dac_range`` (DAC sweep, every corner); the trim bench prints the final code.
   * - R7
     - The converter's noise was 2.5 times its share.
     - medium
     - Low-value loads with light degeneration.
     - ``input_noise`` at every corner; the noise bench lists its largest contributors.
   * - R8
     - The search started before the replica filter settled.
     - medium
     - A 16-clock wait after a two-flop synchroniser; reset is released after both supplies settle.
     - System bench (ramp, reset, trim, data); ``logic_bench``, whose searches check the wait and the
       first strobe at clock 21 after the released reset.
   * - R9
     - The feedforward transistor ran at 45 times the input devices' current density.
     - medium
     - Q5 sits on IN with no degeneration, at the input devices' density, inside Q6's budget.
     - Stress bench prints every npn's collector current and the largest forward Vbc.
   * - R10
     - The DAC's sg13_lv switches would see the 2 V collectors.
     - medium
     - lv switches under sg13_hv cascodes; the comparator's level shift is a divider that tracks VCC.
     - ``lv_terminals`` (stress) and ``lv_terminals_ramp`` (both supply orders, IREF late).
   * - R11
     - Midway slicing cannot see a trim that ran the wrong way.
     - medium
     - The system bench prints the dark offset just before data.
     - ``dark_offset_typical`` and ``dark_offset``; the planted swapped-comparator fault aims at the
       first.
   * - R12
     - A keep-or-clear search leaves 0 to 1 LSB, and the budget did not add up.
     - low
     - Half-LSB offset current in the DAC; LSB budgeted at ss_hot.
     - ``offset_trimmed``; ``logic_bench``, with known offsets on the MSB boundary and on code 17
       and the final code held within half a code of the ideal.
   * - C1
     - The replica is a second feedback loop with no photodiode at its input; an oscillation there
       would be hidden by the 100 MHz filter and removed by the trim.
     - medium
     - The stab bench breaks the replica's loop too and reports the smaller margin. The replica's
       margin is 81.2 to 83.6 degrees at the operating point (stab testbench on the schematic). During the supply ramp, however, both
       loops rang (the replica near 48 GHz) while the cascode base lagged, so the cascode diodes
       are now fed from VCC through a resistor, and the base follows the supply as it ramps.
     - ``loop_stability`` (``pm_deg`` is the smaller of ``pm_main_deg`` and ``pm_replica_deg``);
       ``startup_ringing``.
   * - C2
     - lv devices were held to 1.32 V only with both supplies up, while VCC can reach 2.625 V before
       VDD_LOGIC or the bias currents exist.
     - medium
     - The ramp bench runs VCC first and VDD_LOGIC first, with IREF late, and watches every sg13_lv
       device and every npn13G2 of the IP. See R18 for what it found and what was done.
     - ``lv_terminals_ramp`` and ``collector_emitter_ramp`` at ff_cold and ff_hot.

Review of the first cut
-----------------------

The first cut was then read as netlists and testbenches, with short simulations where a claim
needed one, and its CI run was read for time. These cases came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The converter's signal device reached Vce 1.518 V at code 000000 (ff_hot, 2.625 V,
       0.5 mApp), because the stress bench ran at mid code only.
     - high
     - The converter was re-levelled (38 ohm shared load, follower-driven level shift). The stress
       bench runs codes 100000, 000000 and 111111 in every run and judges the worst.
     - ``collector_emitter``, ``collector_emitter_low_supply`` and ``lv_terminals`` at all three
       codes.
   * - R14
     - A trim made at ss_cold did not hold at 100 C (5 of 10 samples over 8 mV), mostly from the
       reference side's base current through the 800 ohm filter resistor.
     - medium-high
     - The filter is 100 ohm with 16 pF. The DAC's full scale now follows the offset over
       temperature (see ``doc/notes``).
     - ``trim_temperature_drift`` (trim at one end, read at the other, both ways, 10 samples at
       ss_cold and ff_cold).
   * - R15
     - Both feedback loops were closed by the testbenches, so the delivered top cell had RF open.
     - medium
     - The loops are closed inside ``tia`` through zero-valued sources that the stab testbench
       drives by ``alter``.
     - Every testbench instantiates ``tia`` without joins; ``loop_stability``.
   * - R16
     - The buffer cascodes ran past the high-injection knee at ff_hot (7.5 mA, ikf 6.75 mA).
     - low
     - Four emitters a cascode (knee 9 mA).
     - Stress testbench collector currents at every corner.
   * - R17
     - CI took 50 minutes and 280 CPU-minutes on 8 cores.
     - high
     - Step ceilings fitted to each transient, XSPICE's trtol cut undone, start-up ringing ended,
       the comparator threshold found by a binary search, the swapped-comparator fault aimed at a
       nominal trim row.
     - The README's CI table.
   * - R18
     - The input stage rang near 48 GHz while VCC ramped; Q2 saw 1.88 V during power-up with IREF
       late; the comparator's third preamplifier stage saturated; lv gates held at the 1.32 V rail
       were kicked above it.
     - medium
     - Cascode base fed from VCC through a resistor; a comparator of four low-swing stages with its
       latch on a rail below VDD_LOGIC; the boundary buffers between rails 20 mV inside the logic
       supply and the DAC gate lines pulled off both rails. Later a capacitor from VCC to the
       converter's tail gate and one on the delta-Vbe stage's collector, for fast ramps. The input
       stage's common-emitter pair still reached 1.58 V at ff_cold with IREF late, as VCC passed
       1.7 V, until the tap resistors of R30.
     - ``startup_ringing``, ``collector_emitter_ramp``, ``comparator_vbc``,
       ``lv_terminals``, ``lv_terminals_ramp``, ``lv_terminals_strobing``.
   * - R19
     - Two testbenches were run by nothing.
     - low
     - Both removed; the ramp and trim testbenches cover what they did on the whole IP.
     - The configuration.
   * - R20
     - The bandwidth was read at the last -3 dB crossing.
     - low
     - The first falling crossing above 1 GHz.
     - ``bandwidth`` (ac testbench).
   * - R21
     - Below 50 MHz the transimpedance sagged in AC (2.85 dB at tt, 4.3 dB at ss_hot), and AC and
       transient disagreed.
     - medium-high
     - The level shift passes DC. The disagreement is ngspice's AC treatment of the kit's
       self-heating network, so the ac testbench holds the thermal nodes in its sweep and also
       takes the DC slope.
     - ``lowfreq_flatness`` (every corner) and ``lowfreq_droop`` (transient at ss_hot).
   * - R22
     - The DAC's reach did not cover the untrimmed offset at ff_hot for about one sample in a
       hundred.
     - medium-high
     - The systematic offset is centred, and the replica's mismatch is cut at its source.
     - ``dac_reach`` over 50 samples at every corner.

Review of the trim logic, its flow and the model
------------------------------------------------

The trim logic, its OpenROAD flow and the real-number model were then built. These cases came from
their runs, and the first one changes the trim sequence of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The search took dec one clock after the strobe rose, but the loop through the strobe buffer,
       the comparator and the dec buffer needs about 2.7 ns at the slow corner (1.22 ns of decision
       at ss_cold). The routed logic missed setup by 0.864 ns on every path from dec. Icarus runs
       the RTL with 10 ps bridges, so no testbench saw it.
     - high
     - A fifth phase a bit: three clocks of settling, one of strobe, and dec taken one clock after
       the strobe falls. The search ends 48 clocks after reset; the SDC declares the two-cycle path.
     - ``flow_setup`` (+0.146 ns), ``logic_bench`` (decision two clocks after each strobe).
   * - R24
     - Equation (1) of the InP reference takes the stage's input impedance as a constant R_in, but
       it runs from 19 ohm at 1 GHz to 54 ohm near 25 GHz. With R_in at 1 GHz the model's
       bandwidth was 5.6 % high at tt.
     - low
     - R_in is fitted by least squares against the simulated current transfer over 1 to 40 GHz.
     - ``model_bandwidth`` at every corner.

Review of the finished specification
------------------------------------

With every binding row met on the extracted core, the IP was read again as netlists, testbenches
and waveforms, with short simulations on a copy, and CI was repeated on a clean clone on a slower
8-core machine. The fixes below were then made, each with the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - Self-heating gave the chain a low-frequency shelf, its DC slope 0.76 to 2.52 dB above the
       1 GHz transimpedance, and a slow tail: a 100 uA step crept 32 % over 58 ns at ff_cold and
       left a third of itself 100 ps after the light went off. The peaking row read the AC sweep
       with the thermal nodes held, the flatness row judged only a sag, and the droop row clipped
       a rise.
     - high
     - The converter's pair is cascoded and keeps about 0.55 V of Vce, at eight units a side, and
       the buffer's pair runs at half the current density with its cascode base lower (see the
       note on the self-heating tail). The shelf fell from 2.52 to about 1.15 dB at ff_cold, so
       the peaking row is met again; flatness and the step rows still miss at tt and the fast
       corners.
     - ``peaking`` (the larger of the held AC peak and the self-heated DC slope),
       ``lowfreq_flatness`` (two-sided, 0.5 dB), ``lowfreq_droop`` (a magnitude), ``step_creep``
       and ``step_residue`` (5 % of the step) at every corner.
   * - R26
     - The real-number model's PRBS7 eye was 12 to 14 points more open than the transistors',
       because its fit of magnitude alone lost the chain's first post-cursor (-13.7 % at tt).
     - high
     - The model is fitted to the chain's single-bit pulse and its AC shape, with a thermal pole
       and zero from the self-heated DC slope.
     - ``model_cursors`` (pre-cursor, main cursor and two post-cursors within 3 % of the
       transistors' main cursor) at every corner; ``model_eye`` printed beside ``eye_opening``;
       ``make model-records``.
   * - R27
     - CI took 204 CPU-minutes on a clean clone on a slower machine, so a 2-core machine of that
       speed would need about 100 minutes before any mode is added.
     - high
     - Where the time goes was measured (see the note on CI cost). The stress rows now share
       their supply conditions (10 runs instead of 15), trim_drift simulates each operating point
       once, and the model's RF-length fault reruns one corner. The trim and system transients
       are held by the clock's corners and the device evaluation, and no cheaper setting that was
       tried kept their figures and finished every run, so CI stays well above 90 CPU-minutes.
     - The README's CI table, with the processor named.
   * - R28
     - Above 0.5 mApp the chain breaks Vce (1.523 V at 1 mApp, ff_hot) and closes its eye (60 %
       at 2 mApp, tt), and no maximum input was stated.
     - medium
     - The datasheet states 0.5 mApp as this release's maximum input, with these figures as the
       reason, until gain control carries the range further.
     - The datasheet's input range; the modes' overload and stress rows later.
   * - R29
     - The eye at tt and the fast corners closed from overshoot (82.5 % at tt), and the group
       delay varied by up to +-8.2 ps to 15 GHz.
     - medium
     - A 5 fF capacitor across RF damps the input stage's loop, and a 37 ohm converter load wins
       the slow corners' bandwidth back. The eye opens 85.9 % or more at every corner; the group
       delay still misses at ss_hot and ff_cold, where doublets below 1 GHz add to it.
     - ``group_delay`` (+-5 ps from 0.1 to 15 GHz) and ``eye_opening_margin`` (85 %) at every
       corner.
   * - R30
     - The power-up row was marked out of reach after attempts outside the stage that failed it
       (the common-emitter pair at 1.58 V while VCC passed 1.7 V with IREF late).
     - medium
     - A resistor from the tap to ground in place of the tap sink, which conducts as VCC rises,
       and 0.5 pF on the bias block's I_H copy. The tap window gained at both ends.
     - ``collector_emitter_ramp`` (doc/attempts/).
   * - R31
     - No row checked current density. The input stage's RL1 bars carried 1.57 times the rppd
       limit at ff_hot, the buffer's rsil resistors up to 1.95 times their contacts' limit, and
       the drawn blocks' supply, ground and tail tracks several times the metal limits.
     - low
     - RL1 and its replica widened to 2 um, the buffer's back terminations to 10 um and its
       emitter resistor to 8 um. The drawn wires are listed in
       doc/notes/resistor-and-wire-current.md and stay open in signoff/pending.
     - ``resistor_current`` (stress testbench, 2.625 V, ff_hot); the note's hand check of the
       drawn wires.
   * - R32
     - Documents misled: the datasheet's table had no delimiter row, a pending row called signoff
       wrong, the crossed-corner record predated several changes without saying so, and two
       documents named different runs for the same levels.
     - low
     - The table is written between markers by ``make datasheet``; the pending row was dropped;
       the crossed corners and the DC levels name the commit and run they came from.
     - Reading the documents.
   * - R33
     - A 10 ns VCC rise to 2.625 V put 1.61 V across the replica's feedback follower at ss_cold,
       where the ramp row never ran.
     - medium
     - The datasheet names 30 ns as the shortest VCC rise.
     - ``collector_emitter_ramp``, 2.625 V, every corner.
