# ===========================================================================
# model.py    Runs the real-number canceller model under Icarus
# ===========================================================================

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/fultap_model.sv", ROOT / "model/fultap_model_run.sv"]

# bench channels: (gain in full-scale units, delay after the code-0 latency in ns)
CHANNEL_A = ((0.80, 1.4), (-0.45, 7.9))
CHANNEL_B = ((0.60, 4.4), (0.30, 10.9))


class ModelError(RuntimeError):
    """The model did not run or gave no answer."""


@dataclass
class Pick:
    delay_codes: list
    weight_codes: list
    figures: dict


def build(folder):
    """Compile the model into folder; returns the .vvp path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "fultap_model.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)], capture_output=True, text=True)
    if run.returncode:
        raise ModelError(f"iverilog: {run.stderr.strip()}")
    return target


def write_parameters(path, taps, channel, trims=(8, 8, 8, 8), fit_mhz=10.0, grid=(0.25, 20.0, 0.25)):
    """taps: five (gain, delay_ns) pairs, one per delay code, at full-scale code."""
    if len(taps) != 5:
        raise ModelError("the model needs one response per delay code 0 to 4")
    lines = [f"tap {code} {gain:.8g} {delay:.8g}" for code, (gain, delay) in enumerate(taps)]
    lines += [f"trim {tap} {code}" for tap, code in enumerate(trims)]
    lines += [f"path {gain:.8g} {delay:.8g}" for gain, delay in channel]
    lines += [f"grid {grid[0]:g} {grid[1]:g} {grid[2]:g}", f"fit {fit_mhz:g}"]
    Path(path).write_text("\n".join(lines) + "\n")


def pick(folder, taps, channel, **options):
    folder = Path(folder)
    program = build(folder)
    parameters = folder / "model_parameters.txt"
    write_parameters(parameters, taps, channel, **options)
    run = subprocess.run(["vvp", "-n", str(program), f"+params={parameters}"], capture_output=True, text=True,
                         env={**os.environ, "IVERILOG_DUMPER": "none"})
    return parse(run.stdout, run.returncode)


def parse(text, returncode=0):
    delays, weights, figures = {}, {}, {}
    for line in text.splitlines():
        if match := re.fullmatch(r"tap (\d) dsel (-?\d+) code (-?\d+)", line.strip()):
            delays[int(match[1])], weights[int(match[1])] = int(match[2]), int(match[3])
        elif match := re.fullmatch(r"(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)", line.strip()):
            figures[match[1]] = float(match[2])
    if returncode or sorted(delays) != [0, 1, 2, 3] or "cancel_10mhz_db" not in figures:
        raise ModelError(f"model gave no complete answer:\n{text}")
    return Pick([delays[t] for t in range(4)], [weights[t] for t in range(4)], figures)
