# Whole-macro transient runs at 5 ps steps

The first sfdr run on the whole macro (a top assembled from the leaf cells by the port list, before the project's top existed) took 0.115 s per step at a median step of 5 ps, because ngspice lowers trtol to 1 as soon as XSPICE devices are present: 1.06 us would have cost about 3 hours at tt.
Fix: the sfdr deck restores the analog default with xtrtol=7, which halved the step count (65 steps per ns) and the time per step; an 8 ns run projects the 1.06 us run at about 75 minutes at tt, some four times the plan's 7 us per MOSFET-step.
