# Sign-off CPU: three attempts at the bar of 360 core-minutes

The bar is one sign-off run of every configuration within 360 ngspice core-minutes, planted faults included,
with no run over 25 minutes and the extracted tap in place. It is not met, and the analysis below shows that the
present benches cannot meet it at their settled cost per simulated nanosecond.

## Attempts

| Attempt | What changed | Measured |
|---|---|---|
| 1, first cut | one-tap deck for the tap benches, one shared window driver, KLU, xtrtol restored (macro step cost) | about 900 core-minutes before, 575 after (CI of the first cut, schematic) |
| 2, repairs of the first cut's review | one scaled loading delay cell for three; a second trim run only where the procedure moves the code; three-frame windows for the tap characterisation and the canceller; trap | clean-clone run at 4db0f14, extracted tap: 550 minutes summed over the runs that finished, plus the model bench's three runs stopped at 30 minutes each, so at least 640; 87 minutes on eight cores |
| 3, this revision | shorter windows and earlier starts studied on the waveforms of that run; the power bench's window measured; the canceller's off stage checked | only the power bench's shorter run held its figure, saving about 7 of its 20 minutes; clean-clone run at 031d31b with nothing else on the machine: 527 core-minutes, 80 minutes on eight cores, the cancel runs 43 to 49 minutes and every other run under 25 |

The settled gain of item 2 of the first cut's review needs chgtol 1e-16, which takes about 1.8 times the time
points of the default (integration settings note), and the extracted wiring adds nodes. Attempt 2's savings were
spent on that.

## Attempt 3

The 20 trim waveforms (trim 8, ss_cold) and the three delay waveforms of the 4db0f14 run were refitted with
fultap.tone at other windows, without new simulation.

| Change | Saving | Effect on the figure |
|---|---|---|
| trim window 15 periods instead of 20 | 15.6 ns of 127.5 ns a sample | full-scale gain moves up to 1.30 % |
| trim window from 50 ns instead of 65 ns | 15 ns a sample | gain moves up to 0.21 % |
| trim window 15 periods from 50 ns | 30.6 ns a sample | gain moves up to 1.06 % |
| delay windows 15 periods instead of 20 | 78 ns a corner | delay error moves by +0.042, +0.060 and +0.077 ns at tt, ss_cold and ff_hot |

A figure counts when it moves by less than 0.1 %, so none of these was taken. Most of the trim window's move comes
from the fit's third-harmonic terms, which a 15-period window carries poorly: without them the 15- and 20-period
gains differ by at most 0.14 %, but leaving them out moves the 20-period gain by up to 0.31 % (tone fit note).

The power bench averaged the supply currents over 25 clock periods to 140 ns. A hand run of the same deck at tt
with more averages (`signoff sim ... power --corner tt`, measures added in a scratch copy) gave 3.6176 mA summed
over both supplies for 61.875 to 140 ns and 3.6176 mA for 61.875 to 93.125 ns, two ring turns (0.001 % apart);
one ring turn read +0.035 % and windows from 40 or 47 ns -0.10 % and -0.13 %. The bench now stops at 93.125 ns,
which saves 47 ns of the whole macro, about 7 minutes.

The canceller's off stage reads what the bench channel was built to give: the channel at OUT computed from the
tap's code-0 gain and the two paths was 0.37811, 0.37109 and 0.37825 against 0.37799, 0.37100 and 0.37804
measured (0.03 %, 0.02 % and 0.06 %). Leaving the stage out would save 67 ns of the whole macro a corner (about
9 minutes), but it is the canceller run's only proof that OUT carries the channel at all; without it a silent
output would read as deep cancellation. It stays.

## Why the bar is out of reach with these benches

Counting only the runs that no rearrangement of the characterisations removes, at the cost per simulated ns of
the 4db0f14 run (one-tap deck 2.6 CPU-seconds a ns in its least loaded trim sample, 331 s for 127.5 ns; whole
macro 8.5, 1525 s for 178.75 ns), and the rest as that run measured them:

| Runs | Simulated | Core-minutes |
|---|---|---|
| trim: 20 samples of 127.5 ns, one-tap | 2550 ns | 110 |
| delay: three corners of 517.5 ns, one-tap | 1553 ns | 67 |
| sfdr and its 0.20 V case: four of 265 ns, one-tap | 1060 ns | 46 |
| canceller: three corners of 178.75 ns, whole macro | 536 ns | 76 |
| trim range and carry, power (now 93 ns), start-up, stability | | 54 |
| drawn tap (fultap_tap.toml) | | 24 |
| sum | | 377 |

That is over 360 before the cancel and model benches characterise the tap at any corner, which the 4db0f14 run
did at 25 to 33 minutes each. Block runs for the model's parameters (the plan's budget) shorten those
characterisations but do not touch this floor. Reaching the bar needs about half the CPU per simulated ns at the
same settled accuracy, or fewer samples or corners, which the locked rows do not allow. The bar stays unmet with
its best figure, 527 core-minutes from the run at 031d31b, in the README. Most of the fall from the 4db0f14 run
came from running alone: that run shared the machine with other work, and its cancel characterisation took 1890 s
against 1200 s here.

`python3 -m fultap.runtimes build/signoff/fultap/spec` prints each bench's runs and minutes from a sign-off run
folder; the README's table of bench minutes comes from it.

The revision that built the model from block runs (ba048f8) changed the sum. Its clean-clone sign-off run took
647 core-minutes for the rows of fultap.toml: the cancel bench fell from 138 to 119 and the model bench from 60
to 36, because block runs (DAC alone, TIA by AC, a delay-cell transient of 270 to 380 ns) replace the tap
characterisation, but the new model_gain bench took 159 (about 50 minutes a corner: 13 minutes of block runs and
two one-tap runs of 21 and 16 minutes). Its nine stages need two runs, because one run of nine settled stages
would itself pass 25 minutes. The bar stays unmet.

## The bench layer of c33bccf

The tap bench replaced the delay, sfdr and model_gain benches, the trimrange bench merged the two trim benches,
and the cancel bench's on stage now holds one whole tone period (doc/notes, cancel_settling). The clean-clone
run of c33bccf shared the development machine with other simulations, so its wall times are not the CI's; the
ngspice CPU times that the command benches print are:

| Run, a corner | Simulated | CPU seconds (tt / ss_cold / ff_hot) |
|---|---|---|
| block runs: DAC alone, TIA by AC, delay cell transient of 319 ns | | 992 / 1081 / 914 |
| tap bench's one-tap run | 820 ns | 3408 / 3580 / 3169 |
| cancel bench's whole-macro run | 374 ns | 4747 / 4972 (development run) / 4497 |

At those costs the tap bench takes about 70 to 78 CPU-minutes a corner and the cancel bench about 97 to 101, so
the two alone pass 360 core-minutes, and the one-tap deck ran at 4.2 to 4.4 CPU-seconds a simulated ns on the
shared machine against 3.0 in the run of ba048f8. The bar stays unmet. The levers left are the block runs (the
delay cell's transient is as dear per ns as the one-tap deck) and the integration settings, which the next
revision measures with `make convergence`.

## Attempt 4: chgtol 1 fC, the block run's tone, and the end of the run

The landing of c33bccf passed CI's 120 minutes. This revision took two cuts (doc/notes, sim_charge_tolerance and
delay_block_tone_source): chgtol 1e-15 instead of 1e-16 in every deck that holds the sampled path, and the
delay cell's block run with its tone as a sine. The clean-clone run of 7c5e5ff, started on the development machine
with two development runs and test runs beside it for its first 25 minutes, gave these ngspice CPU times against
the run of c33bccf:

| Run, a corner | c33bccf, CPU s | 7c5e5ff, CPU s |
|---|---|---|
| delay cell's block run (272 ns) | 914 to 1081 | 626 to 661 |
| tap bench's one-tap run (820 ns) | 3169 to 3580 | 2708 to 2830 |
| cancel bench's whole-macro run (374 ns) | 4497 to 4972 | 3617 to 3833 |

Its rows took 772 core-minutes by the run folders' spans, which the shared start inflates, and the whole `bash
.ci/run` 132 minutes, the planted faults 25 of them after the rows. `time` counted 763 CPU-minutes for the whole
run, so eight cores need 95 minutes for it even when kept busy. The order of its runs showed where the end of the run goes. The tap and cancel runs and
two model runs start first and hold six workers for 68 to 87 minutes, so the 20 trim samples run late, mostly
after 60 minutes. The sfdr_tx_cm_high row is a project row, so its 265 ns one-tap run started only after the last
trim sample had started, at 91 minutes, and ran alone for its last 9 minutes. The planted faults then ran with two
workers each, so the DAC fault's three model bench runs, 12.5 minutes each, took two rounds: 24 minutes after the
rows.

Two changes shorten that end without changing a run; a schedule of the same runs at their CPU times, greedy on
eight workers in signoff's order with the drawn tap's three runs first, ends at about 109 minutes with them, against
about 120 without. The tap bench runs the TX CM 0.20 V deck after its own run at
ss_cold, the row's only corner, so it ends with the tap runs instead of after the trims. The DAC fault, which
must move a figure of the model, aims at a project row that holds the same figure as the locked model_cancel at
typical alone (model_cancel_typ), so its rerun is one model bench run. Both came after that clean-clone run and are
not in its times.

The bar of 360 core-minutes and 60 minutes stays unmet. At the measured costs a run needs about 650 to 700
core-minutes: the cancel bench 3 x 76, the tap bench 3 x 58, the trim samples about 150, the trimrange bench 45,
and the rest under 100.
