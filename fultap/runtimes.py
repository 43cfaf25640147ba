# ===========================================================================
# runtimes.py    Minutes of each bench's runs in a sign-off run folder
# ===========================================================================
"""Sums the time of every run of a sign-off run, bench by bench.

    python3 -m fultap.runtimes build/signoff/fultap/spec [more spec folders]
    python3 -m fultap.runtimes --under build/signoff

With --under, every spec folder below the given folder is read (the
configurations' rows and the planted faults' reruns), and the total of all
of them closes the output.

signoff gives each run a folder BENCH/CORNER (BENCH/CORNER_sample_N for a
mismatch sample). It writes the netlist there first and the post-processing
log last, so a run lasts from the oldest to the newest file in its folder.
Each run is one ngspice thread, so on a machine that runs no more of them
than it has cores this wall time is also the run's CPU time.
"""

import sys
from dataclasses import dataclass
from pathlib import Path


class RuntimeFolderError(RuntimeError):
    """A run folder that gives no time."""


@dataclass
class Bench:
    name: str
    runs: int
    minutes: float
    longest: float
    longest_run: str


def run_minutes(folder):
    """Minutes from the oldest to the newest file in one run folder."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        raise RuntimeFolderError(f"{folder}: fewer than two files, so no run time")
    return (max(times) - min(times)) / 60


def benches(spec_folder):
    """One Bench per bench folder under spec_folder, longest summed time first."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise RuntimeFolderError(f"{spec_folder}: no such folder")
    found = []
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = {run.name: run_minutes(run) for run in sorted(bench.iterdir()) if run.is_dir()}
        if not runs:
            raise RuntimeFolderError(f"{bench}: no run folders")
        longest = max(runs, key=runs.get)
        found.append(Bench(bench.name, len(runs), sum(runs.values()), runs[longest], longest))
    if not found:
        raise RuntimeFolderError(f"{spec_folder}: no bench folders")
    return sorted(found, key=lambda entry: -entry.minutes)


def table(entries):
    """Markdown table of the benches and their total."""
    lines = ["| Bench | Runs | Minutes, summed | Longest run, minutes |", "|---|---|---|---|"]
    lines += [f"| {entry.name} | {entry.runs} | {entry.minutes:.1f} | {entry.longest:.1f} ({entry.longest_run}) |"
              for entry in entries]
    total = sum(entry.minutes for entry in entries)
    lines.append(f"| all | {sum(entry.runs for entry in entries)} | {total:.1f} | "
                 f"{max(entry.longest for entry in entries):.1f} |")
    return "\n".join(lines)


def spec_folders(top):
    """Every folder named spec below top, in name order."""
    found = sorted(path for path in Path(top).rglob("spec") if path.is_dir())
    if not found:
        raise RuntimeFolderError(f"{top}: no spec folders below it")
    return found


def main(argv):
    if len(argv) < 1 or argv == ["--under"]:
        sys.exit("usage: python3 -m fultap.runtimes SPEC_FOLDER [SPEC_FOLDER ...] | --under FOLDER")
    try:
        folders = spec_folders(argv[1]) if argv[0] == "--under" else [Path(name) for name in argv]
        total, runs = 0.0, 0
        for folder in folders:
            entries = benches(folder)
            total += sum(entry.minutes for entry in entries)
            runs += sum(entry.runs for entry in entries)
            print(f"{folder}\n\n{table(entries)}\n")
        print(f"all runs: {runs}, {total:.1f} core-minutes")
    except RuntimeFolderError as error:
        sys.exit(f"runtimes: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
