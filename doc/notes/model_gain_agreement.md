# Model against the transistor tap

The model_gain bench runs the real-number model with parameters from the block runs of its own corner and one
transistor one-tap run of nine stages (two ngspice runs: delay codes 0 to 4 at full scale, then weights +13 and
-21 and trims 0 and 15 at delay code 2), and compares the 5 MHz gains fitted over the same windows with the same
fit. The limit is 0.2 dB at every stage and corner. Three attempts were recorded on the extracted tap, with the
transistor runs of one `signoff sim` of the bench at tt, ss_cold and ff_hot (build/exp/mg2); attempts 2 and 3
refitted the block runs of that same run offline.

Attempt 1 modelled the TIA with one pole fitted to the AC transimpedance from 0.25 to 20 MHz, and read the delay
cell's levels at the end of each TX level. The model's full-scale gain at tt came out 1.0745 against 1.0196 on
transistors, 0.46 dB high. An AC run of the DAC inside the TIA bench showed that the DAC's transconductance is the
same there as alone (601 µS), but that the transimpedance the DAC current sees is 2001 Ω at 0.25 MHz, where the
one-pole fit had put 2106 Ω. The TIA's closed loop is second order with a damping near 0.71: over the band its
magnitude stays within 1 % while its phase falls like a delay of about 4.5 ns, which one pole cannot follow.
Fix: the TIA model is second order (transimpedance, natural frequency and damping from the same AC run), discretised
bilinearly at the model's 10 ps step. The fit is within 0.6 / 1.1 / 0.3 % of the AC run over the band.

Attempt 2 gave 0.097 / 0.089 / 0.225 dB at worst over the delay stages (tt / ss_cold / ff_hot). At ff_hot the
block run's gain fell 4.5 % from delay code 0 to 4 where the transistor tap falls 1.5 %. A TX step couples onto
the floating top plates of the samples still held, so every release after a step read low by about 1 % of a
code's gain; with code k, k of the five releases of a level came after the next step.
Fix: a level's gain is taken only from releases before the next TX step, each as (y - beta p) / (1 - beta) with
p the hold value just before that release, and beta from the same relation over the first stage's releases.

Attempt 3 brought the droop in line (code 0 to 4 within 0.05 dB of the transistor tap at every corner), but left a
common offset of +0.3 / -1.1 / +1.9 % at tt / ss_cold / ff_hot, 0.255 dB at worst at ff_hot. A run of the delay
block itself with a 5 MHz tone at ff_hot gave a hold-node response of 0.8458, where the transistor tap shows
0.8459 and the step levels' gain predicts 0.8614, so the difference lies between the delay cell's response to
levels and to the tone, and not in the partition into blocks.
Fix: the delay block's transient opens with the 5 MHz tone at code 0 and trim 8, over three ring turns, and the
charge-sharing gain of every stage is scaled by the ratio of the gain that gives the tone's response to the gain
of the levels at the same setting (printed as tone_over_step_gain).

With the three fixes the refit of the same runs gave 0.090 / 0.103 / 0.118 dB at worst, and the clean-clone
sign-off run of ba048f8, which runs the whole bench anew, gave 0.090 / 0.102 / 0.120 dB at tt / ss_cold / ff_hot,
with the tone and the levels giving gains apart by 0.994 / 1.007 / 0.985.

Not checked yet: the model runs at a fixed 10 ps step, and no run with the step halved has been recorded, so the
model's own figures are not yet shown settled to the 0.3 % that the transistor gains are (doc/notes,
sim_charge_tolerance, for those).
