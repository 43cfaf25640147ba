# Whole-macro start-up bench could not start at full supply

The start-up bench took its forced reference start and its summing-node release from an operating point at full supply. Once the drawn delay cell came in, that operating point failed at ss_cold: with the clock held low no window opens, so the sampling plates and the hold nodes of all four delay cells see only off switches, and gmin and source stepping both gave up on a floating top plate (xdel3.xp3_top). tt and ff_hot still converged.
Fix: every run of the bench starts from 0 V, where the operating point is trivial. The forced starts ramp both supplies in 50 ns with the core kicked on, and the summing nodes are forced to 0.9 V from 60 ns, once the supplies are up, until 0.5 us. The ramp itself stays at 1 us.
