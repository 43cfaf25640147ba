# Co-simulation time reversals

Whole-macro runs printed "Error: time reversal in Icarus Shim VPI" (40 to 282 times a run), and a log with such a
line voids the run. The Icarus side had already advanced to a tentative analog time point that ngspice then
rejected, 2 to 22 ps back. The ring's inputs are levels that Icarus already held when the step was redone, so no
flip-flop was clocked twice, but the run could not be used.
Fix: the phase generator and its wrapper run at a time precision of 10 ps instead of 1 ps, which the shim takes
as its tick. After this change (and the driver change of the same revision) 80 ns hand runs of the one-tap bench
printed none at tt, ss_cold and ff_hot; before it, the same bench printed 40 at tt. Reversals longer than 10 ps
would still show and void a run.
