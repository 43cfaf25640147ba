# Tone fit misread by clock images, harmonics and start-up

The benches fit A cos + B sin + C to OUT over 20 clock periods, a third of the 5 MHz period. Over so short a
window the three functions are nearly dependent, and the fit turns small unrelated content into a large amplitude
error: a pure tone with a -10 dBc image at 315 MHz read 8 % low over 10 periods and 4 % low over 20. A 400 ns
run of the ss_cold trim sample of sim_charge_tolerance.md showed the rest. Averaged over one ring turn, OUT
from 200 to 400 ns was a clean tone with -20.9 mV of offset and a third harmonic of 77 uV (-62 dBc); the residual
of that fit stayed within 10 uV. Yet 20-period fits read 0.9870 to 0.9939 depending on where the window fell,
because the third harmonic leaks into the tone's terms. The first window also started too early. With the
harmonic in the fit, the gain read 1.0018 from 45 ns, 0.9922 from 55 ns and 0.9911 to 0.9915 from 65 ns on, while
the whole tone period from 200 to 400 ns gave 0.9910.

Fix: every waveform is first averaged over one ring turn (five clock periods), which nulls the clock images and
the path spurs at multiples of 64 MHz and scales and delays the 5 MHz tone equally in TX and OUT, so gains and
delay differences keep their values. The fit carries the third harmonic as two more terms. The first window
opens at 65 ns instead of 45 ns. Over the 400 ns run, 20-period windows from 120 ns on then read within 0.07 %
of each other. tests/test_tone.py holds the synthetic cases.
