# TIA output CM sat 30 mV above VOCM

The second stage was sized as three first-stage loads (W 48u, ng 6), but it runs at Vds 0.25 V against about 0.39 V on the loads and has narrower fingers, so it carried about 273 uA against the 300 uA the PMOS loads delivered. The CMFB controls only its share of the load current, and its loop gain is about 2.4, so it absorbed the difference by letting the output CM settle at 0.28 V (tt) and 0.31 V (ff_hot).
Fix: XM5/XM6 at W 52u, ng 4, which puts the output CM within 2 mV of VOCM at tt and ss_cold and 6 mV at ff_hot. Raising the CMFB gain would need a voltage-gain stage in the error amplifier and a compensated node, left for a later pass.
