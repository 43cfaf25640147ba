# Whole-macro transient cost

The first whole-macro runs cost far more than the plan's 7 us per MOSFET per accepted step. ngspice lowers trtol
to 1 once XSPICE devices are present, which doubled the step count (0.115 s per step at a median step of 5 ps).
With xtrtol=7 restored, a 30 ns run of the 2398-MOSFET macro took 446 s at tt (sparse solver, reltol 1e-4), and
the PSP103 device loads took about 80 % of it. A 1.3 us delay run would have cost over an hour per corner.

Fix: the whole-macro decks run with KLU and reltol 1e-3 (191 s for the same 30 ns run); the track, bottom-plate
and reset-array windows, which are the same for the four taps, now come from one shared driver in fultap_drv
instead of one per tap (1970 MOSFETs, 152 s); and the benches measure the tone over 20-period windows (62.5 ns)
by a least-squares fit instead of whole tone periods, so the delay run is 497.5 ns instead of 1.3 us. The runs
were hand runs of benches/tapgain.sp with tstop 30 ns at tt on this machine.
