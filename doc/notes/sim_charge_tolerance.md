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
