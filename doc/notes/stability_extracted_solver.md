# Stability bench slowed by the extracted DACs

With the drawn DAC in place the stability bench loads the summing nodes with four extracted DACs, some 10000 capacitors in all. Its six AC runs with the default sparse solver had not finished after 17 minutes of CPU at tt; the same deck with KLU took 40 s and gave the same loop figures (the unfinished run had already printed the differential loop at -117.15 deg and 69.0 MHz, a margin of 62.85 deg against 62.84 deg with KLU).
Fix: the bench sets `.option klu`. KLU solves the extracted DACs' capacitors about 30 times faster than the default sparse solver.
