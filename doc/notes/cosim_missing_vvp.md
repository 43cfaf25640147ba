# Missing compiled RTL is only a warning

A hand run with $ROOT left unsubstituted in the d_cosim model loaded no design at all; ngspice printed only "mismatched XSPICE/co-simulator input counts: 14/0" and the outputs stayed at 0 V.
Fix: hand runs substitute $ROOT in every included cell that names it, and a run whose log holds "mismatched" is treated as failed (signoff already voids it).
