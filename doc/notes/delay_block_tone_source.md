# The delay cell's block run stopped every 0.1 ns

Case: the block run of the delay cell (benches/delay_block.sp, the model's parameters at every corner, run by the
tap, cancel, model and trimrange benches) took its 5 MHz tone, the first 81 ns, from a PWL of 0.1 ns points. ngspice
lands on every PWL corner and cuts the next step to a tenth of the last step or of the distance to the next corner,
so that part of the run held about 93 time points a ns, against about 66 in the one-tap deck, whose tone is a SIN
source. The block run cost about as much per simulated ns as the one-tap deck with its DAC and TIA.

Fix: the tone is a sine of simulated time in a B source, faded out over the first step's 50 ps edge by a PWL gate
of two corners, plus the steps, a PWL of their own corners (fultap/blocks.py, transmit_sources). The waveform is
the one the PWL drew.

Hand runs of the trim-8 block runs (TRIM8_STAGES, 272 ns) at ff_hot on the extracted netlists of the clean-clone run
of c33bccf, one run a core beside other runs:

| Tone source | Settings | Delay-cell run, CPU s | Hold gain, code 0 | Code 4 | Tone over step gain |
|---|---|---|---|---|---|
| 0.1 ns PWL (the clean-clone run) | trap, 1e-3, chgtol 1e-16, 50 ps | 861 to 872 | 0.84660 | 0.83585 | 0.98531 |
| sine | trap, 1e-3, chgtol 1e-16, 50 ps | 774 | 0.84542 | 0.83459 | 0.98397 |
| sine | the same, halved: 5e-4, 5e-17, 25 ps | 1209 | 0.84577 | 0.83507 | 0.98447 |
| sine (chosen) | trap, 1e-3, chgtol 1e-15, 50 ps | 587 | 0.84545 | 0.83493 | 0.98399 |
| sine | the same with a 25 ps step | 573 | 0.84554 | | 0.98407 |
| sine | the same, halved: 5e-4, 5e-16, 25 ps | 926 | 0.84597 | 0.83522 | 0.98450 |
| sine | gear, 1e-3, chgtol 1e-15, 50 ps | 812 | 0.84648 | 0.83619 | 0.98479 |
| sine | gear, halved: 5e-4, 5e-16, 25 ps | 1214 | 0.84524 | 0.83441 | 0.98401 |

The sine costs a tenth less than the PWL at the same settings and chgtol 1e-15 a quarter less again: 587 against
861 CPU seconds. The PWL's hold gains read 0.14 % above the sine's at the same settings: a step cut to a tenth at
every corner restarts the integration at first order, so the PWL reading was the less settled one.

The hold gain at the chosen setting lies within 0.06 % of both halved runs, trap and gear, and within 0.01 % of the
run with half the step. Gear at reltol 1e-3 reads it 0.12 % higher and its own halved run 0.15 % lower again, so
gear at that tolerance is the outlier; by the letter of the gear-against-trap check at the chosen setting, though,
the block run's hold gain moves by 0.12 %, more than the 0.1 % a figure may move, and the review lists it as open.
The hold gain enters the model's tap gain one to one, so 0.12 % is 0.01 dB of the model_gain row's figure.
