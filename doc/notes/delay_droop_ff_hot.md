# Gain droop over the hold: where it is, and two causes ruled out

The tap's full-scale gain falls as the delay code, and so the hold, grows: by 0.105 dB from code 0 to code 4 at
ff_hot in the tap bench's development run (`signoff sim signoff/fultap.toml tap --corner ff_hot`, extracted delay
cell and DAC, one-tap deck, the fit with the +31 stages' offset fixed). Earlier documents called this leakage of
held charge. That was not run, and it does not add up.

| Candidate | Estimate | Share of the 1.2 % droop |
|---|---|---|
| off track switch, about 1.4 nA at ff_hot, on 0.88 pF for 15.6 ns | 25 uV of 50 mV | 0.05 % |
| the decks' 1 Gohm shunt to ground (rshunt) on a held plate | 15.6 ns over 0.88 ms | 0.002 % |

The droop is in the delay cell itself. The delay cell's block run of the same corner (the cell with its drivers,
the phase generator and its three loading cells, no DAC and no TIA) gives the charge-sharing gain of each code
from TX steps:

| Code | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| ff_hot, tap bench's block run | 0.8466 | 0.8489 | 0.8468 | 0.8410 | 0.8359 |
| ss_cold, trimrange bench's block run | 0.8549 | 0.8535 | 0.8537 | 0.8504 | 0.8453 |
| one-tap tone gain, ff_hot, dB | +0.148 | +0.117 | +0.089 | +0.063 | +0.043 |

The model takes each code's own gain from the block run, so it carries the droop: its magnitude error stayed within
0.09 dB at every stage of the same run. The block runs' fall is about 1.1 to 1.3 % at both corners, while the tone
droop is 0.4 % at ss_cold and 1.2 % at ff_hot (last sign-off run and this one), so the step readings and the tone do
not see the same thing. The cause is not found yet. The next runs to make are a hold of one sample with TX frozen
(isolating leakage from coupling) and the same with the held plate's junctions removed.
