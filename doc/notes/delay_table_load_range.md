# Inverter delay table lost its slow rows

With a 4 ns input period, the 0.5 um inverter at 500 fF did not finish its 20 to 80 % output edge within a half period, the measure failed and ngspice stopped the whole corner.
Fix: the delay deck runs a 20 ns period, so every size and load in the table settles, and the generator stops with the failing measure named instead of writing a short table.
