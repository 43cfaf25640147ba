# Phase ring loading the NOR of the wrong stages

A ring whose stage 0 loads the NOR of stages 1 to 4, the first reading of the plan, does not work: from the one-hot state on stage 0 that NOR is 1, so the next state is two-hot and the ring never settles.
Fix: stage 0 loads the NOR of stages 0 to 3, the classic self-correcting form; all-low reaches one-hot in one cycle, any other state within four, and a forced two-hot state in the Icarus run cleared in one cycle.
