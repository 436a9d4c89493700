DC levels at the corners
========================

The table below is the operating point of the whole circuit, dark, with the DAC at mid code (100000),
from the levels testbench at each corner's own supply and temperature. The largest Vce, forward Vbc
and sg13_lv terminal voltage come from the stress testbench at 2.625 V and at 2.375 V at the same
temperature, over the operating point and the 0.5 mApp PRBS7 transients that follow it at codes
100000, 000000 and 111111. Both are from the CI run named in the README (``signoff run
signoff/tia.toml`` on a clean clone of commit d49198d), with the input stage and the converter
simulated from their extracted layouts and the other blocks from their schematics. The table is
written by ``make dc-levels`` (tools/dc_levels.py) from that run. Voltages are in volts to ground
unless the row says otherwise.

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
     - 0.870
     - 0.790
     - 0.845
     - 0.872
     - 0.790
   * - T
     - 1.750
     - 1.596
     - 1.700
     - 1.752
     - 1.591
   * - Headroom VCC - T
     - 0.625
     - 0.779
     - 0.800
     - 0.873
     - 1.034
   * - Tap drop T - tap (window 0.45 to 0.75)
     - 0.472
     - 0.554
     - 0.577
     - 0.630
     - 0.711
   * - Q6 collector
     - 2.001
     - 1.873
     - 1.990
     - 2.064
     - 1.927
   * - Converter emitters
     - 0.902
     - 0.830
     - 0.875
     - 0.897
     - 0.821
   * - Converter collector (CP)
     - 2.006
     - 1.844
     - 1.994
     - 2.103
     - 1.929
   * - Buffer pair bases
     - 1.344
     - 1.236
     - 1.363
     - 1.462
     - 1.352
   * - Buffer pair collectors
     - 1.173
     - 1.177
     - 1.343
     - 1.499
     - 1.539
   * - Outputs
     - 2.224
     - 2.180
     - 2.332
     - 2.483
     - 2.430
   * - Current from VCC (mA)
     - 30.3
     - 37.2
     - 39.3
     - 43.4
     - 52.5
   * - Largest Vce at 2.625 V, three codes
     - 1.371
     - 1.317
     - 1.334
     - 1.335
     - 1.279
   * - Largest Vce at 2.375 V, three codes
     - 1.297
     - 1.246
     - 1.264
     - 1.265
     - 1.212
   * - Largest forward Vbc, both supplies
     - 0.385
     - 0.426
     - 0.426
     - 0.421
     - 0.434
   * - Largest sg13_lv terminal voltage, both supplies
     - 1.098
     - 1.098
     - 1.182
     - 1.313
     - 1.300

.. end of dc-levels

The largest Vce at 2.625 V sits on the input stage's feedback follower Q6 (its extracted unit X51)
at every corner and at every code, 1.371 V at ss_cold the highest. Since the converter's pair was
cascoded, the DAC's end codes no longer set the largest Vce. The tap drop stays inside its window
at every corner, with 0.472 V at ss_cold the tightest. Power-up, with VCC rising to 2.625 V in 30 ns
and IREF well behind it, is held by the ramp testbench at every corner (``collector_emitter_ramp``,
1.442 V at ss_cold, on the replica's common-emitter device while IREF is still off).
