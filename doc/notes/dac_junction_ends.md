# DAC junction values against the drawn diffusion

The DAC schematic gave every single-finger MOS ad = 0.29 w and pd = 2 (w + 0.29 um), but the kit's PCell draws 0.34 um of diffusion from the gate to the active edge, which is what Magic extracts. Because the sg13_lv subcircuits take given junction values as drawn, the schematic understated every junction by about 15 %.
Fix: cells/fultap_dac.sp now gives ad = as = 0.34 w and pd = ps = 2 (w + 0.34 um) for every single-finger device. XMREF (two fingers) has its drain on the 0.38 um shared diffusion (ad = 1.52p, pd = 8.76u) and its source on the two 0.34 um ends (as = 2.72p, ps = 17.36u).
