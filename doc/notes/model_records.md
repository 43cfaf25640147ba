# Long records on the model

`make model-records` runs the model_records bench at tt, ss_cold and ff_hot (build/records/model): the block runs
of the model with the delay cell at all sixteen trim codes (delay code 0) and at delay codes 1 to 4 (trim 8), the
model's tap responses, and the code picking and cancellation of both bench channels. Its figures come from the
block runs and the model, on the extracted tap; nothing in it gates CI. The run below was made on the revision
that added the model, with nothing failing.

The trim law is the delay cell's charge-sharing gain at each trim code over its gain at trim 8, as the block run
measured it. The model takes a straight line through the measured trims; the sign-off benches measure trims 0, 8
and 15 only, and this record measures all sixteen.

| Trim | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 0.8583 | 0.8595 | 0.8602 |
| 4 | 0.9256 | 0.9196 | 0.9296 |
| 7 | 0.9785 | 0.9782 | 0.9825 |
| 8 | 1.0000 | 1.0000 | 1.0000 |
| 9 | 1.0165 | 1.0104 | 1.0203 |
| 12 | 1.0737 | 1.0586 | 1.0752 |
| 15 | 1.1369 | 1.1256 | 1.1349 |
| largest departure from the straight line through all sixteen | 0.70 % | 1.14 % | 0.70 % |

The steps at the major carry are uneven: 7 to 8 is 2.15 / 2.23 / 1.75 % and 8 to 9 is 1.65 / 1.04 / 2.03 % at
tt / ss_cold / ff_hot, against a mean step of 1.85 / 1.77 / 1.83 %. The trimcarry bench judges this step on the
whole tap at ss_cold with its own row.

The DAC transfer is the model's 5 MHz tap gain at each of the 63 codes, from the DAC's transconductance table. Its
largest step error is 0.003 / 0.005 / 0.003 LSB and its largest departure from the straight line through the end
codes 0.002 / 0.003 / 0.001 LSB. These are small-signal figures of the DAC alone; the transconductance at full
swing is what the sfdr bench judges. The full-scale tap gain is 1.0169 / 1.0058 / 1.0203 and the latency at
delay code 0 7.16 / 8.17 / 6.43 ns.

Cancellation against frequency, 0.25 to 20 MHz on a 0.25 MHz grid, is written to cancellation_model.txt in each
corner's run folder; the least figures are in the table below.

| Channel and fit | tt | ss_cold | ff_hot |
|---|---|---|---|
| A, codes fitted to 10 MHz, 0.25 to 10 MHz | 35.84 dB | 36.35 dB | 30.48 dB |
| B, codes fitted to 10 MHz, 0.25 to 10 MHz | 41.96 dB | 54.56 dB | 49.06 dB |
| A, codes fitted to 20 MHz, 0.25 to 20 MHz | 35.84 dB | 36.35 dB | 30.48 dB |
| B, codes fitted to 20 MHz, 0.25 to 20 MHz | 41.72 dB | 52.14 dB | 48.26 dB |
