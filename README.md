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
clone of this revision's circuits and benches. Each figure names its bench and whether it comes from the schematic
(the hand-written SPICE netlists with junction areas and estimated wire loads) or the model; no block is drawn yet,
so none comes from a layout. Figures at every corner are given as tt / ss_cold / ff_hot.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| delay_error | ≤ 0.3 ns | 0.047 / 0.147 / 0.089 ns (tt / ss_cold / ff_hot) | delay bench, one tap, schematic | met |
| trim_yield | ≥ 0.95 | 1.00 (20 of 20 samples within 2 % at ss_cold) | trim bench, one tap, schematic | met |
| sfdr | ≥ 50 dB | 61.5 / 56.1 / 60.0 dB | sfdr bench, one tap, schematic | met |
| sfdr_tx_cm_high (own row) | ≥ 50 dB | 57.6 dB at ss_cold, TX CM 0.20 V | sfdr_cm200 bench, one tap, schematic | met |
| cancel_typ | ≥ 20 dB | 35.6 dB at tt (0.378 V/V off, 0.0063 V/V on) | cancel bench, whole macro, schematic, codes from the model | met |
| cancel_corners | ≥ 15 dB | 35.6 / 49.9 / 35.7 dB | cancel bench, whole macro, schematic | met |
| power | ≤ 7 mW | 5.44 mW at tt (1.10 mW of it the OpenSTA estimate of the phase generator) | power bench, whole macro, schematic | met |
| tia_pm_dm | ≥ 45 deg | 68.0 / 72.9 / 62.1 deg | stability bench, schematic | met |
| tia_pm_cm | ≥ 45 deg | 88.0 / 88.8 / 88.3 deg | stability bench, schematic | met |
| sum_pm_cm | ≥ 45 deg | 87.9 / 84.7 / 92.8 deg | stability bench, schematic | met |
| startup_time | ≤ 5 µs | 0.89 / 0.92 / 0.85 µs | startup bench, schematic | met |
| model_gain | ≤ 0.2 dB | no bench yet | | open |
| model_cancel | ≥ 25 dB | 33.1 / 37.6 / 32.4 dB, worst of channels A and B, 0.25 to 10 MHz | model bench: the model on a same-corner one-tap characterisation | met |
| model_cancel_20mhz (stretch) | ≥ 30 dB | 33.5 / 37.6 / 32.4 dB, 0.25 to 20 MHz, codes fitted to that band | model bench | met (gates nothing) |
| trim_range_up, trim_range_down (own rows) | ≥ 10 % | +13.8 % and -15.1 % at ss_cold | trimrange bench, one tap, schematic | met |
| logic_bench, logic_reset, flow_* | | no bench or flow yet | | open |

The open rows and the parts not built yet stand in signoff/pending, which CI prints. The transistor runs cost
about 60 µs of CPU per MOSFET per accepted step (delay bench at tt: 1008 MOSFETs, 21203 steps, 1418 s), eight
times the plan's figure; the whole CI run took 74 minutes on eight cores, against the 30 minutes aimed at.

## 2. Design summary

Each delay cell samples TXP/TXN on bottom-plate switched cap_cmim paths, Cs0 = 750 fF and trim segments of
Cu = Cs0/45 per side, and releases onto the hold node together with a reset array that holds the trim complement,
so the total capacitance stays 1 pF per side and the gain is linear in the trim code. Track windows are shared by
the four cells; each tap has its own release windows. The windows are delayed ANDs of the phase bits with the
buffered clock. The phase generator is clocked after the clock buffer's input stage, and the 1 ns output delay of
its co-simulation puts its bits between the windows; real flip-flops will need a later clock (design review, DR-2). The DAC units are PMOS pairs
with split 5 µA tails and a 67 kΩ rppd between the sources; a group whose bit is off drives its halves with
opposite signs, so the hold node and the summing-node current do not move with the weight. The TIA has a 2 kΩ
rppd feedback, a resistive-sense output CMFB, and a second common-mode loop that drives the summing-node sinks.

The benches of one tap run benches/onetap.sp: the tap under test, the shared windows, the other three delay cells
as load on TX, and the idle DACs as merged units on the summing nodes. The cancel and power benches run the whole
macro. The cancel bench characterises the tap at each delay code at its own corner, measures the summing-node
transimpedance, lets the real-number model pick the delay codes and weights for channel A (+0.80 G_FS at
τ0 + 1.4 ns, -0.45 G_FS at τ0 + 7.9 ns), and runs the canceller off and then on in one transient.

## 3. Use

Two commands do everything on a machine with the tools listed below:

| Command | What it does |
|---|---|
| `make canceller` | builds the phase generator and the model, characterises the tap at typical, picks codes with the model and runs the whole canceller off and on (`signoff sim signoff/fultap.toml cancel --corner tt`) |
| `make check` | installs the Python packages, runs the unit tests, then `signoff run` on every configuration in signoff/ |

`make sfdr-long` runs the sfdr bench with five tone periods (1 MHz bins) at every corner; it takes too long for
CI, and its unit tests of off-bin spurs are listed as expected misses of the one-period record.

`bash .ci/run` is what CI runs: it installs what is missing, runs `make check`, and prints the open items.

The project needs these tools, which the machine image provides: ngspice 45 with the OSDI models of the kit,
Icarus Verilog 13, Yosys with read_slang, OpenSTA, GNU make, Python 3.11 with NumPy and pytest, the IHP SG13G2 kit
under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run` prints one verdict as its last line;
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list
(signoff/pending), which CI prints.

## 4. Layout of the repository

The following folders hold the sources.

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: bias, TIA, clock buffer, switch drivers, delay cell, DAC, tap and top level |
| rtl/ | phase generator and its co-simulation wrapper |
| model/ | real-number canceller model and code picker |
| benches/ | ngspice decks of the sign-off benches |
| fultap/ | measurements, the trim procedure and the command benches |
| tables/ | gm/ID and inverter delay tables, with their generator |
| flow/ | phase generator synthesis and power estimate scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
