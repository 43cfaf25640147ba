# ===========================================================================
# power.py    Macro power: simulated supplies plus the logic estimate
# ===========================================================================
"""Adds the phase generator's power, an OpenSTA estimate on its Yosys
netlist at 320 MHz, to the supply power that the power deck simulated.
The co-simulated logic draws nothing from VDDD in ngspice."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


class PowerError(RuntimeError):
    """A figure that could not be read."""


def read_figures(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PowerError(f"{path}: {error}") from error
    figures = {}
    for name in names:
        match = re.search(rf"(?m)^{name} = ([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", text)
        if not match:
            raise PowerError(f"{path}: no line '{name} = number'")
        figures[name] = float(match[1])
    return figures


def total_from_report(text):
    """Total power in watts from OpenSTA's report_power."""
    match = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text)
    if not match:
        raise PowerError("report_power printed no Total line")
    return float(match[4])


def logic_power_w(folder):
    folder = Path(folder)
    env = {**os.environ, "LIBERTY": str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY),
           "NETLIST": str(folder / "fultap_phase_synth.v")}
    steps = [["yosys", "-q", "-l", str(folder / "synth.log"), "-c", str(ROOT / "flow/synth.tcl")],
             ["sta", "-no_init", "-exit", str(ROOT / "flow/power.tcl")]]
    outputs = []
    for step in steps:
        run = subprocess.run(step, cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
        if run.returncode:
            raise PowerError(f"{step[0]} failed: {(run.stderr or run.stdout)[-400:]}")
        outputs.append(run.stdout)
    (folder / "power_report.txt").write_text(outputs[-1])
    return total_from_report(outputs[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    simulated = read_figures(folder / "power.txt", ("analog_mw", "digital_mw"))
    logic_mw = 1e3 * logic_power_w(folder)
    print(f"logic_estimate_mw = {logic_mw:.4f}")
    print(f"total_mw = {simulated['analog_mw'] + simulated['digital_mw'] + logic_mw:.4f}")


if __name__ == "__main__":
    try:
        main()
    except PowerError as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
