# Output offset set by the summing-node sinks

Twenty ss_cold mismatch samples of the first cut gave a differential output offset of 0.7 mV mean and 13.4 mV
standard deviation in the trim bench. The offset bench (benches/offset.sp, `make offset`) takes the operating
point of the bias, the TIA and four DACs with tap 0 at +31, and charges the offset to the block whose mismatch
causes it.

## First split, and the fault in it

The first version of the split switched each block's mismatch on alone by writing mm_ok = 0 on every other
device. On 20 seeds it gave 12.8 mV with every device, 8.0 mV from the summing-node sinks and their mirrors,
4.2 mV from the TIA's first stage and 1.5 mV from the DACs. The fixed sinks (XMS5, XMS6) and their reference
XMNREF then went from L 0.5 um to 1 um at the same W/L, and the same bench gave 11.6 mV in all but only 6.8 mV as
the root sum of squares of its parts.

Cause of the gap: with mm_ok = 0 a device draws no random number, so every case drew other values for the devices
it kept (XMS5's threshold shift read 2.6 uV in the whole case and 441 uV in the sinks case of the same seed). Each
case was a different set of parts, and in one sample the parts summed to +0.5 mV against -19.2 mV for the whole.

Fix: every case now runs the same netlist with the same seed, so every device draws the same values, and alter
sets the devices outside the kept group to their nominal values (delvto 0, factuo 1, the drawn W and L; the rppd
deviation factors 1) before the operating point. A case with every device set back reads 0.000 mV, and its node
voltages equal those of a netlist with mm_ok = 0 everywhere to seven digits. The cases now add up: on the same
20 samples the sum of the parts had 12.4 mV standard deviation against 12.3 mV for the whole.

## What the corrected split found

| Group | Standard deviation, L 0.5 um controlled sinks | After the fix below |
|---|---|---|
| all devices | 12.3 mV | 8.9 mV |
| controlled sinks XMS7, XMS8 | 9.2 mV | 5.5 mV |
| fixed sinks XMS5, XMS6 and their reference | 3.3 mV | 3.3 mV |
| sink CM loop (error pair, diodes, tail, sense resistors) | 0 | 0 |
| TIA first stage | 4.4 mV | 4.4 mV |
| DACs | 1.5 mV | 1.5 mV |
| rest of the TIA, bias | under 0.3 mV | under 0.3 mV |

The controlled sinks, 250 uA each at L 0.5 um, carried most of it; the earlier split had hidden them.

Fix: XMS7 and XMS8 run at W 100 um, L 1 um (four times the area, the same W/L). Their gates load the SCTL node of
the summing-node CM loop, whose phase margin fell from 93.1 to 104.6 deg to 68.6 to 77.0 deg at the three sign-off
corners (`signoff sim ... stability`), and to 62.6 deg at worst over the five crossings of the crossed-corner
table; the other two loops moved by under 2 deg.

The runs were `signoff sim signoff/fultap.toml offset --corner ss_cold --samples 20` (the `make offset` command)
on the schematic TIA and bias and the extracted DACs, into build/records/offset before the fix and
build/records/offset_ms78 after it. The delay cell is not in this bench; its hold-node offset adds to the trim
bench's figure.
