DC levels at the corners
========================

The table below is the operating point of the whole circuit, dark, with the DAC at mid code (100000).
Each column comes from the stress testbench at that corner, with its supply and temperature, in the
CI run named in the README (``signoff run signoff/tia.toml``), with the input stage and the
converter simulated from their extracted layouts and the other blocks from their schematics. The
largest Vce, forward Vbc and sg13_lv terminal voltage also include the 0.5 mApp PRBS7 transients
that follow the operating point, at codes 100000, 000000 and 111111. Voltages are in volts to
ground unless the row says otherwise.

.. dc-levels: written by make dc-levels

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
     - 2.500
     - 2.625
     - 2.625
   * - IN
     - 0.871
     - 0.789
     - 0.845
     - 0.873
     - 0.789
   * - T
     - 1.751
     - 1.594
     - 1.699
     - 1.752
     - 1.589
   * - Headroom VCC - T
     - 0.624
     - 0.781
     - 0.801
     - 0.873
     - 1.036
   * - Tap drop T - tap (window 0.45 to 0.75)
     - 0.469
     - 0.570
     - 0.578
     - 0.620
     - 0.720
   * - Q6 collector
     - 1.997
     - 1.879
     - 1.991
     - 2.063
     - 1.936
   * - Converter emitters
     - 0.881
     - 0.792
     - 0.847
     - 0.873
     - 0.784
   * - Converter collector (CP)
     - 1.998
     - 1.818
     - 1.969
     - 2.071
     - 1.875
   * - Buffer pair bases
     - 1.335
     - 1.208
     - 1.336
     - 1.429
     - 1.297
   * - Buffer pair collectors
     - 1.427
     - 1.499
     - 1.590
     - 1.709
     - 1.782
   * - Outputs
     - 2.227
     - 2.192
     - 2.336
     - 2.484
     - 2.437
   * - Current from VCC (mA)
     - 29.9
     - 36.2
     - 38.8
     - 43.0
     - 51.6
   * - Largest Vce at 2.625 V, three codes
     - 1.436
     - 1.459
     - 1.419
     - 1.424
     - 1.493
   * - Largest Vce at 2.375 V, three codes
     - 1.313
     - 1.296
     - 1.283
     - 1.283
     - 1.327
   * - Largest forward Vbc
     - 0.347
     - 0.348
     - 0.332
     - 0.317
     - 0.347
   * - Largest sg13_lv terminal voltage
     - 1.063
     - 1.064
     - 1.182
     - 1.313
     - 1.300

.. end of dc-levels

The largest Vce at 2.625 V comes at code 000000 at every corner. It sits on the converter's signal
units at ss_cold, tt and ff_cold, and on the buffer's lower pair (xbuf.xq2a) at ss_hot and ff_hot,
where 1.493 V leaves 7 mV to the 1.5 V limit. The DAC's full scale grows with temperature, and at
code 000000 all of it flows into the converter's reference-side collector, which lowers the buffer
pair's collectors on that side. The tap drop stays inside its window at every corner, with 0.469 V
at ss_cold the tightest.

Where the topology does not close yet
-------------------------------------

The steady state closes at all five corners and at both end codes. What does not close yet is
power-up with IREF well behind VCC (ramp testbench, VCC first): the converter's tail current,
mirrored from I_H, comes up a few nanoseconds after its bases follow T and REF, and its
reference-side units see 1.65 V (ff_cold) to 1.70 V (ff_hot) from collector to emitter meanwhile.
The row ``collector_emitter_ramp`` holds it and stands in the pending list with its attempts.
