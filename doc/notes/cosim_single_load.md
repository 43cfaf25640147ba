# Icarus loads once per ngspice process

A deck that ran op and then tran, or two tran runs with an alter between them, gave the second analysis a phase generator without ports ("mismatched XSPICE/co-simulator input counts: 14/0"): the Icarus runtime behind d_cosim is loaded once per process and cannot be started again.
Fix: every deck that holds the phase generator runs one analysis only; the TX CM 0.20 V case of the sfdr bench is its own deck (benches/sfdr_cm200.sp) instead of an alter in the same run.
