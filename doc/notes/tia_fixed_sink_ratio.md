# Summing-node CM off by the fixed-sink ratio

XMPN, which feeds the NMOS reference of the fixed sinks, sits at Vsd 0.8 V while the 10 uA diode it mirrors sits near 0.5 V, so it delivers about 24 uA instead of 20 uA, and the fixed sinks drew 306 uA instead of 250 uA per side. The summing-node CM loop (gain about 1.6 then) left SUM CM 18 mV low.
Fix: fixed sinks at W 46u (11.5 copies) and a wider error pair (gm/ID 17) for a loop gain of 2.3; SUM CM is now 0.254 V at tt, 0.242 V at ss_cold and 0.267 V at ff_hot with the bench tails.
Later revisions widened the fixed sinks to W 66u and then, for the output offset, to W 132u at L 1u with the same W/L (output_offset_sinks.md).
