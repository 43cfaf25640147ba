# Comparison operators in ngspice control scripts

The first DAC code sweep showed positive codes above 15 and negative codes below -15 with the wrong sign: in the control language `<` and `>` redirect input and output, so `code < 0` never set the sign bit.
Fix: control scripts compare with lt, gt, ne and eq; the sweep now gives the sign of every code and the bench prints a sign check.
