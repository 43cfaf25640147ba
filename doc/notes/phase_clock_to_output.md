# Phase bits timed by a simulation artifact

The co-simulated phase generator answered 1 ns after its clock, the default output delay of d_cosim, and its
clock (CKL) had been taken from the clock buffer's input stage, about 0.7 ns ahead of the gating clock, to make up
for it. Real flip-flops of the kit switch in 0.13 to 0.42 ns, so in silicon the bits would have changed within a
gate delay of the edge that closes their windows, the race that the window design has to avoid.

Fix: CKL is a copy of the CKI output stage, so the flip-flops see the edge that the window gates see, and the
co-simulation delay is the clock-to-output of sg13g2_dfrbp_1 from the kit's Liberty (tables/flop_tcq.py: 0.13 ns
fast at 1.32 V and -40 C, 0.42 ns slow at 1.08 V and 125 C, for 8 to 20 fF and 20 to 100 ps clock edges). The
adc_bridge adds 1 ps and the output bridge's 50 ps edge reaches mid-supply 25 ps in, so d_cosim gets tcq - 25 ps.
The sign-off benches run the short end, where the race is closest, and `make windows` runs codes 0 and 4 at both
ends at every corner. Hand runs of the one-tap bench at code 0 over 80 ns counted no bad frame and no overlap at
ss_cold with 0.43 ns and at ff_hot with 0.18 ns; the top-plate window then closed 104 ps (ff_hot) and 250 ps
(ss_cold) before the release window of the same path opened. Icarus printed no time reversal at either delay.

`make windows` (build/records/windows) then ran codes 0 and 4 of the one-tap bench with the extracted tap at both
ends of the bracket at tt, ss_cold and ff_hot: every one of the six runs counted its frames with one track and one
release window per path, no bad frame and no overlap. Each run holds four whole frames in its two windows, so the
record is short; the delay bench counts fifteen at the short end at every corner in the sign-off.

The routed phase generator (the flow bench, doc/notes, phase_flow) puts its outputs 0.34 to 0.54 ns after the
clock port at the fast Liberty corner and 0.79 to 1.26 ns at the slow one, clock tree and output buffers included,
so its slow end lay outside the bracket above. The long end of `make windows` is now the routed slow maximum,
1.26 ns, and the short end stays at 0.13 ns, which runs the hold-side race closer than the routed netlist has it.
`make windows` (build/records/windows) then ran codes 0 and 4 of the one-tap bench with the extracted tap at
0.13 ns and at 1.26 ns at tt, ss_cold and ff_hot: all six runs counted four frames with one track and one release
window per path, no bad frame and no overlap. The flow bench counts the corners whose routed clock-to-output leaves
this bracket.
