# Co-simulation time reversals

Whole-macro runs printed "Error: time reversal in Icarus Shim VPI" (40 to 282 times a run), and a log with such a
line voids the run. The Icarus side had already advanced to a tentative analog time point that ngspice then
rejected, 2 to 22 ps back. The ring's inputs are levels that Icarus already held when the step was redone, so no
flip-flop was clocked twice, but the run could not be used.
Fix: the phase generator and its wrapper run at a time precision of 10 ps instead of 1 ps, which the shim takes
as its tick; the 80 ns hand run of the one-tap bench that had 40 reversals at tt had none.
