# DAC logic columns below Metal1 minimum area

In the switch and logic row every signal column takes a Via1 on a 0.21 um wide Metal1 patch. On the 0.3 um NMOS of the code inverters that patch was 0.21 x 0.30 um, 0.063 um², under the 0.09 um² of M1.d.
Fix: the patch is drawn 0.45 um tall for every row device, which clears M1.d. The extra 0.15 um lies beyond the diffusion on the rail side, where a signal column has no neighbour.
