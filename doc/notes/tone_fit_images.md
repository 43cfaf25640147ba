# Tone fit misread by clock images

The benches fit A cos + B sin + C to OUT over 20 clock periods, a third of the 5 MHz period. Over so short a
window the three functions are nearly dependent, and the fit turns a small part of the 315 MHz and 325 MHz
images into a large error: a pure tone with a -10 dBc image at 315 MHz read 8 % low over 10 periods and 4 % low
over 20. On the trim sample of sim_charge_tolerance.md the two halves of the measurement window read 0.9864 and
0.9953.

Fix: every waveform is first averaged over one ring turn (five clock periods) before the fit, which nulls the clock
images and the path spurs at multiples of 64 MHz. The average scales and delays the 5 MHz tone equally in TX and
OUT, so gains and delay differences keep their values. tests/test_tone.py holds the synthetic case.
