# DAC resistor field fails implant and block spacing

The first DAC layout placed the four 33 um rppd pieces of each unit as separate PCells at a 1.1 um pitch. Each PCell carries its own pSD, EXTBlock and SalBlock, and the gaps between neighbouring pieces (0.2 um inside a unit, 0.4 um between units) broke pSD.b, EXTB.b, EXTB.c and Sal.b several hundred times. The pSD of the PMOS PCells gave the same pSD.b notch between the input and tail rows and between unit columns.
Fix: layout/fultap_dac.py draws one pSD, EXTBlock and SalBlock sheet over the whole resistor field and one pSD sheet over both transistor rows, so no block-layer gap is left in the array.
