# Delay cell parameters for the model

The real-number model takes the delay cell's charge-sharing gain a, its hold pole β, the sampling instant, the
release timing and the trim law from a short transient of the delay cell alone with its drivers and the phase
generator (benches/delay_block.sp, fitted by fultap/blocks.py). Three attempts were needed before the parameters
were stable.

The first deck drove TX with two tones (5 and 43 MHz) and fitted y[n] = a(1 - β) x(t - lag) + β y[n-1] by least
squares over ten releases per stage. At tt the fits scattered: a ranged from 0.79 to 0.90 and β from 0.18 to 0.29
between stages that should agree, with residuals of 0.1 to 2 %. The pole and the lag both delay a slow tone, so the
regression traded one against the other, and per-path differences of up to 0.7 % in the extracted layout were
enough to move them.
Fix: TX steps between two levels once per ring turn, in the middle of a CK-low half. The settled levels give a, the
ratio of successive hold steps after a TX step gives β, the release of the first new sample gives the release start
and time constant, and the bottom-plate gate gives the sampling instant. Every number comes from a direct reading
and not from a joint fit.

The second deck read TX at the cell's pins. A track window that opens connects a sampling capacitor that still
holds the previous level, so the pins sit well away from the source level for most of the half period (about
20 mV of 90 mV at tt).
Fix: the level is read from the source, as the tap benches also reference their gain to it.

The first square-wave fit read the hold node at 0.8 T, after the next TX step at 0.75 T. The step couples onto the
hold node through the off release switches (1.2 % of the step at tt), so the last release of each level read low.
Fix: the hold node is read at 0.7 T, after the falling-edge disturbance has settled and before the step, and the
coupling is measured across each step and given to the model as the delay cell's feedthrough. A unit test on a hold
waveform built from the model's equations (tests/test_blocks.py) caught a level read at the instant of the step,
which had taken each level's TX with the wrong sign.
