# Bench settling and run limits

A trim change inside one run upset OUT by up to 50 mV for about 30 ns, because segments switch under held
samples. The first trimrange run, which allowed 20 ns, read code 7 as 8 and code 15 about 6 % low. Fix: a trim
change now waits 40 ns (schedule.AFTER_TRIM), and the range and carry codes run in two benches of three stages.

The summing-node transimpedance run (benches/tia_ac.sp) took 518 s with four extracted DACs, most of it in gmin
stepping of the operating point, and 12 s with KLU. Fix: both configurations set klu in their [spice] options.

In the clean-clone run the model bench's tap characterisation passed signoff's default 30 minutes for a command on
the loaded machine, and all three corners were stopped. A hand run later took 24 to 26 minutes at ss_cold and
ff_hot. Fix: the model bench has 60 minutes, and the trimrange and trimcarry benches have 45.
