# DAC unit transconductance 13 % low

The first unit, sized with R = 2 (gm/Gm - 1) / gm for 18.3 uS, gave 15.9 uS: the pair's bodies sit on VDDA, so gmb adds to the degeneration loop (Gm = gm / (1 + (gm + gmb) R / 2)), and gm was 76 uS, not the 90 uS read from a source sweep that included gmb.
Fix: rppd shortened from 171 um to 142 um (72 kohm); unit Gm is 18.4 uS at tt, gm R/2 is 2.7, and HD3 stays near -70 dBc.

The whole macro then gave 0.943 V/V at trim 8 and tt (trimrange bench): the TIA's finite loop gain and the
hold-node charge sharing take about 6 % more. The resistor was shortened again, to 132 um (67 kohm, gm R/2 2.5),
so the trim sits near its middle code at typical and keeps its range for the slow corner.
