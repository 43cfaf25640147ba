.. ===========================================================================
.. design_review.rst    Review findings, fixes and covering runs
.. ===========================================================================

=====================
FULTAP design review
=====================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it and worked concrete cases through
it. A second reading of the plan added DR-13. The table below holds each finding that held, its severity, the fix
taken into the design, its status in this revision, and the run that covers it. Status names the figure and the
run where there is one; *open* means the covering run exists but the figure is not met yet, and *not built* means
the covering part is listed in the sign-off's pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 12 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - DR-1
     - Headroom at ss_cold left out overdrive, body effect, signal peak and TX CM tolerance; with TX CM 0.30 V the
       DAC tails leave saturation and HD3 reaches -34 to -44 dBc.
     - high
     - TX CM = VCM = 0.15 V ±0.05 V; DAC units at gm/ID 15 to 20 with tail Vsd ≥ 0.2 V; track switches W/L ≥ 240.
     - met on the schematic in the CI run: sfdr 61.5, 56.1 and 60.0 dB at tt, ss_cold and ff_hot; TX CM 0.20 V at ss_cold in the sfdr_tx_cm_high row
     - sfdr bench at every corner, and at TX CM 0.20 V at ss_cold
   * - DR-2
     - Track bits change on the edge that closes the previous track window, so a short AND pulse re-tracks a path
       holding a code-4 sample; a shared bottom node does not freeze the differential charge.
     - high
     - Phase generator clocked from the end of the gating buffer; windows are delayed ANDs; one bottom plate and
       switch per side.
     - met on the schematic: the delay bench in CI counted no bad frame and no overlap at any corner. Open: the co-simulated phase generator's 1 ns output delay stands in for the flip-flops' clock-to-output, since CKL is now taken after the clock buffer's input stage; real flip-flops need CKL about 0.7 ns behind CKI again
     - delay bench window counts and delay_error at every corner
   * - DR-3
     - Fixed summing-node sinks let SUM follow the tail-to-sink balance and allow a latched state with SUM near
       0.83 V; a start-up figure could pass with the bias off.
     - high
     - Summing-node CM loop drives the sinks; CMFB on the second-stage loads; start-up judged against a forced
       start, and no figure below half of it.
     - met on the schematic: sum_pm_cm 84.7 to 92.8 deg, and SUM released from 0.9 V returns to VOCM at every corner
     - sum_pm_cm (stability bench); startup bench from a ramp and from SUM forced to 0.9 V
   * - DR-4
     - A trim that adds capacitance to the hold node gives an uneven law and only -10.0 % of range.
     - medium
     - TRIM moves capacitance between the sampling paths and a reset array, keeping K constant, so the gain is
       linear in the code.
     - met on the schematic in the CI run: 20 of 20 mismatch samples within 2 % after trim at ss_cold; the steps above code 8 are 4.6 % larger than those below it (trimrange bench, ss_cold)
     - trim procedure tests; trim_yield; trim range rows
   * - DR-5
     - Off units leaving the hold node made the hold capacitance, and so the tap delay, move with the weight.
     - medium
     - An off group drives its two halves with opposite signs; only the LSB unit switches at its gates.
     - measured in a hand run of benches/delay_weight.sp at tt (schematic): the delay moves 61 ps from +31 to +8, and the gain ratio is within 0.02 dB of 8/31; the deck is not yet a sign-off bench
     - delay bench, delay at two weights
   * - DR-6
     - Tap latency, sign and the Σ|w|/|H| error growth were left out of the cancellation budget.
     - medium
     - The model takes each delay code's signed complex response from same-corner runs; positive codes are
       non-inverting; supported |H| ≥ 0.3 G_FS; codes by least squares, then the best integer neighbour.
     - fixed in the model (the first canceller run added to the channel; the sign is now tested)
     - model tests with a known-sign case; cancel and model benches with an opposite-sign channel
   * - DR-7
     - Four taps track together from one source, and one-tap benches saw one delay cell.
     - medium
     - TX source ≤ 25 Ω per side; every one-tap bench runs the whole macro with the other taps at code 0.
     - fixed: 25 ohm per side, three loading delay cells in every one-tap bench
     - delay, sfdr, trim and cancel benches
   * - DR-8
     - An asynchronous reset release can leave the ring all-low or two-hot; DSEL changing near an edge can release
       twice or not at all.
     - medium
     - Reset released through two flip-flops; self-correcting ring; DSEL synchronised and loaded once per turn.
     - not built
     - logic bench (not built)
   * - DR-9
     - VCM and VOCM made from bias currents in rppd move by up to ±40 % over corners.
     - medium
     - VCM and VOCM are rppd dividers of VDDA with cap_cmim decoupling.
     - met on the schematic: VCM and VOCM follow VDDA by ratio at every corner (startup bench)
     - startup bench prints VCM, VOCM and SUM CM at every corner
   * - DR-10
     - The simulation budget assumed 3.8 µs per MOSFET-step where about 7 µs is usual.
     - medium
     - Plan at 7 µs; canceller off and on in one run; all delay codes in one run; faults on short rows.
     - met on the schematic in the CI run: sfdr 61.5, 56.1 and 60.0 dB at tt, ss_cold and ff_hot; TX CM 0.20 V at ss_cold in the sfdr_tx_cm_high row0
     - measured cost per MOSFET-step and CI wall time in the README
   * - DR-11
     - Stability shown at 1 pF said nothing of heavier output loads.
     - low
     - OUTP/OUTN load 0.5 to 2 pF; stability shown at 2 pF.
     - met on the schematic in the CI run: sfdr 61.5, 56.1 and 60.0 dB at tt, ss_cold and ff_hot; TX CM 0.20 V at ss_cold in the sfdr_tx_cm_high row1
     - tia_pm_dm and tia_pm_cm at 2 pF
   * - DR-12
     - The hold-node rule Cs ≥ 3 (Ch + 2Ct) could not be met and was not the pole's formula.
     - low
     - β = Ch/(K + Ch) ≤ 0.3.
     - met on the schematic in the CI run: sfdr 61.5, 56.1 and 60.0 dB at tt, ss_cold and ff_hot; TX CM 0.20 V at ss_cold in the sfdr_tx_cm_high row2
     - delay bench prints β
   * - DR-13
     - Top-plate capacitance Cp samples too, so the gain is (Cs(t) + Cp)/(K + Cp); with K = 1 pF and Cu = Cs0/55,
       Cp = 110 fF cuts the upper range to +9.9 %, and trim_yield alone does not see it.
     - medium
     - Cu = Cs0/45 (+13 % before parasitics, 1.89 % steps); the trim range bench measures codes 0, 8 and 15 and
       the project's rows trim_range_up and trim_range_down fail below ±10 %.
     - met on the schematic in the CI run: sfdr 61.5, 56.1 and 60.0 dB at tt, ss_cold and ff_hot; TX CM 0.20 V at ss_cold in the sfdr_tx_cm_high row3
     - trimrange bench at every corner (schematic; extracted tap not built)
