Crossed corners
===============

The five corners of the specification pair slow devices with the low supply and fast devices with
the high one, and move resistors, capacitors and the HBT with the MOS. The supply and temperature
ranges also allow the crossings below, so each block's shortest testbench was run once at each of
them with ``make crossed`` (configuration ``crossed/crossed.toml``, which adds these corners to
``signoff/tia.toml``). They are not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 12 36

   * - Corner
     - MOS
     - Passives, HBT
     - VCC (V)
     - Temperature (C)
     - What it stresses
   * - x_ss_cold_high
     - ss
     - wcs
     - 2.625
     - -10
     - slow devices at the high supply: Vce with the largest Vbe
   * - x_ff_hot_low
     - ff
     - bcs
     - 2.375
     - 100
     - fast devices at the low supply: headroom of the tails and sinks
   * - x_ffmos_wcs_cold
     - ff
     - wcs
     - 2.625
     - -10
     - slow HBT and passives under fast bias mirrors
   * - x_ffmos_wcs_hot
     - ff
     - wcs
     - 2.375
     - 100
     - slow HBT and passives, hot, at the low supply: bandwidth
   * - x_ssmos_bcs_cold
     - ss
     - bcs
     - 2.625
     - -10
     - fast HBT and passives under slow bias mirrors: peaking
   * - x_ssmos_bcs_hot
     - ss
     - bcs
     - 2.375
     - 100
     - slow latch and switches at the low logic supply (1.08 V)

VDD_LOGIC follows the analog supply's end (1.32 V with 2.625 V, 1.08 V with 2.375 V).

Results
-------

The table holds the rows of the testbenches that were run (startup, itia_block,
converter_block, buffer_block, dac_sweep, comparator with its 20 mismatch samples, stab and ac),
from ``make -j3 crossed`` at commit 4f49eba, with the input stage and the converter extracted and
the other blocks on their schematics. That commit predates the full-scale replica, the
redrawn input stage with its tap resistors, the DAC's delta-Vbe feed, the power-up capacitors and
the changes against self-heating, and the table has not been rerun since, so it describes the
circuit of 4f49eba, not today's. Stretch rows are marked (s).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Row (limit)
     - ss_cold_high
     - ff_hot_low
     - ffmos_wcs_cold
     - ffmos_wcs_hot
     - ssmos_bcs_cold
     - ssmos_bcs_hot
   * - transimpedance (>= 48 dBohm)
     - 52.82
     - 52.73
     - 53.06
     - 51.87
     - 54.40
     - 52.45
   * - bandwidth (>= 15 GHz)
     - 20.86
     - 26.07
     - 20.94
     - 18.23
     - 30.39
     - 26.02
   * - peaking (<= 2 dB)
     - 0.88
     - 1.44
     - 0.94
     - 1.08
     - 1.22
     - 1.40
   * - lowfreq_flatness (<= 1 dB)
     - 0.07
     - 0
     - 0.10
     - 0.46
     - 0
     - 0
   * - loop_stability (>= 45 deg)
     - 58.7
     - 57.2
     - 58.8
     - 60.3
     - 56.3
     - 57.1
   * - startup_ringing (<= 1 mV)
     - 0.44
     - 0.33
     - 0.44
     - 0.35
     - 0.30
     - 0.30
   * - comparator_offset, 3 sigma (<= 3.5 mV)
     - 1.88
     - 2.78
     - 1.91
     - 2.79
     - 1.80
     - 2.76
   * - comparator_vbc (<= 0.4 V)
     - 0.351
     - 0.300
     - 0.353
     - 0.347
     - 0.305
     - 0.298
   * - lv_terminals_strobing (<= 1.32 V)
     - 1.266
     - 1.069
     - 1.274
     - 1.060
     - 1.271
     - 1.049
   * - dac_range (>= 100 mV)
     - 153.8
     - 135.3
     - 155.6
     - 140.5
     - 154.2
     - 134.8
   * - bandwidth_stretch (s, >= 20 GHz)
     - 20.86
     - 26.07
     - 20.94
     - 18.23, missed
     - 30.39
     - 26.02
   * - itia_bandwidth (s, >= 30 GHz)
     - 26.46, missed
     - 34.50
     - 26.46, missed
     - 21.84, missed
     - 60.96
     - 34.48
   * - converter_bandwidth (s, >= 40 GHz)
     - 29.15, missed
     - 36.48, missed
     - 29.16, missed
     - 28.27, missed
     - 36.78, missed
     - 36.32, missed
   * - buffer_bandwidth (s, >= 40 GHz)
     - 66.1
     - 70.2
     - 66.4
     - 61.4
     - 76.0
     - 70.5

What failed
-----------

A first run, before the comparator's latch source nodes were precharged, found the comparator
stuck at x_ssmos_bcs_hot. In mismatch sample 14 the first decision at +8 mV was high, but every
later one was low: between strobes the StrongARM's source nodes came back only half way, so the
latch's own offset (126 mV in that sample) exceeded the 97 mV that the saturated preamplifier can
present. Precharging those nodes brought that sample's latch offset to 70 mV and the spread over
20 samples from 45 to 26 mV, and the comparator now decides in every sample at every corner above.
The comparator bench keeps the case, because its second preset at +8 mV fails a stuck latch.

No binding or project row failed at the crossed corners. The stretch allocations of the input
stage and the converter, and the stretch bandwidth at x_ffmos_wcs_hot, are missed, as they are at
the locked corners. Slow HBT and passives at 100 C and the low supply (x_ffmos_wcs_hot) are the
worst case for bandwidth (18.2 GHz) and low-frequency flatness (0.46 dB), both inside their limits.
The locked corners were not changed.
