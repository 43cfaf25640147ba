.. ===========================================================================
.. crossed_corners.rst    Blocks at crossed supply, temperature and process
.. ===========================================================================

============================
FULTAP crossed-corner checks
============================

1. Crossings
============

Each block was run on its shortest bench at crossings of the supply (1.08 to 1.32 V) and temperature (-20 to 85 °C) ranges that the three sign-off corners leave out, against the limits of the sign-off rows. The runs were made by ``python3 corners/crossed.py``, which ``make crossed`` calls, in 3 invocations, the first started 2026-12-20 09:23 UTC, on the netlists of the working tree at the time of each run: 19 of 24 planned runs ran, one ngspice thread each, for 161 CPU minutes in all, with the sign-off's fixed seed. The cells fultap_delay and fultap_dac are simulated from their extracted layouts in every bench that holds them, and the other cells from their schematics. The crossings below were used; VDDD equals VDDA at each.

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
     - 0.8793 us
     - met
   * - startup
     - ff_lv_hot
     - time_us
     - ≤ 5 us
     - 0.8809 us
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
     - 0.9289 us
     - met
   * - startup
     - ff_wcs_hot
     - time_us
     - ≤ 5 us
     - 0.8523 us
     - met
   * - stability
     - ss_hv_cold
     - pm_dm_deg
     - ≥ 45 deg
     - 65.48 deg
     - met
   * - stability
     - ss_hv_cold
     - pm_cm_deg
     - ≥ 45 deg
     - 92.07 deg
     - met
   * - stability
     - ss_hv_cold
     - pm_icm_deg
     - ≥ 45 deg
     - 95.46 deg
     - met
   * - stability
     - ff_lv_hot
     - pm_dm_deg
     - ≥ 45 deg
     - 63.72 deg
     - met
   * - stability
     - ff_lv_hot
     - pm_cm_deg
     - ≥ 45 deg
     - 96.85 deg
     - met
   * - stability
     - ff_lv_hot
     - pm_icm_deg
     - ≥ 45 deg
     - 105.1 deg
     - met
   * - stability
     - ff_hv_cold
     - pm_dm_deg
     - ≥ 45 deg
     - 61.93 deg
     - met
   * - stability
     - ff_hv_cold
     - pm_cm_deg
     - ≥ 45 deg
     - 85.28 deg
     - met
   * - stability
     - ff_hv_cold
     - pm_icm_deg
     - ≥ 45 deg
     - 92.25 deg
     - met
   * - stability
     - ss_bcs_cold
     - pm_dm_deg
     - ≥ 45 deg
     - 56.9 deg
     - met
   * - stability
     - ss_bcs_cold
     - pm_cm_deg
     - ≥ 45 deg
     - 96.65 deg
     - met
   * - stability
     - ss_bcs_cold
     - pm_icm_deg
     - ≥ 45 deg
     - 105.7 deg
     - met
   * - stability
     - ff_wcs_hot
     - pm_dm_deg
     - ≥ 45 deg
     - 68.94 deg
     - met
   * - stability
     - ff_wcs_hot
     - pm_cm_deg
     - ≥ 45 deg
     - 91.11 deg
     - met
   * - stability
     - ff_wcs_hot
     - pm_icm_deg
     - ≥ 45 deg
     - 91.1 deg
     - met
   * - delay
     - sf_lv_cold
     - error_max_ns
     - ≤ 0.3 ns
     - 0.1699 ns
     - met
   * - delay
     - fs_lv_cold
     - error_max_ns
     - ≤ 0.3 ns
     - 0.1952 ns
     - met
   * - sfdr
     - ss_bcs_cold
     - sfdr_db
     - ≥ 50 dB
     - 62.2 dB
     - met
   * - sfdr
     - fs_lv_cold
     - sfdr_db
     - ≥ 50 dB
     - 62.42 dB
     - met
   * - delay
     - ff_hv_cold
     - error_max_ns
     - ≤ 0.3 ns
     - 0.1522 ns
     - met
   * - delay
     - ss_hv_cold
     -
     -
     -
     - not run: not started: the deadline
   * - delay
     - ff_lv_hot
     -
     -
     -
     - not run: not started: the deadline
   * - sfdr
     - ss_hv_cold
     - sfdr_db
     - ≥ 50 dB
     - 66.94 dB
     - met
   * - sfdr
     - ff_lv_hot
     - sfdr_db
     - ≥ 50 dB
     - 59.08 dB
     - met
   * - sfdr
     - sf_lv_cold
     - sfdr_db
     - ≥ 50 dB
     - 63.39 dB
     - met
   * - sfdr
     - ff_hv_cold
     - sfdr_db
     - ≥ 50 dB
     - 67.07 dB
     - met
   * - sfdr
     - ff_wcs_hot
     -
     -
     -
     - not run: not started: the deadline
   * - delay
     - ss_bcs_cold
     -
     -
     -
     - not run: not started: the deadline
   * - delay
     - ff_wcs_hot
     -
     -
     -
     - not run: not started: the deadline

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
     - 0.0077
     - 0.0027
     - -0.0061
     - -0.0048
     - -0.0274
     - 0.035
     - 0
     - 0
   * - fs_lv_cold
     - 0.0603
     - 0.0515
     - 0.0459
     - 0.0416
     - 0.019
     - 0.0413
     - 0
     - 0
   * - ff_hv_cold
     - 0.311
     - 0.2998
     - 0.2944
     - 0.2864
     - 0.2737
     - 0.0373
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
     - 0.4637
     - 0.285
     - 0.2747
     - 144
   * - ff_lv_hot
     - 13.64
     - 0.3464
     - 0.2386
     - 0.2247
     - 147
   * - ff_hv_cold
     - 10.99
     - 0.5195
     - 0.2789
     - 0.2749
     - 148
   * - ss_bcs_cold
     - 8.379
     - 0.2831
     - 0.2418
     - 0.2249
     - 175
   * - ff_wcs_hot
     - 12.23
     - 0.5264
     - 0.2794
     - 0.2745
     - 130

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
     - 63.2
     - 0.2804
     - 54
   * - ff_lv_hot
     - 13.69
     - 72.42
     - 0.23
     - 25
   * - ff_hv_cold
     - 11.01
     - 86.14
     - 0.2823
     - 65
   * - ss_bcs_cold
     - 8.4
     - 69.65
     - 0.2264
     - 55
   * - ff_wcs_hot
     - 12.26
     - 65.44
     - 0.2838
     - 44

The sfdr runs gave the following.

.. list-table::
   :header-rows: 1
   :widths: 14 12 8

   * - Crossing
     - Worst spur (MHz)
     - CPU (s)
   * - ss_bcs_cold
     - 15
     - 763
   * - fs_lv_cold
     - 15
     - 734
   * - ss_hv_cold
     - 15
     - 721
   * - ff_lv_hot
     - 15
     - 629
   * - sf_lv_cold
     - 15
     - 727
   * - ff_hv_cold
     - 15
     - 747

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
     - 0.1699
     - 1472
   * - fs_lv_cold
     - 15
     - 0.1952
     - 1515
   * - ff_hv_cold
     - 15
     - 0.1522
     - 1385

5. Failures
===========

No run that was started failed or missed a row.

The following runs were not started, so the table gives no figure for them: delay at ss_hv_cold, delay at ff_lv_hot, sfdr at ff_wcs_hot, delay at ss_bcs_cold, delay at ff_wcs_hot.
