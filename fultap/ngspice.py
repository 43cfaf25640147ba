# ===========================================================================
# ngspice.py    Deck assembly and batch runs for command benches
# ===========================================================================

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice lines that void a run
FAILURES = re.compile(r"(?im)^.*(error|timestep too small|no convergence|"
                      r"gmin stepping failed|source stepping failed|simulation interrupted|"
                      r"could not find|unknown subckt|fatal|mismatched).*$")
BENIGN = re.compile(r"(?i)(warning: redefinition|no error|errors? *= *0)")


class SimulationError(RuntimeError):
    """An ngspice run that failed or left a figure unmeasured."""


# ---------------------------------------------------------------------------
# Environment from the sign-off command
# ---------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


# ---------------------------------------------------------------------------
# Deck assembly
# ---------------------------------------------------------------------------

def _inline(path, seen):
    """The deck text with the project's own .includes written out."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"""(?i)\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if not match:
            lines.append(line)
            continue
        name = match[1].replace("$ROOT", str(ROOT))
        other = next((candidate for candidate in (path.parent / name, ROOT / name) if candidate.exists()), None)
        if other is None:
            raise SimulationError(f"{path}: cannot find include {name}")
        if other.resolve() not in seen:
            seen.add(other.resolve())
            lines += _inline(other, seen)
    return lines


def _drop_subcircuits(lines, names):
    """Take out the deck's own copies of the cells that signoff supplies."""
    kept, skipping = [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        elif skipping and words and words[0].lower() == ".ends":
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    return kept


def assemble(deck, folder, overrides=(), netlist=None, header=None, options="", control=(), extra=()):
    """One runnable deck: title, corner header, signoff's cells, the bench, then overrides.

    control lines go first in the deck's .control block, where the circuit is
    already read but nothing has run; extra lines (sources a bench writes)
    follow the deck's circuit."""
    env = environment() if netlist is None or header is None else {}
    header = header or env["SIGNOFF_HEADER"]
    netlist = netlist or env["SIGNOFF_NETLIST"]
    cells = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}
    if not cells:
        raise SimulationError(f"{netlist} defines no cell")

    deck = Path(deck) if Path(deck).is_absolute() else ROOT / deck
    lines = _inline(deck, {deck.resolve()})
    title, body = lines[0], _drop_subcircuits(lines[1:], cells)
    body = [line.replace("$ROOT", str(ROOT)) for line in body if line.strip().lower() != ".end"]

    # ngspice lowers the case of a sim_args path, so the .vvp is linked into the run folder
    text = "\n".join(body)
    for number, match in enumerate(re.finditer(r'sim_args\s*=\s*\[\s*"([^"]+)"', text)):
        link = Path(folder) / f"cosim{number}.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(Path(match[1]).resolve())
        text = text.replace(match[0], f'sim_args=["./{link.name}"')

    if control:
        opening = re.search(r"(?im)^\.control\s*$", text)
        if not opening:
            raise SimulationError(f"{deck}: no .control block for {len(control)} control lines")
        text = text[:opening.end()] + "\n" + "\n".join(control) + text[opening.end():]

    parameters = [f".param {name}={value}" for name, value in overrides]
    if options:
        parameters.append(f".option {options}")
    return "\n".join([title, f".include {header}", f".include {netlist}", text, *extra, *parameters, ".end", ""])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(deck, folder, name, overrides=(), minutes=100, netlist=None, options="", control=(), extra=()):
    """Run deck in folder as NAME.sp; returns the log text. Raises on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.sp"
    script.write_text(assemble(deck, folder, overrides, netlist=netlist, options=options, control=control, extra=extra))
    log = folder / f"{name}.log"
    started = time.time()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", script.name], cwd=folder, capture_output=True, text=True,
                                timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    failures = [match[0].strip() for match in FAILURES.finditer(text) if not BENIGN.search(match[0])]
    if result.returncode or failures:
        raise SimulationError(f"{name}: ngspice failed ({'; '.join(failures[:3]) or 'exit ' + str(result.returncode)}); see {log}")
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
    print(f"{name}: ngspice {time.time() - started:.0f} s, CPU {cpu:.0f} s")
    return text


def command_main(main, label, *errors):
    """A command bench's entry: a failed run or measurement prints one line and exits 1."""
    try:
        main()
    except (SimulationError, *errors) as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
