# Full-scale gain moved with the integration settings

One ss_cold trim sample (seed 1, trim 8, one-tap bench, 107.5 ns) read a full-scale gain of 0.99646 with gear,
reltol 1e-3 and a 50 ps step, the settings of the first sign-off, and 0.9927 with reltol 5e-5 and 25 ps. Tighter
reltol alone closed the gap only slowly (3e-4: +0.24 % gear, +0.30 % trap). The cause is chgtol: its default of
10 fC is the floor of the charge error that the step control accepts, while a full-scale sample is 50 fC on 1 pF,
so the step control ignored the sampling capacitors.

Fix: the benches that include benches/macro_bench.sp run trap, reltol 1e-3 and chgtol 1e-16. The gains of the
same deck, fitted as every bench now fits them (tone_fit_images.md) but over the 45 to 107.5 ns that these runs
hold, were:

| Method | reltol | chgtol | Largest step | Gain | Against the reference | Time points |
|---|---|---|---|---|---|---|
| gear | 1e-3 | 1e-14 (default) | 50 ps | 1.01132 | +0.94 % | 4061 |
| trap | 1e-3 | 1e-16 | 50 ps | 1.00177 | -0.018 % | 7428 |
| trap | 5e-4 | 5e-17 | 25 ps | 1.00176 | -0.019 % | 11743 |
| gear | 1e-3 | 1e-16 | 50 ps | 1.00212 | +0.017 % | 11307 |
| trap | 1e-3 | 1e-16 | 100 ps | 1.00132 | -0.063 % | 7340 |
| gear | 1e-4 | 1e-14 | 50 ps | 1.00170 | -0.026 % | 9105 |
| gear (reference) | 5e-5 | 1e-14 | 25 ps | 1.00196 | | 11797 |

Halving step and tolerances moves the chosen setting by 0.001 %, and gear against trap differs by 0.035 %. The
runs were hand runs of the trim bench's assembled deck in build/ on the schematic. `make convergence` repeats
the comparison with the present schedule at tt, ss_cold and ff_hot through the convergence bench. The chosen
setting takes about 1.8 times the time points of the old one.

`make convergence` (build/records/convergence) then ran the trim bench's deck at trim 8 on the extracted tap, with
the measurement of the sign-off benches (first window from 65 ns), before Rf was raised by 3.5 % and the trim
segments were redrawn. Deviations are against the reference at the same corner, and the CPU time is that of each
run on one core of a loaded machine.

| Setting | tt | ss_cold | ff_hot | CPU at tt, ss_cold, ff_hot |
|---|---|---|---|---|
| chosen: trap, 1e-3, 1e-16, 50 ps | -0.046 % | +0.007 % | -0.012 % | 352, 366, 489 s |
| halved: trap, 5e-4, 5e-17, 25 ps | +0.006 % | -0.003 % | -0.005 % | 530, 531, 659 s |
| gear, 1e-3, 1e-16, 50 ps | +0.002 % | +0.001 % | -0.036 % | 544, 554, 668 s |
| default: gear, 1e-3, 1e-14, 50 ps | +0.054 % | +0.124 % | +0.973 % | 246, 238, 230 s |
| reference: gear, 5e-5, 1e-17, 25 ps (gain) | 0.98579 | 0.96581 | 0.98574 | 1886, 1804, 1462 s |

The chosen setting lies within 0.05 % of the reference, of its halved self and of gear at every corner, so the gain
figures are settled to the 0.1 % that a figure needs, against the 0.3 % that the trim and model budgets allow.

## chgtol 1 fC

The clean-clone run of c33bccf spent about 770 ngspice core-minutes, twice the bar, and the cost of a run is
time points times device loads. Hand runs of the trim bench's deck (benches/tapgain.sp, trim 8, code +31, the
first window from 65 ns, 127.5 ns) on that run's extracted netlists, one run a core on an otherwise idle machine,
compared looser settings against the chosen one and a tight gear reference. At ss_cold:

| Method | reltol | chgtol | xtrtol | Largest step | Gain | Against the reference | Time points |
|---|---|---|---|---|---|---|---|
| trap (previous) | 1e-3 | 1e-16 | 7 | 50 ps | 0.99809 | +0.040 % | 8436 |
| trap, halved | 5e-4 | 5e-17 | 7 | 25 ps | 0.99790 | +0.021 % | 13045 |
| gear | 1e-3 | 1e-16 | 7 | 50 ps | 0.99745 | -0.024 % | 12522 |
| trap | 2e-3 | 1e-16 | 7 | 50 ps | 0.99830 | +0.061 % | 6101 |
| trap (chosen) | 1e-3 | 1e-15 | 7 | 50 ps | 0.99812 | +0.043 % | 5556 |
| trap, halved | 5e-4 | 5e-16 | 7 | 25 ps | 0.99781 | +0.012 % | 9376 |
| gear | 1e-3 | 1e-15 | 7 | 50 ps | 0.99721 | -0.048 % | 8139 |
| trap | 1e-3 | 1e-15 | 7 | 100 ps | 0.99879 | +0.110 % | 5317 |
| trap | 2e-3 | 1e-15 | 7 | 50 ps | 0.99505 | -0.265 % | 4089 |
| trap | 1e-3 | 3e-15 | 7 | 50 ps | 0.99370 | -0.400 % | 4417 |
| trap | 1e-3 | 1e-16 | 14 | 50 ps | 0.99744 | -0.025 % | 6100 |
| trap | 1e-3 | 1e-16 | 20 | 50 ps | 0.99977 | +0.208 % | 5327 |
| trap | 1e-3 | 1e-15 | 14 | 50 ps | 0.99704 | -0.065 % | 4083 |
| trap | 1e-3 | 1e-15 | 20 | 50 ps | 1.00056 | +0.288 % | 3843 |
| gear (reference) | 5e-5 | 1e-17 | 7 | 25 ps | 0.99769 | | 46075 |

At tt and ff_hot the chosen setting against its halved self and gear:

| Corner | chgtol 1e-16 | chgtol 1e-15 | halved | gear | halved move | gear move |
|---|---|---|---|---|---|---|
| tt | 1.01746 | 1.01761 | 1.01830 | 1.01841 | +0.068 % | +0.079 % |
| ss_cold | 0.99809 | 0.99812 | 0.99781 | 0.99721 | -0.031 % | -0.091 % |
| ff_hot | 1.01886 | 1.01851 | 1.01846 | 1.01879 | -0.005 % | +0.027 % |

Decision: the decks that include benches/macro_bench.sp, and the delay cell's block run, run trap with reltol 1e-3
and chgtol 1e-15: a third fewer time points than chgtol 1e-16, within 0.1 % of its halved self and of gear at every
corner, so the full-scale gain stays a settled figure. It is not far from an edge: three times the charge
tolerance, twice reltol, or xtrtol 20 each move the gain by 0.2 to 0.4 %, so no looser setting is taken, and
`make convergence` keeps the chosen, halved, gear, finer (1e-16), looser (3e-15) and reference runs side by side
and prints whether the chosen gain moves by less than 0.1 % under the two checks.

In short, the default chgtol of 10 fC lets the step control ignore
the sampling charges (50 fC full scale on 1 pF), which moved the full-scale gain by 0.4 %. At 1 fC the full-scale
gain lies within 0.07 % of the run with step and tolerances halved and within 0.09 % of gear at every corner, for
two thirds of the time points of 0.1 fC. 3 fC moves it by 0.4 % again.

xtrtol counts only on the deck's first `.option` line that sets it: the same value on an option line appended by a
bench changed no time point, while 20 on the first line cut a 40 ns run from 2491 to 1596 points.
