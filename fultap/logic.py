# ===========================================================================
# logic.py    Logic bench: phase generator testbench and reset test
# ===========================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from fultap import ngspice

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
    lines = re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=(.*)$", text)
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} lines '{name} = N' where one was expected")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"'{name} = {value}' is not a count")
    return int(value)


def run(top, source, folder, minutes=5):
    """Compile one testbench with the RTL into folder, run it, and return its output."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    commands = (["iverilog", "-g2012", "-s", top, "-o", str(binary), str(source), str(RTL)],
                ["vvp", "-n", str(binary)])

    text = ""
    for command in commands:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
        except FileNotFoundError as error:
            raise LogicError(f"{top}: {command[0]} is not installed") from error
        except subprocess.TimeoutExpired as error:
            raise LogicError(f"{top}: {command[0]} ran past {minutes} minutes") from error
        text += done.stdout + done.stderr
        log.write_text(text)
        if done.returncode:
            raise LogicError(f"{top}: {command[0]} exited with {done.returncode}; see {log}")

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
