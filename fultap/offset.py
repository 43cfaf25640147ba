# ===========================================================================
# offset.py    Output offset split by the block whose mismatch causes it
# ===========================================================================

import re
from pathlib import Path

from fultap import ngspice

DECK = "benches/offset.sp"
DEVICES = re.compile(r"(?i)^(sg13_lv_\w+|rppd|cap_cmim)$")

# summing-node sinks and the mirrors and CM loop that set them
SINKS = re.compile(r"(?i)^x(mpn|mnref|ms[1-8t]|rs[12])$")
FIRST_STAGE = re.compile(r"(?i)^x(m[1-4t]|rx[12])$")


def group(subcircuit, instance):
    """Block that a device's mismatch is charged to."""
    subcircuit = subcircuit.lower()
    if subcircuit.startswith("fultap_dac"):
        return "dac"
    if subcircuit == "fultap_bias":
        return "bias"
    if subcircuit == "fultap_tia":
        if SINKS.match(instance):
            return "sinks"
        if FIRST_STAGE.match(instance):
            return "tia_input"
        return "tia_other"
    return "other"


GROUPS = ("sinks", "tia_input", "tia_other", "dac", "bias")


def only(netlist_text, kept):
    """The netlist with mismatch off on every device outside group kept."""
    lines = netlist_text.splitlines()
    subcircuit = ""
    statements = []
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1]
        elif words and words[0].lower() == ".ends":
            subcircuit = ""
        elif words and words[0].startswith("+") and statements:
            statements[-1][1].append(number)
            continue
        statements.append((subcircuit, [number]))

    for subcircuit, numbers in statements:
        words = " ".join(lines[number].lstrip("+") for number in numbers).split()
        if not words or not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        if not names or not DEVICES.match(names[-1]):
            continue
        if kept is None or group(subcircuit, words[0]) != kept:
            lines[numbers[-1]] += " mm_ok=0"
    return "\n".join(lines) + "\n"


def parse(log_text):
    match = re.search(r"(?m)^offset_mv = (\S+)", log_text)
    if not match:
        raise ngspice.SimulationError("the operating point gave no offset")
    return float(match[1])


def main():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()

    figures = {}
    for kept in ("all", *GROUPS):
        variant = folder / f"cells_{kept}.spice"
        variant.write_text(netlist if kept == "all" else only(netlist, kept))
        figures[kept] = parse(ngspice.run(DECK, folder, f"offset_{kept}", netlist=str(variant), minutes=5))

    for kept, value in figures.items():
        print(f"offset_{kept}_mv = {value:.4f}")


if __name__ == "__main__":
    ngspice.command_main(main, "offset")
