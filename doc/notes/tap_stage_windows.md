# Tap stage windows: a free constant moved the delay by up to 0.24 ns

The tap bench measures each delay code and weight over the last 20 clock periods (62.5 ns) of its stage, a third of
the 5 MHz tone's period, and the code-0 stage holds one whole tone period before that for the spectrum. The first
tap bench run (`signoff sim signoff/fultap.toml tap --corner ff_hot`, extracted delay cell and DAC, schematic TIA)
fitted each window with a tone and a free constant, as the delay bench had. Refitting its waveform showed that the
figure depended on where the window lay.

| Check on the same waveform (ff_hot) | Free constant | Constant fixed from stage 0 |
|---|---|---|
| code-0 delay, 62.5 ns windows from 65 to 190 ns, one ring turn apart | 6.356 to 6.507 ns | |
| delay, first against last three ring turns of each +31 window, worst | 0.24 ns (code 4) | 0.028 ns (code 2) |
| gain, the same, worst | 0.47 % | 0.18 % |
| delay error (worst code) | 0.252 ns | 0.185 ns |

Over a third of a period the constant and the tone are nearly collinear, so the image and harmonic residue that
the ring-turn average leaves went into the phase. Fix: the five +31 stages share one output offset (the DAC code
does not change), which stage 0's 200 ns window fixes well; the shorter windows then fit the tone alone. The two
weight stages change the DAC's share of the offset and keep a free constant. The model's waveforms get the same
fit, so the agreement figures compare like with like.

The bench now prints two checks of every stage. The window-shift check (first against last three ring turns)
moved the +31 gains by at most 0.18 % and their delays by at most 0.03 ns at ff_hot, and the +13 stage by 0.35 %
and 0.08 ns. The drift check (a straight line added to the fit) moved them by up to 1.9 % and 0.30 ns, stage 0
included, although stage 0 had settled for 137 ns and its shift check moved it by 0.003 %: over a third of a
period a slope, a constant and the tone segment cannot be told apart, so that check cannot pass on windows this
short. The tap figures are therefore settled to the window-shift check and not to the drift check. Stages of one
whole tone period each would pass both, at about 550 ns more of the one-tap deck a corner (about 30 core-minutes
at the measured cost); that is left for a later revision and stands in the review table.

The same run gave the model's phase against the transistor tap: 0.00 deg at code 0 and -0.07, -0.14, -0.22 and
-0.32 deg at codes 1 to 4 (model behind), -0.48 deg at -16 and -0.28 deg at +13, both at code 4. The transistor
delay steps are short of 3.125 ns by 0.05, 0.04, 0.04 and 0.06 ns, about 1.4 % of a period per code, which is the
size of the off track switch's coupling of TX onto the floating top plate of a held sample (the block run's
hold-node feedthrough is 1.3 to 1.4 % at ff_hot). A held sample that follows TX by that share reads as sampled
later, so the longer the hold the earlier the tap. The model's delay cell holds its samples fixed, so it lags by a
share of a period per code. At tt, in the clean-clone run of c33bccf, the delay stages agreed within 0.16 deg
(0.06, 0.01, -0.03, -0.07 and -0.15 deg at codes 0 to 4, delay steps short by 0.04 to 0.12 ns), and the worst
stage was again the -16 stage, -0.50 deg, against -0.15 deg at +31 and -0.14 deg at +13 on the same code 4. That
stage's extra -0.3 deg is not explained yet: its offset is fitted, not fixed, so part of it may be the short fit,
and the model's DAC is a table of DC transconductance (a hand run of the DAC block deck with an AC analysis
added found the DAC alone leading by only 0.007 deg at 5 MHz at full
scale, ff_hot). At ss_cold the model led instead: +0.45 deg at code 0 falling to +0.24 deg at code 4 (the same trend of about
-0.05 deg a code), and +1.20 deg at -16 and +0.79 deg at +13. The same run's window checks at ss_cold moved the
stage gains by up to 0.48 % and the delays by up to 0.10 ns when the window moved one ring turn, and 3.1 % and
0.32 ns with a drift term. The model_phase row (0.3 deg) is missed at every corner and stands in signoff/pending.
