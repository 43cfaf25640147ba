# Phase generator through the stock flow

The phase generator (rtl/fultap_phase.sv) is taken from RTL to routed GDS by the kit's stock OpenROAD flow (ORFS,
platform ihp-sg13g2). flow/run_flow.sh runs it with flow/config.mk and flow/fultap_phase.sdc into a folder given on
its command line, and nothing is written into the project or the flow's own folder. The flow bench
(`python3 -m fultap.flow`) runs the flow into its run folder, times the routed netlist again at the slow and fast
corners one at a time, and prints the figures of the rows flow_violations, flow_setup and flow_hold. The power
bench runs the same flow for its estimate of the logic's power.

## 1. Output constraints

Every phase bit drives a window gate, a delayed AND of the bit and CK or CKB. The phase generator's clock comes from
the end of the buffer chain that feeds those gates, so the edge at its clk port is the edge the gates see, and every
output delay counts from that port. A bit launched by an edge must not change until 0.1 ns after that edge, because
the same edge closes the bit's previous window. It must settle 0.1 ns before the window of the next half opens,
which happens 80 ps after the opposite edge, and that edge comes 0.05 T early at 45 % or 55 % duty. Track bits
count from the rising edge and release bits from the falling edge.

The output delays follow from the figures below, which the SDC holds once and computes from.

| Figure | Value | Derivation |
|---|---|---|
| Period T | 3.125 ns | 320 MHz |
| Duty-cycle loss | 0.156 ns | 0.05 T |
| Window opening after its edge | 0.080 ns | least delay of the delayed AND |
| Margin on both sides | 0.100 ns | FULTAP architecture plan, section 6.1 |
| Latest settling after the launching edge | 1.386 ns | T/2 - 0.156 + 0.080 - 0.100 |
| Output delay, max | 1.739 ns | T - 1.386, against the next launching edge |
| Output delay, min | -0.100 ns | against the launching edge |

The ring feeds the falling-edge release registers in half a period, so that path carries a setup uncertainty of
0.156 ns from the rising to the falling edge. DSEL and RSTN enter two-stage synchronisers; they are bounded to one
period with the clock latency ignored and have no hold check. The outputs are loaded with 8 to 20 fF and the inputs
have 20 to 100 ps edges, the ranges of the co-simulation's clock-to-output bracket. Cell and net delays are derated
by 5 % early and late.

The budgets count from the clk port and not from the mean arrival at the registers, so the SDC is not read again
after clock tree synthesis.

## 2. Flow settings

The settings below differ from the platform's defaults.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog source |
| CORNERS | slow fast | repair at both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | the platform's 1.08 V 125 °C and 1.32 V -40 °C Liberty | |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns | |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 | 114 µm square core, 151 µm square die |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 holds on clock nets |
| CTS_BUF_DISTANCE | 50 µm | at 100 µm the root buffer drove 16 leaf buffers |
| MAKE_TRACKS | 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2, placed before detailed routing | no decap cells |
| NUM_CORES | 2 | |

Synthesis gives 63 registers (sg13g2_dfrbpq_1 and _2: 12 code, 24 synchroniser, 20 release, 5 ring and 2 reset
registers) and 72 two-input multiplexers for the release rotation. The negative-edge registers are clocked through
inverters, which the clock tree synthesis clones, one for each register.

## 3. Sign-off timing

The bench reads 6_final.v with one Liberty at a time in its own OpenSTA session, with the project's SDC, propagated
clocks and the flow's extraction (6_final.spef). The kit's OpenRCX rules are nominal, so the capacitance is scaled
by 1.12 at the slow corner and by 0.88 at the fast one. The clock-to-output is taken from the clk port to each trk
and rel port, so the clock tree, the register and the output buffers are all inside it.

The figure violations counts the following:
- detailed-route DRC errors after the last iteration (5_2_route metrics),
- nets with antenna violations after detailed routing (same metrics),
- pins that break Liberty's max slew, max capacitance or max fanout, at each corner.

Setup and hold are judged by their own rows. The flow's KLayout DRC and LVS targets are not run.

## 4. Results

The flow bench printed the figures below (`signoff sim signoff/fultap.toml flow`).

| Figure | Slow | Fast |
|---|---|---|
| Setup slack | 0.095 ns | 0.847 ns |
| Hold slack | 0.274 ns | 0.116 ns |
| Output setup slack | 0.128 ns | 0.847 ns |
| Output hold slack | 0.692 ns | 0.240 ns |
| Clock-to-output, shortest | 0.792 ns | 0.340 ns |
| Clock-to-output, longest | 1.259 ns | 0.540 ns |
| Electrical violators | 0 | 0 |

There were no DRC errors and no antenna violations, so violations = 0, setup_slack_ns = 0.095 and
hold_slack_ns = 0.116. The worst setup path runs from a ring register through three multiplexers to a release
register in half a period at the slow corner; the worst hold path is the DSEL synchroniser at the fast corner. The
flow's own last figures were 0.106 ns setup and 0.115 ns hold.

The routed clock-to-output lies outside the co-simulation's bracket of 0.13 to 0.42 ns at both corners
(tcq_outside_bracket = 2). The long end is three times the bracket's. On the longest slow path (trk[1]) the clock
tree takes 0.51 ns, the register 0.36 ns, a buffer that splits the bit's internal load 0.17 ns and the output
buffer 0.22 ns. The bits then settle 0.13 ns before the margin that the constraints allow, while the co-simulation
models them about 0.84 ns earlier. The short end moves the other way: 0.34 ns at the fast corner against the
bracket's 0.13 ns, so the hold side of the windows has more room than the co-simulation shows. The register is
sg13g2_dfrbpq, not the sg13g2_dfrbp_1 that the bracket was taken from. The analog cells and the co-simulation are
unchanged here.

## 5. Power

The power bench takes the phase generator's power from the routed netlist with the typical Liberty and the nominal
extraction. The activity comes from an Icarus run of the RTL with the power deck's delay codes (0, 1, 2 and 3 on
taps 0 to 3), its clock and its reset release at 5.05 ns, over the deck's averaging window. Each register output
and each input gets its own activity and duty; OpenSTA propagates them through the gates. The figure is an
estimate, printed as logic_estimate_mw, and is added to the simulated supply power in total_mw.

The estimate splits as follows.

| Group | Power |
|---|---|
| Registers | 1.264 mW |
| Clock tree | 0.813 mW |
| Gates | 0.287 mW |
| Total | 2.364 mW |

The earlier estimate on the Yosys netlist, with no clock tree and OpenSTA's default activity, gave 1.10 mW. The
clock tree holds 21 buffers (20 of them sg13g2_buf_8), 12 dummy loads and the 20 cloned inverters. With the supply
figures of an earlier power run (3.032 mW analog, 1.309 mW digital) the total comes to 6.706 mW against the limit
of 7 mW.

## 6. Run time

The flow took 3.0 minutes on two threads (4.5 CPU-minutes), 2 of them in detailed routing, and each corner's
timing under a second. The flow bench ran in 3.1 minutes; the power bench's post step takes about 3 minutes more
than before.
