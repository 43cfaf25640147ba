# Trim carry of the drawn delay cell

Each path side of fultap_delay switches four trim segments (Cu, 2 Cu, 4 Cu and 8 Cu) onto its bottom plate, and the reset array holds the complement, so the full-scale gain steps evenly only if the switched weights are binary. An open segment still samples through the capacitance of its floating bottom node. In the first drawn cell that node carried 7 to 10 fF for every segment (to BOT, VSSA, the top plate and the other segment nodes) instead of a share in proportion to the segment. The small segments therefore lost a larger part of their weight, and the three lower bits together fell short of the 8 Cu segment. The tapcell bench at ss_cold put the step from trim 7 to 8 at 1.22 mean steps, and in the first cut's sign-off the trim samples that moved from 8 to 7 had stepped 2.2 to 2.8 % against a mean of 1.9 %.

Fix: XC1 to XC3 and XA0 to XA2 are drawn longer by what their floating nodes take away, and XC4 and XA3 keep their length. The lengths were fitted to the gain steps of the extracted cell, computed from a small-signal run of the extracted netlist at ss_cold (top plate of one path against its reset array), and checked at tt and ff_hot. The reset array keeps the sizes of the path segments, so the total capacitance stays constant. DRC and LVS of fultap_tap pass, and the cell grows by 1.1 um in height.

The segment lengths are listed below (width 3.28 um throughout).

| Segments | Before | After |
|---|---|---|
| XC1, XA0 | 3.28 um | 3.585 um |
| XC2, XA1 | 6.613 um | 6.765 um |
| XC3, XA2 | 13.279 um | 13.37 um |
| XC4, XA3 | 26.611 um | 26.61 um |

The tapcell bench was run at ss_cold with one code a run, each measured in the first window. The results are given in the following table, with the carry steps against the mean step (G15 - G0)/15.

| Figure | Before | After |
|---|---|---|
| Gm at trim 0, 7, 8, 9, 15 (uS) | 434.61, 489.45, 499.47, 506.74, 557.76 | 433.40, 489.56, 498.30, 506.38, 557.88 |
| DNL of the step from 7 to 8 | +0.22 | +0.05 |
| DNL of the step from 8 to 9 | -0.11 | -0.03 |
| Worst DNL of all 15 steps, small-signal estimate | 0.19 | 0.12 |
| cell_trim_range at ss_cold / ff_hot (tapcell bench) | 11.25 / 10.96 % | 11.53 / 11.25 % |

Note that the three windows of the tapcell bench do not read the same gain. A run at trim 8 in all three windows read 498.30, 496.70 and 499.36 uS, so the second window reads 0.32 % low and the third 0.21 % high, which is worth 0.2 and 0.13 of a step at the carry. Carry figures must therefore take every code from the same window. With the codes in the order of the trimcarry bench (8, 7 and 9 in the three windows, the mean step from 15 and 0 in the second and third), the tapcell bench read +0.48 and +0.02 before the fix and +0.30 and +0.12 after it. After the fix the trimcarry bench at ss_cold read +0.06 below and +0.00 above the carry, against the law that `make trim-law` then measured again.
