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

The table lists each row of the sign-off with its limit and the figures of one run of `bash .ci/run` on a clean
clone with an empty HOME, of revision ba048f8. This revision differs from it in documents (this README, the
datasheet, the review table and the notes), in the wording of the CPU row of signoff/pending, in the name of one hand-written test case, and in `make check`,
which now runs the drawn tap's configuration beside the macro's instead of after it; that change was tried with a
stand-in for signoff only. The benches that ba048f8 did not change gave the same figures as the run of 031d31b
before it. The datasheet (doc/datasheet.rst) gives the figures with their conditions, the typical curves and the
noise estimate. The run of ba048f8 passed its tests (225 passed, 2 xfailed), ended SIGNOFF PASS on fultap.toml,
with only the CPU row, which gates no check, left in signoff/pending, and SIGNOFF PASS on fultap_tap.toml; it
took 120 minutes on eight cores with nothing else running, the two configurations one after the other
(the macro's rows 90 minutes, its planted faults 25, the drawn tap's configuration 5), which is at the limit of CI's 120. The delay cell
and the DAC are simulated from their extracted layouts (capacitance only) in every bench that holds them, and the
bias, TIA, clock buffer and switch drivers from their schematics; signoff's own table calls such a row "met on the
schematic" because part of its netlist is schematic. Figures at every corner are given as tt / ss_cold / ff_hot.

| Row | Limit | Figure | Bench | Status |
|---|---|---|---|---|
| delay_error | ≤ 0.3 ns | 0.142 / 0.219 / 0.161 ns | delay, one tap, extracted tap | met |
| trim_yield | ≥ 0.95 | 1.00: 20 of 20 samples within 2 % (-0.67 to +0.57 %), gain at trim 8 from 0.989 to 1.011, codes 7 to 9 picked | trim, one tap, extracted tap, 20 samples at ss_cold | met |
| sfdr | ≥ 50 dB | 65.2 / 61.1 / 61.8 dB | sfdr, one tap, extracted tap | met |
| sfdr_tx_cm_high (own row) | ≥ 50 dB | 60.4 dB at ss_cold, TX CM 0.20 V | sfdr_cm200, one tap, extracted tap | met |
| cancel_typ | ≥ 20 dB | 37.5 dB at tt | cancel: block runs, the model's codes, whole macro, extracted taps | met |
| cancel_corners | ≥ 15 dB | 37.5 / 33.5 / 39.4 dB | cancel, whole macro, extracted taps | met |
| power | ≤ 7 mW | 6.75 mW at tt, with 2.36 mW of it the OpenSTA estimate of the phase generator on its routed netlist with the bench's activity (1.10 mW on the synthesised netlist before) | power, whole macro, extracted taps | met |
| tia_pm_dm | ≥ 45 deg | 63.8 / 63.3 / 63.7 deg | stability, bias block and four extracted DACs | met |
| tia_pm_cm | ≥ 45 deg | 95.4 / 102.6 / 90.3 deg | stability | met |
| sum_pm_cm | ≥ 45 deg | 70.9 / 68.6 / 77.0 deg | stability | met |
| startup_time | ≤ 5 µs | 0.89 / 0.93 / 0.85 µs, least DAC tail Vsd 0.42 / 0.30 / 0.51 V | startup, whole macro less the phase generator, from a supply ramp | met |
| model_gain | ≤ 0.2 dB | 0.090 / 0.102 / 0.120 dB, worst of nine stages | model_gain: block runs, the model, two one-tap runs, extracted tap | met |
| model_cancel | ≥ 25 dB | 35.9 / 39.0 / 30.4 dB, worst of channels A and B, 0.25 to 10 MHz | model: block runs and the model | met |
| model_cancel_20mhz (stretch) | ≥ 30 dB | 35.9 / 39.0 / 30.4 dB, 0.25 to 20 MHz | model | met (gates nothing) |
| trim_range_up, trim_range_down (own rows) | ≥ 10 % | +13.2 % and -13.3 % at ss_cold | trimrange, one tap, extracted tap | met |
| trim_carry_dnl (own row) | ≤ 0.5 step | 0.04 step at ss_cold | trimcarry, one tap, extracted tap | met |
| cell_trim_range (drawn tap's row) | ≥ 10 % | 11.27 to 11.54 %, least at ff_hot | tapcell, extracted delay cell and DAC alone | met |
| drc, lvs (drawn tap) | zero errors, match | no DRC error, LVS match, SIGNOFF PASS of fultap_tap | fultap_tap configuration | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic: self-checking testbench and reset test in Icarus | met |
| flow_violations, flow_setup, flow_hold | 0, ≥ 0 ns, ≥ 0 ns | 0 violations, setup slack 0.095 ns (slow), hold slack 0.116 ns (fast); routed clock-to-output inside the co-simulation's bracket at both corners | flow: the kit's OpenROAD flow, timed at the slow and fast corners with a 5 % derate | met |

The open items stand in signoff/pending, which CI prints; only the CPU bar is left there. The planted faults are
caught: miller_cap_slip by tia_pm_dm, phase_code_load_stage (an RTL slip) by logic_bench, dac_owner_slip (a slip in
the DAC's drawn unit table, which reaches the model through the DAC run) by model_cancel, and delay_layout_slip and
dac_layout_slip by LVS of their cells.

Further figures of the same run: the tap's delay at code 0 is 7.25 / 8.61 / 6.46 ns, the gain droop from delay
code 0 to 4 is 0.032 / 0.037 / 0.143 dB, the hold-node pole factor β is 0.226 / 0.258 / 0.232, and the twenty trim
samples read a differential output offset of 0.6 mV mean and 9.2 mV standard deviation (-17.9 to +14.3 mV); two of
them moved the trim code and took a second run. The offset bench's split of the offset by block is in doc/notes.

`make crossed` ran each block's shortest bench at seven crossings of supply, temperature and process, all 24 runs
on this revision's netlists, and every run met its rows (doc/crossed_corners.rst): delay error 0.120 to 0.207 ns,
sfdr 57.8 to 67.4 dB, start-up 0.85 to 0.93 µs, and the least phase margins 57.4 deg (differential), 87.0 deg
(output CM) and 62.6 deg (summing-node CM). The gain droop from delay code 0 to 4 was 0.028 to 0.115 dB, the most
at ff with wcs passives, 1.32 V and 85 °C. Nothing failed at a crossing.

The bar of 360 core-minutes with no run over 25 minutes is not met. The table gives each bench's minutes in this
run from its run folders (`python3 -m fultap.runtimes build/signoff/fultap/spec`); each run is one ngspice thread
and the machine ran nothing else, so they are also its CPU minutes. The planted faults and the drawn tap's
configuration come on top.

| Bench | Runs | Minutes, summed | Longest run |
|---|---|---|---|
| model_gain | 3 | 159 | 56 |
| trim | 20 | 143 | 13 |
| cancel | 3 | 119 | 42 |
| delay | 3 | 75 | 27 |
| sfdr | 3 | 41 | 15 |
| model | 3 | 36 | 13 |
| trimrange, trimcarry, sfdr_cm200 | 1 each at ss_cold | 44 | 16 |
| power (the flow's run included) | 1 | 18 | 18 |
| startup, stability, flow, logic | 3, 3, 1, 1 | 13 | 3 |
| all rows of fultap.toml | 47 | 647 | 56 |

Three recorded attempts had not met the bar before this revision (doc/notes, 'Sign-off CPU: three attempts at the
bar of 360 core-minutes'): the runs that no rearrangement removes already came to about 377 core-minutes at the
settled accuracy. This revision replaces the tap characterisations of the cancel and model benches by block runs,
which took the model bench from 60 to 36 minutes and the cancel bench from 138 to 119, and adds the model_gain
bench at 159 minutes: its block runs and its two one-tap runs of nine stages take about 50 minutes a corner, two
runs of about 20 minutes each being the least that nine settled stages need. The bar stays unmet and listed.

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

Every bench that holds the tap's sampled path runs trap integration with reltol 1e-3 and chgtol 1e-16, and fits
the 5 MHz tone after averaging each waveform over one ring turn, from 65 ns on; the gain figures of the trim
benches also carry the tone's third harmonic in the fit. Halving step and tolerances moves the full-scale gain by
less than 0.05 %, and gear against trap by less than 0.05 % (doc/notes: sim_charge_tolerance, tone_fit_images).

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
| `make convergence` | full-scale gain with the chosen integration settings, halved, with gear, with the old settings and a tight reference, at tt, ss_cold and ff_hot | doc/notes/sim_charge_tolerance.md |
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
