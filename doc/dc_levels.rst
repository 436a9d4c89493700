DC levels at the corners
========================

The table below is the operating point of the whole circuit, dark, with the DAC at mid code (100000).
Each column comes from the stress testbench at that corner, with its supply and temperature, as
run on the schematic by ``signoff run signoff/tia.toml`` in the CI run named in the README. The largest Vce, forward Vbc and
sg13_lv terminal voltage also include the 0.5 mApp PRBS7 transient that follows the operating point.
Voltages are in volts to ground unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 13

   * - Node
     - ss_cold
     - ss_hot
     - tt
     - ff_cold
     - ff_hot
   * - Supply VCC
     - 2.375
     - 2.375
     - 2.5
     - 2.625
     - 2.625
   * - IN
     - 0.871
     - 0.789
     - 0.845
     - 0.872
     - 0.789
   * - T
     - 1.750
     - 1.593
     - 1.698
     - 1.750
     - 1.587
   * - Headroom VCC - T
     - 0.625
     - 0.782
     - 0.802
     - 0.875
     - 1.038
   * - Tap drop T - tap (window 0.45 to 0.75)
     - 0.470
     - 0.571
     - 0.579
     - 0.621
     - 0.721
   * - Q6 collector
     - 1.996
     - 1.878
     - 1.989
     - 2.062
     - 1.934
   * - Converter emitters
     - 0.879
     - 0.789
     - 0.846
     - 0.873
     - 0.784
   * - Converter collector (CP)
     - 2.026
     - 1.909
     - 2.049
     - 2.158
     - 2.032
   * - Buffer pair bases
     - 1.305
     - 1.115
     - 1.347
     - 1.531
     - 1.345
   * - Buffer pair collectors
     - 1.404
     - 1.485
     - 1.567
     - 1.690
     - 1.759
   * - Outputs
     - 2.229
     - 2.209
     - 2.334
     - 2.482
     - 2.430
   * - Current from VCC (mA)
     - 25.8
     - 29.0
     - 32.7
     - 35.9
     - 42.2
   * - Largest Vce at 2.625 V
     - 1.442
     - 1.475
     - 1.452
     - 1.451
     - 1.461
   * - Largest Vce at 2.375 V
     - 1.306
     - 1.315
     - 1.272
     - 1.273
     - 1.292
   * - Largest forward Vbc
     - 0.661
     - 0.649
     - 0.636
     - 0.607
     - 0.608
   * - Largest sg13_lv terminal voltage
     - 1.081
     - 1.081
     - 1.223
     - 1.322
     - 1.322

The largest Vce at 2.625 V sits on the converter's signal device (xconv.xq1a) at every corner
except ss_hot, where the buffer's lower pair (xbuf.xq2a) reaches 1.475 V. At 2.375 V the feedback
follower Q6 and the buffer take the largest Vce. Both rows of the specification's and the project's
1.5 V limit hold at every corner, with 25 mV of margin left at ss_hot.

Where the topology does not close yet
-------------------------------------

The signal path closes at all five corners. The operating point converges, the tap drop stays
inside its window (0.470 V at ss_cold is the tightest), and the bandwidth, transimpedance, peaking,
noise and phase margin rows hold on the schematic. Three things do not close yet:

- The comparator preamplifier's third stage (xcmp.xq3p1 and its partner) runs with its base-collector
  junction forward biased by 0.61 to 0.66 V at every corner, even dark. The stage is saturated, so it
  works as a clamp rather than a linear gain stage. The trim still converges at the typical corner,
  but the stage's load and collector level must be redesigned before the offset row is closed over
  corners.
- With VDD_LOGIC at 1.32 V (ff_cold and ff_hot), the gate line of the DAC's bit-5 switches is held at
  the rail by the kit buffer and is kicked about 1.8 mV above it during 0.5 mApp data. Any coupling
  into a gate held at the rail breaks the 1.32 V row there, so the switch gates need a drive level
  below the rail. The row stands in the pending list.
- During power-up with IREF late (ramp testbench, ff_hot), the stage carries little current before
  IREF arrives, T sits near VCC and the cascode Q2 sees 1.75 V from collector to emitter. The
  steady state holds 1.5 V at every corner, but the power-up state does not yet. The row
  ``collector_emitter_ramp`` holds it and stands in the pending list.
