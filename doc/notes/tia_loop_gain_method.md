# TIA loops cannot be broken at a pin

Every loop of fultap_tia closes inside the cell, so a series probe (Middlebrook or Tian) has no place to go without an ideal source in the IP. The stability bench instead uses Blackman's relation at a current-driven port, T = Z(reference gain nulled) / Z(closed) - 1, with the port short killing each loop.
The CM loops are nulled by a 1 F capacitor on the controlled gates (VCTL, SCTL) and the differential loop by an AC-only VCCS cancelling the input pair's gm, read from the operating point; that read needs the schematic device names.
