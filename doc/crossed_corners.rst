.. ===========================================================================
.. crossed_corners.rst    Blocks at crossed supply, temperature and process
.. ===========================================================================

============================
FULTAP crossed-corner checks
============================

1. Crossings
============

Each block was run on its shortest bench at crossings of the supply (1.08 to 1.32 V) and temperature (-20 to 85 °C) ranges that the three sign-off corners leave out, against the limits of the sign-off rows. The runs were made by ``python3 corners/crossed.py``, which ``make crossed`` calls, in 2 invocations, the first started 2026-12-20 14:24 UTC, on the netlists of the working tree at the time of each run: 24 of 24 planned runs ran, one ngspice thread each, for 263 CPU minutes in all, with the sign-off's fixed seed. The cells fultap_delay and fultap_dac are simulated from their extracted layouts in every bench that holds them, and the other cells from their schematics. The crossings below were used; VDDD equals VDDA at each.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 14 22

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hv_cold
     - ss
     - 1.32 V
     - -20 °C
     - wcs
   * - ff_lv_hot
     - ff
     - 1.08 V
     - 85 °C
     - bcs
   * - ff_hv_cold
     - ff
     - 1.32 V
     - -20 °C
     - bcs
   * - ss_bcs_cold
     - ss
     - 1.08 V
     - -20 °C
     - bcs
   * - ff_wcs_hot
     - ff
     - 1.32 V
     - 85 °C
     - wcs
   * - sf_lv_cold
     - sf
     - 1.08 V
     - -20 °C
     - typical
   * - fs_lv_cold
     - fs
     - 1.08 V
     - -20 °C
     - typical

2. Results
==========

The table lists each row of each run with its limit, its figure and its status. A run that gave no figure is listed as failed with signoff's reason; a run that was never started is listed as not run.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 10 12 38

   * - Bench
     - Crossing
     - Figure
     - Limit
     - Value
     - Status
   * - startup
     - ss_hv_cold
     - time_us
     - ≤ 5 us
     - 0.8794 us
     - met
   * - startup
     - ff_lv_hot
     - time_us
     - ≤ 5 us
     - 0.8808 us
     - met
   * - startup
     - ff_hv_cold
     - time_us
     - ≤ 5 us
     - 0.8544 us
     - met
   * - startup
     - ss_bcs_cold
     - time_us
     - ≤ 5 us
     - 0.9288 us
     - met
   * - startup
     - ff_wcs_hot
     - time_us
     - ≤ 5 us
     - 0.8522 us
     - met
   * - stability
     - ss_hv_cold
     - pm_dm_deg
     - ≥ 45 deg
     - 65.58 deg
     - met
   * - stability
     - ss_hv_cold
     - pm_cm_deg
     - ≥ 45 deg
     - 94.82 deg
     - met
   * - stability
     - ss_hv_cold
     - pm_icm_deg
     - ≥ 45 deg
     - 62.58 deg
     - met
   * - stability
     - ff_lv_hot
     - pm_dm_deg
     - ≥ 45 deg
     - 68.03 deg
     - met
   * - stability
     - ff_lv_hot
     - pm_cm_deg
     - ≥ 45 deg
     - 99.31 deg
     - met
   * - stability
     - ff_lv_hot
     - pm_icm_deg
     - ≥ 45 deg
     - 98.07 deg
     - met
   * - stability
     - ff_hv_cold
     - pm_dm_deg
     - ≥ 45 deg
     - 61.89 deg
     - met
   * - stability
     - ff_hv_cold
     - pm_cm_deg
     - ≥ 45 deg
     - 86.99 deg
     - met
   * - stability
     - ff_hv_cold
     - pm_icm_deg
     - ≥ 45 deg
     - 65.04 deg
     - met
   * - stability
     - ss_bcs_cold
     - pm_dm_deg
     - ≥ 45 deg
     - 57.42 deg
     - met
   * - stability
     - ss_bcs_cold
     - pm_cm_deg
     - ≥ 45 deg
     - 100.5 deg
     - met
   * - stability
     - ss_bcs_cold
     - pm_icm_deg
     - ≥ 45 deg
     - 71.29 deg
     - met
   * - stability
     - ff_wcs_hot
     - pm_dm_deg
     - ≥ 45 deg
     - 69.28 deg
     - met
   * - stability
     - ff_wcs_hot
     - pm_cm_deg
     - ≥ 45 deg
     - 92.43 deg
     - met
   * - stability
     - ff_wcs_hot
     - pm_icm_deg
     - ≥ 45 deg
     - 72.16 deg
     - met
   * - delay
     - sf_lv_cold
     - error_max_ns
     - ≤ 0.3 ns
     - 0.187 ns
     - met
   * - delay
     - fs_lv_cold
     - error_max_ns
     - ≤ 0.3 ns
     - 0.1759 ns
     - met
   * - sfdr
     - ss_bcs_cold
     - sfdr_db
     - ≥ 50 dB
     - 61.73 dB
     - met
   * - sfdr
     - fs_lv_cold
     - sfdr_db
     - ≥ 50 dB
     - 62.03 dB
     - met
   * - delay
     - ff_hv_cold
     - error_max_ns
     - ≤ 0.3 ns
     - 0.1595 ns
     - met
   * - delay
     - ss_hv_cold
     - error_max_ns
     - ≤ 0.3 ns
     - 0.1646 ns
     - met
   * - delay
     - ff_lv_hot
     - error_max_ns
     - ≤ 0.3 ns
     - 0.1421 ns
     - met
   * - sfdr
     - ss_hv_cold
     - sfdr_db
     - ≥ 50 dB
     - 67.44 dB
     - met
   * - sfdr
     - ff_lv_hot
     - sfdr_db
     - ≥ 50 dB
     - 57.76 dB
     - met
   * - sfdr
     - sf_lv_cold
     - sfdr_db
     - ≥ 50 dB
     - 63.68 dB
     - met
   * - sfdr
     - ff_hv_cold
     - sfdr_db
     - ≥ 50 dB
     - 66.94 dB
     - met
   * - sfdr
     - ff_wcs_hot
     - sfdr_db
     - ≥ 50 dB
     - 63.7 dB
     - met
   * - delay
     - ss_bcs_cold
     - error_max_ns
     - ≤ 0.3 ns
     - 0.2067 ns
     - met
   * - delay
     - ff_wcs_hot
     - error_max_ns
     - ≤ 0.3 ns
     - 0.1198 ns
     - met

3. Delay cell gain against delay code
=====================================

The delay bench fits the tap gain at each delay code at full scale. The droop is the gain at code 0 over that at code 4, so a positive droop is gain lost over the longer hold, and the window counts are those of the same run.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 8 8 8 10 8 8

   * - Crossing
     - Code 0 (dB)
     - Code 1
     - Code 2
     - Code 3
     - Code 4
     - Droop (dB)
     - Bad frames
     - Overlaps
   * - sf_lv_cold
     - 0.0104
     - 0.005
     - 0.0007
     - -0.0002
     - -0.0258
     - 0.0362
     - 0
     - 0
   * - fs_lv_cold
     - 0.0656
     - 0.059
     - 0.0511
     - 0.05
     - 0.0259
     - 0.0397
     - 0
     - 0
   * - ff_hv_cold
     - 0.3241
     - 0.3147
     - 0.3076
     - 0.2993
     - 0.2834
     - 0.0408
     - 0
     - 0
   * - ss_hv_cold
     - 0.3423
     - 0.3381
     - 0.3325
     - 0.3387
     - 0.3146
     - 0.0277
     - 0
     - 0
   * - ff_lv_hot
     - -0.1771
     - -0.1879
     - -0.2026
     - -0.2198
     - -0.2629
     - 0.0858
     - 0
     - 0
   * - ss_bcs_cold
     - -0.1476
     - -0.1536
     - -0.1573
     - -0.1607
     - -0.1857
     - 0.0381
     - 0
     - 0
   * - ff_wcs_hot
     - 0.335
     - 0.3118
     - 0.2879
     - 0.269
     - 0.2196
     - 0.1154
     - 0
     - 0

4. Operating figures and run cost
=================================

The tables below give further figures of the same runs, which show the operating point behind the rows, and the CPU time of each run.

The startup runs gave the following.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 8

   * - Crossing
     - IB0 (µA)
     - DAC tail Vsd (V)
     - SUM CM (V)
     - VOCM (V)
     - CPU (s)
   * - ss_hv_cold
     - 7.947
     - 0.4697
     - 0.2345
     - 0.2747
     - 162
   * - ff_lv_hot
     - 13.64
     - 0.3513
     - 0.2012
     - 0.2247
     - 152
   * - ff_hv_cold
     - 10.99
     - 0.5248
     - 0.2368
     - 0.2748
     - 159
   * - ss_bcs_cold
     - 8.379
     - 0.2898
     - 0.1899
     - 0.2249
     - 173
   * - ff_wcs_hot
     - 12.23
     - 0.531
     - 0.2422
     - 0.2745
     - 124

The stability runs gave the following.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 8

   * - Crossing
     - IBT (µA)
     - DM unity gain (MHz)
     - Output CM (V)
     - CPU (s)
   * - ss_hv_cold
     - 7.961
     - 62.53
     - 0.2697
     - 42
   * - ff_lv_hot
     - 13.69
     - 68.06
     - 0.2214
     - 32
   * - ff_hv_cold
     - 11.01
     - 85.24
     - 0.2737
     - 46
   * - ss_bcs_cold
     - 8.4
     - 69.5
     - 0.2119
     - 35
   * - ff_wcs_hot
     - 12.26
     - 64.31
     - 0.2767
     - 31

The sfdr runs gave the following.

.. list-table::
   :header-rows: 1
   :widths: 14 12 8

   * - Crossing
     - Worst spur (MHz)
     - CPU (s)
   * - ss_bcs_cold
     - 15
     - 762
   * - fs_lv_cold
     - 15
     - 738
   * - ss_hv_cold
     - 15
     - 751
   * - ff_lv_hot
     - 15
     - 675
   * - sf_lv_cold
     - 15
     - 660
   * - ff_hv_cold
     - 15
     - 639
   * - ff_wcs_hot
     - 15
     - 628

The delay runs gave the following.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 8

   * - Crossing
     - Frames
     - Delay error (ns)
     - CPU (s)
   * - sf_lv_cold
     - 15
     - 0.187
     - 1405
   * - fs_lv_cold
     - 15
     - 0.1759
     - 1432
   * - ff_hv_cold
     - 15
     - 0.1595
     - 1390
   * - ss_hv_cold
     - 15
     - 0.1646
     - 1452
   * - ff_lv_hot
     - 15
     - 0.1421
     - 1320
   * - ss_bcs_cold
     - 15
     - 0.2067
     - 1616
   * - ff_wcs_hot
     - 15
     - 0.1198
     - 1388

5. Failures
===========

No run that was started failed or missed a row.
