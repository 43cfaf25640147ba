# Delay cell operating point fails at ss_cold

With every window closed, the sampling plates, the open trim segments and the reset array nodes of fultap_delay see only off switches. At ss_cold (−20 °C) their leakage is too small to define those nodes, so gmin and source stepping both failed and ngspice fell back to a transient operating point; tt and ff_hot converged.
Fix: the delay bench sets rshunt=1e10, which converges by dynamic gmin stepping and droops a 1 pF plate by less than 0.01 % over a 15.6 ns frame, and turns the transient fallback off (optran 1 1 1 0 0 0), so an unconverged operating point stops the run.
