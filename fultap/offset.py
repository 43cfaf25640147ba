# ===========================================================================
# offset.py    Output offset split by the block whose mismatch causes it
# ===========================================================================
"""Every case runs the same netlist with the same seed, so every device draws
the same mismatch in each. A case keeps one group's draws and sets every
other device back to its nominal values with alter before the operating
point; the cases then add up to the whole, less what is not linear."""

import re
from dataclasses import dataclass
from pathlib import Path

from fultap import ngspice, parsing

DECK = "benches/offset.sp"

# summing-node sinks: the fixed pair with its reference, the controlled pair,
# and the CM loop that drives the controlled pair
FIXED_SINKS = re.compile(r"(?i)^x(mpn|mnref|ms[56])$")
CONTROLLED_SINKS = re.compile(r"(?i)^xms[78]$")
SINK_LOOP = re.compile(r"(?i)^x(ms[1-4t]|rs[12])$")
FIRST_STAGE = re.compile(r"(?i)^x(m[1-4t]|rx[12])$")

GROUPS = ("sinks_fixed", "sinks_controlled", "sink_loop", "tia_input", "tia_other", "dac", "bias")

# the kit's mismatch parameters on each device, and their values with mm_ok = 0
MOS = re.compile(r"(?i)^sg13_lv_[np]mos$")
RESISTOR = re.compile(r"(?i)^rppd$")
RESISTOR_NOMINAL = {"nsmm_rsh": 1.0, "nsmm_w": 1.0, "nsmm_l": 1.0}


class OffsetError(RuntimeError):
    """A netlist or a log that the split cannot read."""


@dataclass
class Device:
    path: str          # ngspice name of the kit device inside the cell, e.g. n.xtia.xms5.nsg13_lv_nmos
    group: str
    nominal: dict      # parameter -> value with no mismatch


def group(subcircuit, instance):
    """Block that a device's mismatch is charged to."""
    subcircuit = subcircuit.lower()
    if subcircuit.startswith("fultap_dac"):
        return "dac"
    if subcircuit == "fultap_bias":
        return "bias"
    if subcircuit == "fultap_tia":
        for name, pattern in (("sinks_fixed", FIXED_SINKS), ("sinks_controlled", CONTROLLED_SINKS),
                              ("sink_loop", SINK_LOOP)):
            if pattern.match(instance):
                return name
        if FIRST_STAGE.match(instance):
            return "tia_input"
        return "tia_other"
    return "other"


# ---------------------------------------------------------------------------
# Netlist walk
# ---------------------------------------------------------------------------

def _statements(text):
    """Lines with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def _value(text):
    try:
        return parsing.spice_number(text, unit="")
    except parsing.ParseError as error:
        raise OffsetError(f"cannot read the value {text!r}") from error


def devices(netlist_text, deck_text):
    """Every kit MOS and rppd under the deck's top-level instances, with its group."""
    subcircuits, body, name = {}, None, None
    top = []
    for statement in _statements(netlist_text) + ["*"] + _statements(deck_text):
        words = statement.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name, body = words[1].lower(), []
            subcircuits[name] = body
        elif words[0].lower() == ".ends":
            name, body = None, None
        elif words[0][0] in "xX":
            (body if body is not None else top).append(words)

    found = []

    def walk(words, prefix, parent):
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower()
        path = f"{prefix}.{words[0].lower()}" if prefix else words[0].lower()
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if MOS.match(model):
            nominal = {"delvto": 0.0, "factuo": 1.0}
            for key in ("w", "l"):
                if key not in parameters:
                    raise OffsetError(f"{path}: {key} not given, so its nominal value is unknown")
                nominal[key] = _value(parameters[key])
            found.append(Device(f"n.{path}.n{model}", group(parent, words[0]), nominal))
        elif RESISTOR.match(model):
            found.append(Device(f"n.{path}.nr1", group(parent, words[0]), dict(RESISTOR_NOMINAL)))
        elif model in subcircuits:
            for inner in subcircuits[model]:
                walk(inner, path, model)

    for words in top:
        walk(words, "", "")
    if not found:
        raise OffsetError("no kit device under the deck's instances")
    return found


def alters(found, kept):
    """alter lines that set every device outside group kept to nominal; "all" keeps every draw, None none."""
    lines = []
    for device in found:
        if kept == "all" or device.group == kept:
            continue
        lines += [f"alter @{device.path}[{name}] = {value:.6g}" for name, value in device.nominal.items()]
    return lines


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def parse(log_text):
    try:
        return parsing.figure(log_text, "offset_mv", repeat="first")
    except parsing.ParseError as error:
        raise ngspice.SimulationError(f"the operating point gave no offset: {error}") from error


def main():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    root = Path(__file__).resolve().parent.parent
    found = devices(Path(env["SIGNOFF_NETLIST"]).read_text(), (root / DECK).read_text())

    figures = {}
    for kept in ("all", *GROUPS, "none"):
        figures[kept] = parse(ngspice.run(DECK, folder, f"offset_{kept}", minutes=5,
                                          control=alters(found, None if kept == "none" else kept)))

    for kept, value in figures.items():
        print(f"offset_{kept}_mv = {value:.4f}")
    parts = sum(figures[kept] - figures["none"] for kept in GROUPS)
    print(f"offset_parts_sum_mv = {parts + figures['none']:.4f}")


if __name__ == "__main__":
    ngspice.command_main(main, "offset", OffsetError)
