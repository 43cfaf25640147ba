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
     - met on the extracted tap: rows sfdr at every corner and sfdr_tx_cm_high (TX CM 0.20 V) at ss_cold, in the results table of the README and the datasheet
     - tap bench (sfdr) at every corner, and at TX CM 0.20 V at ss_cold
   * - DR-2
     - Track bits change on the edge that closes the previous track window, so a short AND pulse re-tracks a path
       holding a code-4 sample; a shared bottom node does not freeze the differential charge.
     - high
     - Phase generator clocked from the end of the gating buffer; windows are delayed ANDs; one bottom plate and
       switch per side.
     - met on the extracted tap: row delay_error in the results table of the README and the datasheet, and the tap bench's window counts (window_bad_frames, window_overlaps) at every corner; the co-simulated outputs now follow CKL by the kit flip-flop's clock-to-output, 0.13 ns in the sign-off benches and both 0.13 and 1.26 ns in make windows (doc/notes, phase_clock_to_output)
     - tap bench window counts and delay_error at every corner
   * - DR-3
     - Fixed summing-node sinks let SUM follow the tail-to-sink balance and allow a latched state with SUM near
       0.83 V; a start-up figure could pass with the bias off.
     - high
     - Summing-node CM loop drives the sinks; CMFB on the second-stage loads; start-up judged against a forced
       start, and no figure below half of it.
     - met on the schematic TIA and bias: row sum_pm_cm at every corner in the results table of the README and the datasheet, after the controlled sinks were lengthened (C-9); the startup_time row gives no figure if SUM stays latched high after its release from 0.9 V, and it has one at every corner
     - sum_pm_cm (stability bench); startup bench from a ramp and from SUM forced to 0.9 V
   * - DR-4
     - A trim that adds capacitance to the hold node gives an uneven law and only -10.0 % of range.
     - medium
     - TRIM moves capacitance between the sampling paths and a reset array, keeping K constant, so the gain is
       linear in the code.
     - met on the extracted tap: rows trim_yield, trim_range_up, trim_range_down and trim_carry_dnl at ss_cold in the results table of the README and the datasheet
     - trim procedure tests; trim_yield; trim range rows
   * - DR-5
     - Off units leaving the hold node made the hold capacitance, and so the tap delay, move with the weight.
     - medium
     - An off group drives its two halves with opposite signs; only the LSB unit switches at its gates.
     - measured in a hand run of benches/delay_weight.sp at tt (schematic): the delay moves 61 ps from +31 to +8, and the gain ratio is within 0.02 dB of 8/31; the deck is not yet a sign-off bench
     - tap bench, delay shift of the weights -16 and +13 against +31 at code 4
   * - DR-6
     - Tap latency, sign and the Σ\|w\|/\|H\| error growth were left out of the cancellation budget.
     - medium
     - The model takes each delay code's signed complex response from same-corner runs; positive codes are
       non-inverting; supported \|H\| ≥ 0.3 G_FS; codes by least squares, then the best integer neighbour.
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
     - met: rows logic_bench and logic_reset in the results table of the README and the datasheet; the self-checking bench releases RSTN in every phase and half and steps DSEL between every pair of codes in every phase and half (doc/notes, logic_bench)
     - logic bench (logic_bench, logic_reset)
   * - DR-9
     - VCM and VOCM made from bias currents in rppd move by up to ±40 % over corners.
     - medium
     - VCM and VOCM are rppd dividers of VDDA with cap_cmim decoupling.
     - met on the schematic with the clock stopped: VCM and VOCM follow VDDA by ratio at every corner (startup bench); with the clock running the sampling paths pull VCM toward the TX CM, which D-3 keeps open
     - startup bench prints VCM, VOCM and SUM CM at every corner
   * - DR-10
     - The simulation budget assumed 3.8 µs per MOSFET-step where about 7 µs is usual.
     - medium
     - Plan at 7 µs; canceller off and on in one run; all delay codes in one run; faults on short rows.
     - measured: 72 to 78 µs of CPU per MOSFET per accepted step and 74 minutes of CI on eight cores (575 core-minutes), ten times the planned cost; see C-1
     - measured cost per MOSFET-step and CI wall time in the README
   * - DR-11
     - Stability shown at 1 pF said nothing of heavier output loads.
     - low
     - OUTP/OUTN load 0.5 to 2 pF; stability shown at 2 pF.
     - met on the schematic TIA with the extracted DACs: rows tia_pm_dm and tia_pm_cm at every corner with 2 pF on each output, in the results table of the README and the datasheet
     - tia_pm_dm and tia_pm_cm at 2 pF
   * - DR-12
     - The hold-node rule Cs ≥ 3 (Ch + 2Ct) could not be met and was not the pole's formula.
     - low
     - β = Ch/(K + Ch) ≤ 0.3.
     - met on the schematic: the delay bench's hold-pole fit prints β at every corner
     - tap bench prints β
   * - DR-13
     - Top-plate capacitance Cp samples too, so the gain is (Cs(t) + Cp)/(K + Cp); with K = 1 pF and Cu = Cs0/55,
       Cp = 110 fF cuts the upper range to +9.9 %, and trim_yield alone does not see it.
     - medium
     - Cu = Cs0/45 (+13 % before parasitics, 1.89 % steps); the trim range bench measures codes 0, 8 and 15 and
       the project's rows trim_range_up and trim_range_down fail below ±10 %.
     - met on the extracted tap: rows trim_range_up and trim_range_down at ss_cold (trimrange bench) and the drawn tap's cell_trim_range at every corner (tapcell bench), in the results table of the README and the datasheet
     - trimrange bench at ss_cold; tapcell bench at every corner

2. Review of the first cut
==========================

The first circuit met every transistor row on the schematic. Its review worked the sign-off run, the benches and
the circuits through again and found the cases below. Status and covering runs are those of this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 12 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - C-1
     - A clean-clone sign-off took 575 ngspice core-minutes (74 minutes on eight cores): 72 to 78 µs of CPU per
       MOSFET per accepted step, and 40 trim runs of which 13 repeated the first.
     - high
     - One scaled loading delay cell for three in the one-tap bench; a second trim run only where the
       procedure moves the code; the first window at 65 ns instead of a longer settling.
     - unmet after three recorded attempts (sim_cpu in the pending list); each bench's core-minutes in the run that the results table names stand in that table's second part, and the history of the cost in doc/notes, simulation_cost_bar
     - CPU of each bench and the CI time in the README
   * - C-2
     - The full-scale gain of one trim sample moved by 1.2 % between gear and trap and with a halved step,
       more than half of the ±2 % trim window.
     - high
     - chgtol 1e-16 with trap and reltol 1e-3; the tone fit averages over one ring turn, carries the third
       harmonic and opens at 65 ns (doc/notes, sim_charge_tolerance and tone_fit_images).
     - met: with the chosen settings (trap, reltol 1e-3, chgtol 1e-15 since S-1) the full-scale gain lies within 0.07 % of its halved self and 0.09 % of gear at tt, ss_cold and ff_hot, and within 0.05 % of a tight gear reference at ss_cold (extracted tap, hand runs of the trim deck)
     - make convergence at tt, ss_cold and ff_hot
   * - C-3
     - Six trim samples that moved from code 8 to 7 stepped 2.2 to 2.8 % against the 1.89 % the procedure
       assumed; the open 8 Cu segment switch had half the junction per farad of the others.
     - medium
     - XMS3 and XMA3 put the segment on their outer diffusions, so every open segment leaves the same share of
       junction; the procedure reads its law from a table measured at ss_cold (fultap/trim_law.txt).
     - met on the extracted tap: the steps into and out of trim 8 are +0.08 and -0.01 of the mean step at ss_cold (make trim-law; row trim_carry_dnl in the sign-off); the segments are drawn larger by their floating-node capacitance (doc/notes, delay_trim_carry)
     - trimrange bench: codes 0, 7, 8, 9 and 15, row trim_carry_dnl
   * - C-4
     - The co-simulated phase generator answered 1 ns after its clock, and its clock had been moved ahead to
       suit; real flip-flops would race the closing edge.
     - high
     - CKL from the CKI output stage; the co-simulation delay is the kit flip-flop's clock-to-output
       (0.13 to 0.42 ns); the benches run the short end.
     - met: no bad frame and no overlap with 0.13 ns and with 0.42 ns at tt, ss_cold and ff_hot (make windows, extracted tap)
     - tap bench window counts at every corner; make windows at both ends
   * - C-5
     - The start-up bench put ideal B-source tails where the DACs are, so a tail out of headroom during the
       ramp could not show.
     - medium
     - The bench runs bias, TIA, clocking, the four delay cells and four real DACs at code 0 from a supply ramp with the clock held and reset asserted; the ideal-tail stress stays as an added case.
     - met: row startup_time at every corner in the results table of the README and the datasheet (startup bench, extracted delay cells and DACs); the bench also prints the least DAC tail Vsd
     - startup bench at every corner
   * - C-6
     - The stability bench fed the TIA from an ideal 10 µA and an ideal VOCM.
     - low
     - IBT, VOCM, VCM and the DAC references come from fultap_bias.
     - met: rows tia_pm_dm, tia_pm_cm and sum_pm_cm at every corner in the results table of the README and the datasheet (stability bench, extracted DACs)
     - stability bench at every corner
   * - C-7
     - Four rows of this table (DR-10 to DR-13) carried the status of DR-1.
     - low
     - Each row states its own figure and run.
     - fixed in this table
     - this table
   * - C-8
     - At ff_hot the full-scale gain fell 0.17 dB from delay code 0 to code 4, against 0.04 dB at tt.
     - medium
     - Quantified: the delay bench prints droop_db at every corner, and the model takes each delay code's own
       charge-sharing gain and release timing from the same-corner delay-cell run, so the droop is inside the
       model's figures and the model_gain bench compares it with the transistor tap at every code.
     - quantified: the delay bench prints droop_db; at the seven crossings it was 0.028 to 0.115 dB, the most at ff with wcs passives, 1.32 V and 85 °C (crossed-corner table, all 24 runs on this revision's netlists); the figures of the sign-off corners are in the README
     - tap bench (droop_db); crossed-corner table
   * - C-9
     - Twenty ss_cold samples showed 13.4 mV standard deviation of output offset.
     - medium
     - The split of the offset by block keeps every device's mismatch draw and sets the others back to nominal
       with alter, so its parts add up; it found the controlled summing-node sinks the largest term, and they and
       the fixed sinks run at L 1 µm with the same W/L; the trim bench prints each sample's offset (doc/notes,
       output_offset_sinks).
     - fixed: 8.9 mV standard deviation in the offset bench (operating point, 20 samples at ss_cold), from 12.3 mV on the same seeds, at a cost of the summing-node CM loop's margin (68.6 deg at worst); the trim bench's transient figure comes from the clean-clone run in the README
     - make offset; trim bench offset_mv

   * - C-10
     - The summing-node CM sits about 30 mV below VOCM: 0.217 / 0.191 / 0.247 V at tt / ss_cold / ff_hot against
       0.25 / 0.225 / 0.275 V, found by the noise deck's operating point and confirmed by the stability bench's.
     - low
     - None yet: the sinks keep 0.19 V of Vds at ss_cold against the 0.15 V they need, and the rows that depend
       on the summing node (sfdr, stability, cancel) are met. The offset of the summing-node CM loop is the next
       place to look.
     - open, no row fails
     - make noise; stability bench operating point

3. Review of the revised plan
=============================

After the first cut the plan was revised, and its second review worked cases through the revision. The
findings and their state follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 12 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - R2-1
     - At the measured cost per simulated nanosecond, the first cut's run lengths alone came to about
       400 core-minutes, and the budget table left out the planted faults.
     - high
     - The budget counts simulated nanoseconds at the measured cost and includes the faults; the bar is
       360 core-minutes with an aim of 240.
     - unmet after three recorded attempts (sim_cpu in the pending list); each bench's core-minutes in the run that the results table names stand in that table's second part, and the history of the cost in doc/notes, simulation_cost_bar
     - CPU of each bench and the clean-clone CI time in the README
   * - R2-2
     - A 0.1 % convergence demand with a 1.2 % spread would have needed a quarter of the step and about
       800 core-minutes.
     - high
     - The cause of the spread was found first: chgtol, and the fit's leakage of images and the third
       harmonic. The chosen setting moves the gain by 0.001 % when halved.
     - met: with the chosen settings (trap, reltol 1e-3, chgtol 1e-15 since S-1) the full-scale gain lies within 0.07 % of its halved self and 0.09 % of gear at tt, ss_cold and ff_hot, and within 0.05 % of a tight gear reference at ss_cold (extracted tap, hand runs of the trim deck)
     - make convergence; doc/notes, sim_charge_tolerance
   * - R2-3
     - Ten or more stages of the model's agreement bench would need about 49 minutes in one run.
     - medium
     - Nine stages: codes 0 to 4 at full scale, one smaller weight of each sign, trims 0 and 15.
     - superseded: the tap bench compares the model over seven stages in one one-tap run a corner, and the trimrange bench compares trims 0 and 15 (section 4, R3-3); rows model_gain and model_gain_trim in the results table of the README and the datasheet
     - tap bench at every corner (seven stages), trimrange bench (trims 0 and 15)
   * - R2-4
     - An UPDATE strobe races its synchronised data and can load a TRIM of 0000 for 0111 to 1000.
     - medium
     - No UPDATE strobe; CODE and TRIM are static, DSEL is synchronised and taken once per ring turn.
     - fixed: the logic bench changes DSEL between every pair of codes 0 to 7 on every tap, at each of the five ring phases and in both clock halves (560 changes), and counts no change taken before the next ring turn and no sample skipped or repeated beyond the code step; logic.failures 0 in the logic bench's run
     - logic bench (logic_bench row); doc/notes, logic_bench
   * - R2-5
     - Taps with different delay codes share no frame boundary, so a TRIM change reaches held paths.
     - medium
     - TRIM is a static production setting; a later adaptive mode loads each tap in its own gap.
     - fixed: the datasheet (section 6) states that TRIM is a static production setting, that CODE and TRIM stay static while the canceller runs, and that a DSEL change takes effect at the next ring turn, which the logic bench checks
     - datasheet section 6; logic bench

4. Review of the sign-off revision
==================================

The plan's third revision (one tap bench per corner, one core netlist and one stimulus source, and the budget at
the measured costs) was reviewed before it was built. Its findings and their state follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 12 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - R3-1
     - The locked rows delay_error, sfdr and model_gain named the delay, sfdr and model_gain benches, which the
       revision removes, so the rows would find no figure.
     - high
     - The locked rows take their figures from the tap bench (tap.delay_error_ns, tap.sfdr_db,
       tap.model_error_db) with every limit, corner and name unchanged; the trim range and carry rows are locked
       on the trimrange bench.
     - fixed: signoff lock passed in the clean-clone run of c33bccf, and its tap bench gave delay_error 0.125 / 0.105 / 0.185 ns, sfdr 65.4 / 61.7 / 63.4 dB and model_gain 0.043 / 0.072 / 0.090 dB at tt / ss_cold / ff_hot
     - signoff lock in every CI run; tap and trimrange benches
   * - R3-2
     - The budget took 5 minutes of block runs a corner and a 600 ns tap run against 12 minutes and about
       820 ns measured, so the tap bench alone came to about 160 core-minutes and the run to 500 to 560.
     - high
     - The budget gives measured and needed cost side by side; the bar is one sign-off run within
       360 core-minutes and CI within 60 minutes on eight cores.
     - unmet (sim_cpu in signoff/pending): the settled canceller needs a 374 ns whole-macro run a corner, twice the old one, and the block runs take about 16 CPU-minutes a corner; this revision's run costs are in README section 1 and the CPU note
     - the CPU table that .ci/run prints from the run folders; README section 1
   * - R3-3
     - Seven stages in 600 ns leave about 67 ns a stage, too short to settle; two weights of ±31 never switch
       the LSB unit's gates to VCM or cross the major carry.
     - medium
     - Every stage keeps 35 ns (delay) or 20 ns (weight) of settling and a 62.5 ns window, 820 ns in all; the
       weights are -16 and +13; trims 0 and 15 are compared with the model in the trimrange bench.
     - built: seven stages in one 820 ns run a corner (3169 to 3408 CPU-seconds at tt and ff_hot, 3580 at ss_cold); the window-shift check moved the stage gains by at most 0.48 %, while a drift term moves 62.5 ns fits by up to 3.1 %, so the stages are settled to the first check only (doc/notes, tap_stage_windows)
     - tap bench (model_error_db, model_phase_error_deg, the shift and drift moves); trimrange bench
       (model_error_db)

5. Review of the landed tap bench and canceller
===============================================

A review of the clean-clone run of the revision before this one, its netlists and its waveforms found the cases
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 12 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - D-1
     - The cancel bench fitted the on stage over 47 ns, a quarter of the tone period, 20 ns after the weight
       step while OUT still settled: moving the window by one ring turn moved the figure from 23.9 to 36.0 dB at
       ss_cold, and a drift term took it below 15 dB.
     - high
     - The on stage holds one whole tone period of ring-turn averaged points after its measured settling; the
       bench prints the figure with the window one ring turn earlier and with a drift term.
     - fixed: the on stage holds one whole tone period of averaged points from three ring turns after the step (374 ns run); development runs read 35.53 / 34.14 dB at tt / ss_cold, moving by at most 0.2 dB under both checks (doc/notes, cancel_settling); the clean-clone run of c33bccf read 35.54 and 37.09 dB at tt and ff_hot, within 0.1 dB under both checks
     - cancel bench (cancel_shifted_db, cancel_drift_db); test_cancel; doc/notes, cancel_settling
   * - D-2
     - model_gain compared magnitude and sign only, while the model led the transistor tap by 0.45 to 0.93 deg
       at ss_cold, and each tap's error reaches the residual about five times over in channel A's pick.
     - medium
     - The tap bench compares complex gain: the locked 0.2 dB on magnitude and the project row model_phase,
       0.3 deg, on phase.
     - built, unmet: model_phase 0.50 / 1.20 / 0.48 deg at tt / ss_cold / ff_hot in the clean-clone run of c33bccf, in signoff/pending; the per-code trend comes from held samples following TX through the off track switch, which the model leaves out, and the -16 stage's extra -0.3 deg is open
     - tap bench (model_phase row); doc/notes, tap_stage_windows
   * - D-3
     - VCM, a VDDA/8 divider with tau = 49 ns, was still moving when the benches opened their first window, and
       the sampling paths pulled it toward the TX CM, so the one-tap benches never saw the macro's VCM.
     - medium
     - Planned: VCM equal to the TX CM by construction (two rppd resistors from TXP and TXN to the decoupled VCM node), so
       the sampling paths pump nothing and VCM is settled at the operating point; the startup bench shows VCM's
       settling and ripple with the clock running, and the first windows open from the measured settling.
     - open: not in this revision; the benches still open their first window at 65 ns on the VDDA/8 divider. A
       development run of the planned netlist (20 kohm from each of TXP and TXN) with the clock running read VCM
       at 0.1745 V against a TX CM of 0.150 V at tt, so the sampling paths still pump VCM, and at ss_cold a
       first window opening at 50 ns still read the full-scale gain 0.2 % from the same window one tone period
       later; the fix as planned would not let the first window open much earlier
     - startup bench (VCM settling and ripple at every corner), once built
   * - D-4
     - Claims beyond what was run: VCM tracking VDDA was shown with the clock stopped, the droop at ff_hot was
       called leakage of held charge against a track-switch leak of 0.02 %, and the model's 10 ps step had not
       been halved in a recorded run.
     - low
     - Each claim is stated as run; the droop was traced in the block runs; the model's step was halved in a
       recorded run.
     - partly done: DR-9's status now says what the startup bench ran; the droop is traced to the delay cell's
       own block run and two causes are ruled out (track-switch leakage 0.05 %, the decks' shunt 0.002 %), its
       cause is open; the model's step is halved by make model-step, which moved no tap gain by more than
       0.005 %, no phase by more than 0.02 deg and channel A's cancellation by at most 0.11 dB at tt, ss_cold and
       ff_hot, and found the model's clock 1 ps a period slow, now fixed (doc/notes, model_step)
     - doc/notes, delay_droop_ff_hot; make model-step; doc/notes, model_step

6. Review of the sign-off's cost
================================

The landing of the revision before this one was stopped by CI's 120-minute limit before signoff ended. A review
of its clean-clone run's folders, and hand runs on the netlists it extracted, found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 12 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - S-1
     - The clean-clone run of c33bccf summed 1125 core-minutes on a shared machine (cancel 367, tap 298, trim 211,
       trimrange 62, the drawn tap's configuration 73) and the landing's CI passed 120 minutes. The one-tap deck
       took about 66 time points a simulated ns at chgtol 1e-16, and the delay cell's block run, which ten runs of
       a sign-off hold, about 93.
     - high
     - chgtol 1e-15 in the decks that hold the sampled path: a third fewer time points, within 0.07 % of the
       halved setting and 0.09 % of gear at every corner (doc/notes, sim_charge_tolerance); the block run's tone
       from a sine of simulated time instead of a 0.1 ns PWL (doc/notes, delay_block_tone_source).
     - partly done: the clean-clone run of 7c5e5ff took 132 minutes on eight cores that development runs shared for its first 25, 763 CPU-minutes by `time`, with SIGNOFF OPEN (model_phase pending) and the drawn tap's SIGNOFF PASS; the sfdr_tx_cm_high run now ends with the tap bench at ss_cold and the DAC fault reruns one model run (model_cancel_typ), which a schedule of the measured runs puts at about 109 minutes against 120 before them; the 60-minute and 360 core-minute bars stay unmet (sim_cpu)
     - the README's table of each bench's core-minutes from the clean-clone run's folders; make convergence
   * - S-2
     - The delay cell's block run reads its hold gains 0.12 % higher with gear than with trap at the chosen
       setting (ff_hot), more than the 0.1 % a figure may move; with the 0.1 ns PWL tone it read them 0.14 %
       above the sine's.
     - medium
     - The sine removes the PWL's restarts; the gear reading is the outlier (its own halved run lies 0.15 %
       lower, within 0.03 % of the chosen trap run, and trap halved lies 0.06 % above).
     - open: by the letter of the check the block run's hold gain is not yet settled; it moves the model_gain
       row's figure by about 0.01 dB
     - doc/notes, delay_block_tone_source
   * - S-3
     - The model's step was kept in three copies, and at the model files' 1 ps precision Icarus ran its clock
       at 3.126 ns, 1 ps a period slow.
     - low
     - One STEP_NS parameter from the model bench down to every block; 100 fs precision in the model files.
     - fixed: halving the step moves no tap gain by more than 0.005 % and no phase by more than 0.02 deg at any
       corner (make model-step)
     - make model-step; test_model_step; doc/notes, model_step
   * - S-4
     - Section 6.2 of the datasheet left out the trim bench's one-ring-turn average and fitted constant; a
       production reading that follows its words depends on where its window opens.
     - medium
     - Section 6.2 names both.
     - fixed
     - datasheet, section 6.2
