# Cancel bench: the on stage fitted before OUT settled

The cancel bench's canceller run (benches/canceller.sp, the whole macro) fitted the canceller's on stage over
47 ns from 20 ns after the weight step, 31 ns of ring-turn averaged points, a sixth of the tone period. At ss_cold the ring-turn average of OUT still moved by about 1 mV over that window, more than the residual
tone itself, and a fit so short cannot tell a moving offset from the tone: moving the window 15 ns read 23.9 to
36.0 dB at ss_cold, and a drift term in the fit 8.7 to 36 dB.

Fix (fultap/cancel.py, schedule.AFTER_WEIGHTS):

| Stage | Window | Why |
|---|---|---|
| off | 49.375 to 111.875 ns, 20 clock periods | the four interleaving frames before the weight step |
| weight step | 111.875 ns | all four weights from 0 to the picked codes |
| on | 158.75 to 374.375 ns | three ring turns after the step, then one tone period plus the ring turn the fit averages over |

The run is 374.375 ns instead of 178.75 ns. The on figure is fitted over exactly one tone period of ring-turn
averaged points, so the tone's harmonics and the steady wander left in OUT (below) are orthogonal to it. Every
run now prints, beside cancel_db:

- cancel_shifted_db, with both windows one ring turn earlier; cancel_drift_db, with a drift term in OUT's fits;
  these must stay within 1 dB of cancel_db;
- off_shifted_pct and off_drift_pct, the off gain's moves under the same checks, which must stay under 0.1 %;
- on_settle_ns, the measured settling (below), and on_settle_margin_ns, the time from it to the first averaged
  point of the on window moved back one ring turn (negative: the check itself took unsettled points).

A failed check prints `cancel: not settled: ...` on stderr. The figures stay printed, since the rows are locked.

## Settling measured

The on stage's settling is measured in every run by tone.settling_time: the tone and constant are fitted over the
on window and extended back to the weight step; OUT averaged over a ring turn centred on each point has settled
from the last point that departs from them by more than a tenth of the (averaged) residual tone. A tenth, held
over a whole window, moves a whole-period figure by under 1 dB; a tail that small only at the window's start moves
it far less. The departure of the ring-turn average after the step, in uV:

| after the step | 7.8 ns | 14.1 ns | 20.3 ns | 26.6 ns | 32.8 ns | 39.1 ns | steady after |
|---|---|---|---|---|---|---|---|
| tt (tone 624 uV) | -5237 | -782 | +204 | +41 | +28 | +8 | within 28 |
| ss_cold (tone 725 uV) | -8334 | -3896 | +468 | +369 | +47 | +5 | within 43 |

Settled (within a tenth) from 25.1 ns at tt and 31.7 ns at ss_cold. What stays is mostly the tone's third harmonic,
17 uV at tt and 35 uV at ss_cold, which a whole period leaves out. Three ring turns (46.875 ns) are the fewest whole turns
for which the window moved back one turn still averages only settled points: its first point is centred at
39.1 ns, 7.4 ns after the ss_cold settling. Two turns would save 15.6 ns of the run but put that check's first
point at 23.4 ns, inside the tail.

The same waveforms fitted over one period from other starts after the step (cancel_db, then with a drift term):

| on window from | 0 | 15.6 ns | 31.25 ns | 46.875 ns (the bench) |
|---|---|---|---|---|
| tt | 35.35 / 31.21 | 35.40 / 35.50 | 35.47 / 35.53 | 35.53 / 35.54 |
| ss_cold | 31.32 / 26.64 | 34.07 / 34.75 | 34.09 / 34.24 | 34.14 / 34.34 |

## Off stage

Its tone is 35 dB larger, so the same absolute settling is a much smaller share of it. A three-frame window read the
same gain as longer ones but could not pass its own check: over the 31 ns of its averaged points (0.16 of a tone
period) a drift term is nearly a copy of the sine, and it moved the tt gain by 0.132 % with OUT settled to within
1 uV (ss_cold +0.0005 %; other placements of the window read -0.14 % to +0.19 %). Twenty periods, the benches'
usual window, pass at both corners. The start-up is settled to 0.01 % of the tone from about 45 ns (departure
from the window's fit under 10 uV of 37 mV), so the 20-period window ends at the weight step and opens one ring turn
before schedule.START; the run keeps its length:

| off window | tt: gain, shifted, drift | ss_cold: gain, shifted, drift |
|---|---|---|
| 65 to 111.875 ns, 15 periods | 0.37690, +0.003 %, +0.132 % | 0.37281, -0.001 %, +0.001 % |
| 49.375 to 111.875 ns, 20 periods (the bench) | 0.37690, -0.044 %, +0.024 % | 0.37280, +0.015 %, +0.011 % |

Off second would be dearer: the on stage would need its own start-up settling, and the off stage the settling of
the step back to 0 to 0.1 % of the channel's tone (about 40 uV, which the step up reached only 30 to 35 ns after
it) plus a ring turn.

## Runs

Extracted tap (fultap_delay and fultap_dac from their layouts, the other cells from their schematics), whole
macro, bench channel A with the codes the model picked at each corner (both corners: dsel 0, 1, 3, 4 and codes
-6, -23, +25, -7):

    signoff sim signoff/fultap.toml cancel --corner ss_cold --out build/cancel_ss
    signoff sim signoff/fultap.toml cancel --corner tt --out build/cancel_tt

| corner | off_gain | on_gain | cancel_db | cancel_shifted_db | cancel_drift_db | off_shifted_pct | off_drift_pct | on_settle_ns | margin ns | model at 5 MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.37690 | 0.006306 | 35.53 | 35.46 | 35.54 | -0.044 | +0.024 | 25.11 | 13.95 | 36.24 dB |
| ss_cold | 0.37280 | 0.007319 | 34.14 | 34.09 | 34.34 | +0.015 | +0.011 | 31.66 | 7.40 | 39.40 dB |

Both runs were made with the 15-period off window from 65 ns, which ends at the same weight step: the deck's
sources and stop time are those of the committed schedule line for line, so the figures above are the committed
measurement of the same waveforms (`fultap.cancel.cancellation` on build/cancel_*/spec/cancel/*/canceller.txt).
The runs' own bench lines differ only in the off checks (tt off_drift_pct +0.132 %). ff_hot was not measured: a
run with the committed bench got through its block runs and the model (model_cancel_5mhz_db 31.64) but was stopped
after 56 CPU-minutes of its canceller run, starved by other work on the machine. No design failure showed:
both figures meet 20 and 15 dB with their checks settled, and agree with the reviewer's whole-period refits of
the old deck (35.5 and 34.1 dB).

Cost: the canceller run took 4840 s of CPU at tt and 4972 s at ss_cold for 374.375 ns, 12.9 and 13.3 CPU-seconds
a simulated ns, on a machine loaded to about nine runs on eight cores (about 8.5 alone, so some 3200 s). The bench's
limit is now 150 minutes and the canceller run's 130, from the 110 and 100 that fit the 178.75 ns run.
