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

Every figure below comes from a run of this revision: the bench, the corner and whether it is the schematic (the
hand-written SPICE netlists with junction areas and estimated wire loads), the model, or an extracted layout. No
block is drawn yet, so no figure comes from a layout.

RESULTS-TABLE

## 2. Use

Two commands do everything on a machine with the tools listed below:

| Command | What it does |
|---|---|
| `make canceller` | builds the phase generator and the model, characterises the tap at typical, picks codes with the model and runs the whole canceller off and on (`signoff sim signoff/fultap.toml cancel --corner tt`) |
| `make check` | installs the Python packages, runs the unit tests, then `signoff run` on every configuration in signoff/ |

`bash .ci/run` is what CI runs: it installs what is missing, runs `make check`, and prints the open items.

The project needs these tools, which the machine image provides: ngspice 45 with the OSDI models of the kit,
Icarus Verilog 13, Yosys with read_slang, OpenSTA, GNU make, Python 3.11 with NumPy and pytest, the IHP SG13G2 kit
under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run` prints one verdict as its last line;
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list
(signoff/pending), which CI prints.

## 3. Layout of the repository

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
