# ===========================================================================
# power.py    Macro power: simulated supplies plus the logic estimate
# ===========================================================================
"""Adds the phase generator's power to the supply power that the power deck
simulated. The co-simulated logic draws nothing from VDDD in ngspice, so its
share is an OpenSTA estimate on the routed netlist with its parasitics, at
the activity of an Icarus run with the deck's delay codes and reset."""

import os
import re
import subprocess
import sys
from pathlib import Path

from fultap import flow, model_run, parsing

ROOT = Path(__file__).resolve().parent.parent
ACTIVITY_BENCH = ROOT / "flow" / "fultap_phase_activity.sv"
RTL = ROOT / "rtl" / "fultap_phase.sv"
POWER_TCL = ROOT / "flow" / "power.tcl"
VCD = "fultap_phase_activity.vcd"
TOP = "fultap_phase_activity"
SCOPE = (TOP, "dut")
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
TAPS = 4

VCD_UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


class PowerError(RuntimeError):
    """A figure that could not be read."""


def read_figures(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PowerError(f"{path}: {error}") from error
    try:
        return {name: parsing.figure(text, name, repeat="first") for name in names}
    except parsing.ParseError as error:
        raise PowerError(f"{path}: {error}") from error


def total_from_report(text):
    """Total power in watts from OpenSTA's report_power."""
    match = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text)
    if not match:
        raise PowerError("report_power printed no Total line")
    try:
        return float(match[4])
    except ValueError as error:
        raise PowerError(f"report_power printed a Total of '{match[4]}'") from error


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def spice_number(text):
    try:
        return parsing.spice_number(text)
    except parsing.ParseError as error:
        raise PowerError(str(error)) from error


def deck_parameters(text):
    """Every .param of a deck as written; a later definition replaces an earlier one."""
    text = re.sub(r"\n\+", " ", text)
    parameters = {}
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.param\b", line):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", line.split(None, 1)[1]):
                parameters[name.lower()] = value
    return parameters


def deck_stimulus(text):
    """Delay codes, clock period and power window of the power deck, in ns."""
    parameters = deck_parameters(text)
    window = re.search(r"(?im)^\s*meas\s+tran\s+digital_ma\s+avg\s+\S+\s+from=(\S+)\s+to=(\S+)\s*$", text)
    if not window:
        raise PowerError("the deck has no 'meas tran digital_ma avg ... from= to=' line")
    start, stop = (1e9 * spice_number(value) for value in window.groups())

    try:
        period = 1e9 * spice_number(parameters["period"])
        codes = [parameters[f"dsel{tap}"] for tap in range(TAPS)]
    except KeyError as error:
        raise PowerError(f"the deck sets no parameter {error}") from error
    if not all(re.fullmatch(r"[0-7]", code) for code in codes):
        raise PowerError(f"delay codes {codes} are not plain codes 0 to 7")
    if re.search(r"(?im)^\s*vdsel\d_\d\s.*\bpwl\s*\(", text):
        raise PowerError("the deck steps a delay code, which the activity run does not follow")
    if not 0 < start < stop:
        raise PowerError("the power window is empty")
    return {"dsel": [int(code) for code in codes], "period_ns": period, "start_ns": start, "stop_ns": stop}


# ---------------------------------------------------------------------------
# Activity
# ---------------------------------------------------------------------------

def dsel_word(codes):
    """The 12-bit DSEL bus, tap 0 in the lowest three bits."""
    return sum(code << (3 * tap) for tap, code in enumerate(codes))


def simulate(folder, stimulus, minutes=5):
    """Run the RTL with the deck's stimulus and return the VCD of the power window."""
    folder = Path(folder).resolve()
    (folder / VCD).unlink(missing_ok=True)
    parameters = {"DSEL": dsel_word(stimulus["dsel"]), "PERIOD_PS": round(1e3 * stimulus["period_ns"]),
                  "START_PS": round(1e3 * stimulus["start_ns"]), "STOP_PS": round(1e3 * stimulus["stop_ns"])}
    try:
        binary = model_run.compile_vvp([ACTIVITY_BENCH, RTL], folder / "fultap_phase_activity.vvp",
                                       [f"{TOP}.{name}={value}" for name, value in parameters.items()],
                                       top=TOP, minutes=minutes)
        done = model_run.run_vvp(binary, folder, minutes=minutes)
    except model_run.ModelError as error:
        raise PowerError(str(error)) from error
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b", done.stdout + done.stderr):
        raise PowerError(f"vvp failed: {(done.stderr or done.stdout)[-400:]}")
    return (folder / VCD).read_text()


def vcd_variables(header, scope):
    """Bit names of each identifier code declared as a wire or reg right in scope."""
    bits, path = {}, []
    pattern = (r"\$scope\s+\w+\s+(\S+)\s+\$end|(\$upscope)\s+\$end"
               r"|\$var\s+(\w+)\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[(\d+)(?::(\d+))?\])?\s+\$end")
    for opened, closed, kind, width, code, name, high, low in re.findall(pattern, header):
        if opened:
            path.append(opened)
        elif closed:
            if not path:
                raise PowerError("the VCD closes a scope it never opened")
            path.pop()
        elif tuple(path) == tuple(scope) and kind in ("wire", "reg"):
            width = int(width)
            if not high:
                if width != 1:
                    raise PowerError(f"the VCD's {name} has width {width} and no range")
                bits[code] = [name]
                continue
            high, low = int(high), int(low or high)
            if abs(high - low) + 1 != width:
                raise PowerError(f"the VCD's {name} has width {width} and range [{high}:{low}]")
            step = -1 if high >= low else 1
            bits[code] = [f"{name}[{index}]" for index in range(high, low + step, step)]
    if not bits:
        raise PowerError(f"the VCD has no signals under {'.'.join(scope)}")
    return bits


def vcd_changes(body, bits):
    """Value changes of every bit as (tick, value), and the last tick of the file."""
    changes = {name: [] for names in bits.values() for name in names}
    tokens = body.split()
    now, index = 0, 0
    while index < len(tokens):
        token = tokens[index]
        index += 1
        if token == "$comment":
            while index < len(tokens) and tokens[index - 1] != "$end":
                index += 1
        elif token.startswith("#") and token[1:].isdigit():
            now = int(token[1:])
        elif token.startswith("$"):
            continue
        elif token[0] in "01xzXZ":
            names = bits.get(token[1:])
            if names and len(names) != 1:
                raise PowerError(f"the VCD gives the bus {names[0]} the scalar value '{token}'")
            if names:
                changes[names[0]].append((now, token[0].lower()))
        elif token[0] in "bBrR" and index < len(tokens):
            names = bits.get(tokens[index])
            index += 1
            if not names:
                continue
            value = token[1:].lower()
            if token[0] in "rR" or not re.fullmatch(r"[01xz]+", value):
                raise PowerError(f"unread VCD value '{token}' of {names[0]}")
            value = value.rjust(len(names), value[0] if value[0] in "xz" else "0")[-len(names):]
            for name, bit in zip(names, value):
                changes[name].append((now, bit))
        else:
            raise PowerError(f"unread VCD token '{token}'")
    return changes, now


def vcd_activity(text, scope, start_ns, stop_ns, period_ns):
    """Transitions per clock period and duty of every bit in scope over the window.

    Bits are named as in the netlist (name[3], or name for a single bit). A bit
    that is unknown anywhere in the window fails.
    """
    header, _, body = text.partition("$enddefinitions")
    unit = re.search(r"\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end", header)
    if not unit or not body:
        raise PowerError("the VCD has no timescale or no value changes")
    tick_ns = int(unit[1]) * VCD_UNITS[unit[2]]
    start, stop = round(start_ns / tick_ns), round(stop_ns / tick_ns)
    if not 0 <= start < stop:
        raise PowerError(f"the window from {start_ns} to {stop_ns} ns is empty")

    changes, last = vcd_changes(body.partition("$end")[2], vcd_variables(header, scope))
    if last < stop:
        raise PowerError(f"the VCD ends at {last * tick_ns} ns, before the window's end at {stop_ns} ns")

    activities = {}
    for name, events in changes.items():
        before = [bit for tick, bit in events if tick <= start]
        if not before:
            raise PowerError(f"the VCD gives {name} no value at {start_ns} ns")
        value, since, high, toggles = before[-1], start, 0, 0
        for tick, bit in events:
            if tick <= start or bit == value:
                continue
            if tick > stop:
                break
            if value in "xz" or bit in "xz":
                raise PowerError(f"{name} is unknown at {tick * tick_ns} ns")
            high += tick - since if value == "1" else 0
            value, since, toggles = bit, tick, toggles + 1
        if value in "xz":
            raise PowerError(f"{name} is unknown in the power window")
        high += stop - since if value == "1" else 0
        activities[name] = (toggles * period_ns / (stop_ns - start_ns), high / (stop - start))
    return activities


def activity_tcl(activities):
    """A Tcl dict 'activity' of name {transitions per period, duty}."""
    lines = ["set activity [dict create]"]
    for name, (toggles, duty) in sorted(activities.items()):
        lines.append(f"dict set activity {{{name}}} {{{toggles:.6f} {duty:.6f}}}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

def logic_power_w(folder, deck_text):
    """OpenSTA's estimate of the routed phase generator's power, in watts.

    It runs the stock flow in folder/flow itself, because benches share no
    results, and takes the typical Liberty with the nominal extraction.
    """
    folder = Path(folder)
    stimulus = deck_stimulus(deck_text)
    files = flow.run_flow(folder / "flow")

    activities = vcd_activity(simulate(folder, stimulus), SCOPE, stimulus["start_ns"], stimulus["stop_ns"],
                              stimulus["period_ns"])
    (folder / "activity.tcl").write_text(activity_tcl(activities))
    env = {**os.environ, "LIBERTY": str(flow.liberty(TYPICAL)), "NETLIST": str(files["netlist"]),
           "SDC": str(flow.SDC), "SPEF": str(files["spef"]), "ACTIVITY": str(folder / "activity.tcl")}
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(POWER_TCL)], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=600)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise PowerError(f"sta: {error}") from error
    (folder / "power_report.txt").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^(Error|Warning)", done.stdout + done.stderr):
        raise PowerError(f"sta failed or warned: {(done.stderr or done.stdout)[-400:]}")
    return total_from_report(done.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    simulated = read_figures(folder / "power.txt", ("analog_mw", "digital_mw"))
    try:
        deck = (folder / "run.sp").read_text()
    except OSError as error:
        raise PowerError(f"the deck as run: {error}") from error

    # The logic's share is an estimate from OpenSTA, not a simulation.
    logic_mw = 1e3 * logic_power_w(folder, deck)
    print(f"logic_estimate_mw = {logic_mw:.4f}")
    print(f"total_mw = {simulated['analog_mw'] + simulated['digital_mw'] + logic_mw:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, flow.FlowError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
