# The model's step halved, and its clock period

The real-number model steps its TIA and the delay cells' release at 10 ps under Icarus. The step had not been
halved in a recorded run (design review, D-4), and each block kept its own copy of it.

Two faults were found on the way. The three copies of the step (bench, delay model, TIA model) could not be
changed together, and every model file ran at a 1 ps time precision, so Icarus rounded the clock's half period of
1.5625 ns to 1.563 ns: the model's clock ran at 3.126 ns, 1 ps a period slow.

Fix: the step is one parameter, STEP_NS of fultap_model_bench, passed down to the canceller, delay and TIA models,
and fultap/model_run.py sets it when it builds the model; the model files run at a 100 fs precision, where the
clock's half period and the 5 ps step's half tick are exact.

`make model-step` (the model_step bench, build/records/model_step) runs one corner's block runs, then the model's
tap responses at each delay code and channel A's pick and cancellation across 10 MHz, at 10 ps and at 5 ps. Its
run on this revision, on the extracted tap:

| Corner | Tap gain, code 0 | Code 4 | Phase, code 0 | Code 4 | Channel A to 10 MHz | Largest move on halving: gain, phase, cancellation |
|---|---|---|---|---|---|---|
| tt | 1.01723 | 1.01776 | -12.883 deg | -35.368 deg | 35.83 dB | +0.005 %, +0.018 deg, +0.00 dB |
| ss_cold | 1.00406 | 1.00121 | -14.776 deg | -37.274 deg | 38.65 dB | -0.004 %, +0.019 deg, -0.11 dB |
| ff_hot | 1.01937 | 1.00647 | -11.584 deg | -34.061 deg | 30.64 dB | -0.005 %, +0.010 deg, +0.01 dB |

Halving the step moves no tap gain by more than 0.005 % and no phase by more than 0.02 deg, against the 0.3 deg
of the model_phase row and the 0.1 % that a figure may move. The model's figures are settled in its step.
