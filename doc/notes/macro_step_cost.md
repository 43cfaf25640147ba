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

Even so, a sign-off run at three corners with 20 trim samples came to some 900 core-minutes. The one-tap benches
(delay, sfdr, trim, trim range, and the characterisation runs of the cancel and model benches) now run on
benches/onetap.sp: tap 0 with its own release drivers, the shared windows, the three other delay cells as TX load,
and for each idle DAC one unit at m = 31, which returns the same tail current to the summing nodes. That is 980
MOSFETs instead of 1970; a 107.5 ns tapgain run at tt took 312 s against 577 s for the whole macro. The loading
cells never release, so their kickback on TX differs a little from the macro's: the same run gave 1.002 V/V and
7.41 ns there against 0.995 V/V and 7.42 ns with the idle taps' release drivers in place. Only the cancel and
power benches run the whole macro.
