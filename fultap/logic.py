# ===========================================================================
# logic.py    Logic bench: phase generator testbench and reset test
# ===========================================================================

import os
import re
import sys
from pathlib import Path

from fultap import model_run, ngspice, parsing

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "fultap_phase.sv"

# top module, source and the figure it prints
BENCHES = (
    ("fultap_phase_tb",       ROOT / "benches" / "fultap_phase_tb.sv",       "failures"),
    ("fultap_phase_reset_tb", ROOT / "benches" / "fultap_phase_reset_tb.sv", "unknown_outputs"),
)


class LogicError(RuntimeError):
    """A testbench that did not compile, did not finish or printed no count."""


def count(text, name):
    """The count N of the one line 'name = N' in a testbench's output."""
    try:
        value = parsing.figure(text, name, repeat="single")
    except parsing.ParseError as error:
        raise LogicError(str(error)) from error
    if value < 0 or not value.is_integer():
        raise LogicError(f"'{name} = {value:g}' is not a count")
    return int(value)


def run(top, source, folder, minutes=5):
    """Compile one testbench with the RTL into folder, run it, and return its output."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{top}.log"
    try:
        binary = model_run.compile_vvp([source, RTL], folder / f"{top}.vvp", top=top, log=log, minutes=minutes)
        done = model_run.run_vvp(binary, folder, minutes=minutes)
    except model_run.ModelError as error:
        raise LogicError(f"{top}: {error}") from error

    text = log.read_text() + done.stdout + done.stderr
    log.write_text(text)
    if done.returncode:
        raise LogicError(f"{top}: vvp exited with {done.returncode}; see {log}")

    # Icarus reports some run-time errors and carries on with exit code 0.
    if re.search(r"(?im)^\s*(error|fatal|internal error)\b", text):
        raise LogicError(f"{top}: the simulator reported an error; see {log}")
    return text


def folder():
    return Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())


def main():
    figures = {}
    for top, source, name in BENCHES:
        text = run(top, source, folder())
        sys.stdout.write(text)
        figures[name] = count(text, name)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    ngspice.command_main(main, "logic", LogicError)
