# Output offset set by the fixed summing-node sinks

Twenty ss_cold mismatch samples of the first cut gave a differential output offset of 0.7 mV mean and 13.4 mV
standard deviation in the trim bench. The offset bench (benches/offset.sp, `make offset`) takes the operating
point of the bias, the TIA and four DACs with tap 0 at +31 and switches each block's mismatch on alone
(mm_ok = 0 on every other device). On the same 20 seeds the standard deviations were 12.8 mV with every device,
8.0 mV from the summing-node sinks and their mirrors, 4.2 mV from the TIA's first stage, 1.5 mV from the DACs,
0.25 mV from the rest of the TIA and none from the bias, whose mismatch moves only common-mode levels.

Fix: the fixed sinks (XMS5, XMS6, 370 uA each) and their reference XMNREF run at L 1 um instead of 0.5 um with
the same W/L, so their area is four times larger. Their gates are DC only, and the extra drain capacitance on each
summing node is about 20 fF beside the 1.1 pF of Cf. The controlled sinks stay at 0.5 um, because their gate
capacitance sets the summing-node CM loop's second pole, and so do the first-stage loads, which mirror into the
second stage.

After the change the same bench gave 11.6 mV with every device, 5.2 mV from the sinks, 4.0 mV from the first
stage and 1.6 mV from the DACs (ss_cold, 20 seeds; one operating point of the first-stage case needed source
stepping and counts as failed). The parts do not add up to the whole: switching mismatch off on some devices
changes the draws of the others, so each case is its own set of samples, and their root sum of squares, 6.8 mV,
falls short of the 11.6 mV of the full set. The rest is not found yet.
