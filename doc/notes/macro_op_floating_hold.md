# Whole-macro operating point fails with the hold nodes floating

With the phase generator in reset no release switch conducts, so each hold node sees only off switches and the DAC gates, whose tunnelling current (about 80 pA per DAC side) has no DC return. Gmin and source stepping both failed, and ngspice fell back to a transient operating point without saying so in a way a bench could test.
Fix: whole-macro decks set rshunt=1e9, which converges by gmin stepping and loses only microvolts on a hold node refreshed every 3.1 ns, and turn the transient fallback off (optran 1 1 1 0 0 0) so a failed operating point stops the run with an error.
