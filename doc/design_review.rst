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
     - System bench (ramp, reset, trim, data). The logic bench's check of the wait is not built yet.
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
     - ``offset_trimmed``. The logic-bench case with a known offset is not built yet.
   * - C1
     - The replica is a second feedback loop with no photodiode at its input; an oscillation there
       would be hidden by the 100 MHz filter and removed by the trim.
     - medium
     - The stab bench breaks the replica's loop too and reports the smaller margin. The replica's
       margin is 81.2 to 83.6 degrees at the operating point (stab testbench on the schematic). During the supply ramp, however, both
       loops rang (the replica near 48 GHz) while the cascode base lagged, so the cascode diodes
       now take their current from I_H, which exists as soon as VCC does.
     - ``loop_stability`` (``pm_deg`` is the smaller of ``pm_main_deg`` and ``pm_replica_deg``);
       the supply ramps of the system and ramp testbenches.
   * - C2
     - lv devices were held to 1.32 V only with both supplies up, while VCC can reach 2.625 V before
       VDD_LOGIC or the bias currents exist.
     - medium
     - The ramp bench runs VCC first and VDD_LOGIC first, with IREF late, and watches every sg13_lv
       device and every npn13G2 of the IP. The latch inputs stay below VDD_LOGIC, but the DAC's
       switch gate lines are kicked a few millivolts above it, and with VCC up before IREF the
       cascode Q2 sees up to 1.88 V. Neither is fixed yet, and both rows are pending.
     - ``lv_terminals_ramp`` and ``collector_emitter_ramp`` at ff_cold and ff_hot.
