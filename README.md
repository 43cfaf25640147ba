# FULTAP

FULTAP is a baseband self-interference canceller macro for the receiver of a full-duplex radio, in IHP SG13G2
(sg13_lv MOS, cap_cmim, rppd) from a 1.2 V supply. A replica of the transmit baseband is sampled by four
switched-capacitor delay lines, each weighted by a 6-bit signed transconductor DAC, and the four tap currents are
subtracted from the mixer current at the virtual ground of the receive TIA.

```
 TXP/TXN ──┬─► delay cell 0 ─► DAC 0 ──┐
           ├─► delay cell 1 ─► DAC 1 ──┤  tap currents
           ├─► delay cell 2 ─► DAC 2 ──┼──► SUMP/SUMN ◄── mixer current
           └─► delay cell 3 ─► DAC 3 ──┘        │
                 ▲ track, release, trim        TIA (two-stage Miller, Rf, CMFB) ─► OUTP/OUTN
 CK ─► clock buffer ─┬─► switch drivers
                     └─► phase generator (SystemVerilog, co-simulated)
 constant-gm bias ─► DAC tails, TIA, summing-node sinks;  VCM, VOCM from VDDA dividers
```

Each delay cell has five differential paths that sample in turn on a 320 MHz clock and release onto the hold node
0 to 4 clock periods later (0 to 12.5 ns in 3.125 ns steps). Four trim pins per tap move sampling capacitance
against a reset array, so the full-scale gain is linear in the trim code. A real-number SystemVerilog model picks
the tap codes for a channel by least squares, and a Python production procedure picks each tap's trim code.

## 1. Results

This revision rebuilds the bench layer: one tap bench per corner (block runs, the model and one one-tap run) gives
the delay error, the SFDR and the model's agreement in magnitude and phase, one trimrange run at ss_cold gives the
trim range, the carry step and the model's trims, and the cancel bench holds its on stage for one whole tone
period after its measured settling. A clean-clone `bash .ci/run` of this revision (c33bccf, empty HOME) was
started on the development machine while other simulations shared it, so its run times are not the CI's; its
figures follow. It had not ended when this was written, so the trim samples, the planted faults and the verdict
are not reported here, and the model bench at tt and ss_cold ran past its 40-minute limit on the shared machine
(the limit is now 90 minutes). The delay cell and the DAC are simulated from their extracted layouts, the other
cells from their schematics. Figures are tt / ss_cold / ff_hot.

| Row | Limit | Figure | Bench | Status |
|---|---|---|---|---|
| delay_error | ≤ 0.3 ns | 0.125 / 0.105 / 0.185 ns | tap, one tap, extracted tap | met |
| sfdr | ≥ 50 dB | 65.4 / 61.7 / 63.4 dB | tap, code-0 stage, one tone period | met |
| model_gain | ≤ 0.2 dB | 0.043 / 0.072 / 0.090 dB | tap, seven stages | met |
| model_phase (own row) | ≤ 0.3 deg | 0.50 / 1.20 / 0.48 deg | tap, seven stages | unmet, in signoff/pending |
| cancel_typ, cancel_corners | ≥ 20 dB at tt, ≥ 15 dB | 35.54 / 34.14 / 37.09 dB; tt and ff_hot from the clean-clone run (35.47 and 37.01 dB with the windows one ring turn earlier, 35.55 and 37.18 dB with a drift term), ss_cold from a development run of the same deck, since the clean-clone run's had not ended | cancel, whole macro, one tone period | met |
| model_cancel, model_cancel_20mhz (stretch) | ≥ 25 dB, ≥ 30 dB | 30.39 dB at ff_hot in both bands; tt and ss_cold not measured in this run (limit passed on the shared machine) | model | met at ff_hot |
| power | ≤ 7 mW | 6.75 mW at tt (3.08 analog, 1.31 clock drivers, 2.36 the routed logic's estimate) | power, whole macro | met |
| tia_pm_dm, tia_pm_cm, sum_pm_cm | ≥ 45 deg | 63.8 / 63.3 / 63.7, 95.4 / 102.6 / 90.3, 70.9 / 68.6 / 77.0 deg | stability | met |
| startup_time | ≤ 5 µs | 0.89 / 0.93 / 0.85 µs | startup | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic | met |
| flow_violations, flow_setup, flow_hold | 0, ≥ 0 ns, ≥ 0 ns | 0 violations, setup slack 0.095 ns (slow), hold slack 0.116 ns (fast) | flow | met |
| cell_trim_range (drawn tap) | ≥ 10 % | 11.27 to 11.54 %, DRC and LVS clean, both layout faults caught, SIGNOFF PASS | tapcell | met |

The tap bench also prints each stage's window checks. With the +31 stages' output offset fixed from the code-0
stage's whole period, moving a window by one ring turn moved the stage gains by at most 0.19 / 0.48 / 0.35 % and their delays by at most 0.04 / 0.10 / 0.08 ns, but a drift
term in a 62.5 ns fit moved them by up to 1.5 / 3.1 / 1.9 % and 0.23 / 0.32 / 0.30 ns, because a third of a period cannot separate a slope from the
tone (doc/notes/tap_stage_windows.md). The cancel figures pass both checks (doc/notes/cancel_settling.md).

The CPU bar is not met and stays in signoff/pending. The costs of this revision's runs, from the ngspice CPU times
that the command benches print, are in doc/notes/simulation_cost_bar.md: the tap bench's one-tap run took 3169 to 3580 CPU-seconds a corner and the block runs 914 to 1081, and the cancel bench's whole-macro run 4747 and 4497 CPU-seconds at tt and ff_hot. `bash .ci/run` now ends with the table of each bench's runs and
core-minutes from the run folders.

## 2. Design summary

Each delay cell samples TXP/TXN on bottom-plate switched cap_cmim paths, Cs0 = 750 fF and trim segments of
Cu = Cs0/45 per side, and releases onto the hold node together with a reset array that holds the trim complement,
so the total capacitance stays 1 pF per side and the gain is linear in the trim code. Track windows are shared by
the four cells; each tap has its own release windows. The windows are delayed ANDs of the phase bits with the
buffered clock. The phase generator's clock is a copy of the gating clock's last stage, and its co-simulation
answers 0.13 ns after its clock in the sign-off benches, the fast Liberty figure of the kit's flip-flop and shorter
than the routed phase generator's 0.34 ns, so the window race is run closer than the routed netlist has it;
`make windows` also runs 1.26 ns, the routed netlist's slowest output at the slow corner. The DAC units are PMOS pairs with split 5 µA tails
and a 67 kΩ rppd between the sources; a group whose bit is off drives its halves with opposite signs, so the hold
node and the summing-node current do not move with the weight. The TIA has a 2.08 kΩ rppd feedback, which puts
the full-scale tap gain at 1.0 at trim 8 on the extracted tap, slow and cold, a resistive-sense output CMFB, and a
second common-mode loop that drives the summing-node sinks.

The macro's core (bias, TIA, clock buffer, co-simulated phase generator and the shared window drivers) is one
subcircuit in cells/fultap_core.sp, and each tap with its own release driver is one lane. The top level is the
core and four lanes; the benches of one tap (benches/onetap.sp) run the core and lane 0, one delay cell drawn
three times as wide as load on TX for the other three, and the idle DACs as merged units on the summing nodes.
Every stepping source of a bench (delay codes, weights and trims) is written at run time by fultap/schedule.py
from the bench's stage list; the plain decks take static settings from benches/settings.sp.

The tap bench runs, at each corner, the block runs of the real-number model (the DAC alone, the TIA by AC and the
delay cell with its drivers and the phase generator), the model, and one one-tap transient of about 820 ns: delay
code 0 at full scale for one whole tone period (the spectrum's record), codes 1 to 4, then the weights -16 and +13.
It gives the delay error, the SFDR and the model's agreement in magnitude and phase. The trimrange bench runs trims
8, 7, 9, 15 and 0 in one transient at ss_cold and compares trims 0 and 15 with the model. The cancel and power
benches run the whole macro. The cancel bench runs its own block runs, lets the model pick the delay codes and
weights for channel A (+0.80 G_FS at τ0 + 1.4 ns, -0.45 G_FS at τ0 + 7.9 ns, with G_FS and τ0 the model's own),
and runs the transistor canceller off for 20 clock periods and then on for one whole tone period from three ring
turns after the weight step, with the settling measured and checked in every run (doc/notes/cancel_settling.md).

The real-number model (model/) is one SystemVerilog module a block: the delay cell's five paths sample, hold and
release on the windows of the phase generator's own RTL, share charge with the hold node and its pole, and follow
TX by the off switches' coupling; the DAC applies its transconductance table; the TIA is second order. Icarus runs
it at a 10 ps step. The least-squares picker (fultap_pick.sv) works on the model's tap responses, taken from a
Gaussian transmit pulse on a 0.25 MHz grid.

Every bench that holds the tap's sampled path runs trap integration with reltol 1e-3 and chgtol 1e-15, and fits
the 5 MHz tone after averaging each waveform over one ring turn, from 65 ns on; the gain figures of the trim
benches also carry the tone's third harmonic in the fit. In hand runs of the trim bench's deck on the extracted tap,
halving step and tolerances moved the full-scale gain by at most 0.07 % and gear against trap by at most 0.09 % at
the three corners; chgtol 1e-16, the setting before, took half as many time points again (doc/notes:
sim_charge_tolerance, tone_fit_images).

## 3. Drawn tap

The delay cell and the DAC are drawn by gdstk scripts under layout/ from the kit's PCells, and `make layout`
builds their GDS into build/gds. signoff/fultap_tap.toml holds the two cells to the kit's DRC deck, to LVS against
cells/, and to one row of its own on the drawn cells alone (cell_trim_range, the trim range of the drawn delay cell
driving the drawn DAC). In signoff/fultap.toml both cells carry their layouts, so every bench of the macro
simulates their extracted netlists (capacitance only).

| Cell | Area | Extracted wiring | Drawn as |
|---|---|---|---|
| fultap_delay | 23 628 µm² | 1082 fF | one capacitor array per side with dummies, the sides mirrored about a central substrate tie, switches between array and centre |
| fultap_dac | 15 711 µm² | 1664 fF | 31 units and two dummies in one common-centroid row, the 132 µm rppd as four pieces, sign switches and code logic below a metal-3 channel |

![fultap_delay](doc/fultap_delay_layout.png)

![fultap_dac](doc/fultap_dac_layout.png)

## 4. Use

Two commands do everything on a machine with the tools listed below:

| Command | What it does |
|---|---|
| `make canceller` | builds the phase generator and the model, runs the blocks at typical, picks codes with the model and runs the whole canceller off and on (`signoff sim signoff/fultap.toml cancel --corner tt`) |
| `make check` | installs the Python packages, runs the unit tests, then `signoff run` on every configuration in signoff/ |

`make sfdr-long` runs the sfdr_long bench, one tap at full scale, with five tone periods (1 MHz bins) at every corner; it takes too long for
CI, and its unit tests of off-bin spurs are listed as expected misses of the one-period record. The following
targets repeat longer records whose results doc/notes keeps; none gates CI.

| Target | What it runs | Record |
|---|---|---|
| `make convergence` | full-scale gain with the chosen integration settings, halved, with gear, with the finer setting before them, with the next looser chgtol and a tight reference, at tt, ss_cold and ff_hot | doc/notes/sim_charge_tolerance.md |
| `make model-step` | the model's tap gains and phases at each delay code and channel A's cancellation, at its 10 ps step and at 5 ps, at every corner | doc/notes/model_step.md |
| `make windows` | delay codes 0 and 4 with the phase generator's shortest and longest clock-to-output, at every corner | doc/notes/phase_clock_to_output.md |
| `make offset` | the output offset of 20 mismatch samples at ss_cold, split by block | doc/notes/output_offset_sinks.md |
| `make trim-law` | the trimrange bench at ss_cold, written into the procedure's law fultap/trim_law.txt | the law file |
| `make crossed` | each block's shortest bench at the crossed corners | doc/crossed_corners.rst |
| `make layout-plots` | the pictures of the drawn cells | doc/*_layout.png |
| `make model-records` | the model's full 16-code trim law, its 63-code DAC transfer and cancellation against frequency for both channels, at every corner | doc/notes/model_records.md |
| `make noise` | the noise that the canceller adds at the summing node, from .noise at every corner | doc/notes/summing_node_noise.md |
| `make logic`, `make flow` | the phase generator's testbench and reset test, and its flow with the timing at the slow and fast corners | doc/notes/logic_bench.md, doc/notes/phase_flow.md |

`bash .ci/run` is what CI runs: it installs what is missing, runs `make check`, and prints the open items.

The project needs these tools, which the machine image provides: ngspice 45 with the OSDI models of the kit,
Icarus Verilog 13, Yosys with read_slang, OpenSTA, KLayout with its Python module (`PYTHON_EXE`), Magic and
netgen, GNU make, Python 3.11 with NumPy, gdstk and pytest, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`,
the project's sign-off command. `signoff run` prints one verdict as its last line;
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list
(signoff/pending), which CI prints.

## 5. Layout of the repository

The following folders hold the sources.

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: bias, TIA, clock buffer, switch drivers, delay cell, DAC, tap, the core and lane, and the top level |
| layout/ | gdstk scripts of the drawn delay cell and DAC, the PCell helper run under KLayout's Python, and the plotter |
| rtl/ | phase generator and its co-simulation wrapper |
| model/ | real-number canceller model, one module a block, and the least-squares code picker |
| benches/ | ngspice decks of the sign-off benches |
| fultap/ | measurements, the trim procedure and the command benches |
| tables/ | gm/ID and inverter delay tables with their generator, and the flip-flop clock-to-output bracket from the kit's Liberty |
| flow/ | the phase generator's stock OpenROAD flow: its script, configuration, constraints and timing and power scripts |
| signoff/ | the sign-off configurations of the macro and of the drawn tap, the locked limits and the pending list |
| corners/ | the crossed-corner configuration and its runner (make crossed) |
| doc/ | design review table and design notes |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
