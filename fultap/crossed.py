# ===========================================================================
# crossed.py    Blocks' shortest benches at crossed corners
# ===========================================================================

import argparse
import datetime
import json
import math
import os
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

from fultap import parsing

CONFIG      = "corners/crossed.toml"
REFERENCE   = "signoff/fultap.toml"
CAUSES      = "corners/causes.toml"
OUT         = "build/crossed"
DOC         = "doc/crossed_corners.rst"
RESULTS     = "results.json"
WORKERS     = 3
BUDGET_MIN  = 180.0

# estimated CPU minutes of one run, for the budget
COST_MIN = {
    "startup":    2.5,
    "stability":  1.0,
    "sfdr":      15.0,
    "delay":     30.0,
}

# The NMOS against PMOS crossings bear on the switch drivers and the DAC code
# logic only.
LOGIC_BENCHES = ("delay", "sfdr")

# Short runs first, then the long ones, those most likely to fail ahead: the
# drivers' unequal edges, then the DAC tails with little headroom.
ORDER = [
    ("startup",   "ss_hv_cold"),
    ("startup",   "ff_lv_hot"),
    ("startup",   "ff_hv_cold"),
    ("startup",   "ss_bcs_cold"),
    ("startup",   "ff_wcs_hot"),
    ("stability", "ss_hv_cold"),
    ("stability", "ff_lv_hot"),
    ("stability", "ff_hv_cold"),
    ("stability", "ss_bcs_cold"),
    ("stability", "ff_wcs_hot"),
    ("delay",     "sf_lv_cold"),
    ("delay",     "fs_lv_cold"),
    ("sfdr",      "ss_bcs_cold"),
    ("sfdr",      "fs_lv_cold"),
    ("delay",     "ff_hv_cold"),
    ("delay",     "ss_hv_cold"),
    ("delay",     "ff_lv_hot"),
    ("sfdr",      "ss_hv_cold"),
    ("sfdr",      "ff_lv_hot"),
    ("sfdr",      "sf_lv_cold"),
    ("sfdr",      "ff_hv_cold"),
    ("sfdr",      "ff_wcs_hot"),
    ("delay",     "ss_bcs_cold"),
    ("delay",     "ff_wcs_hot"),
]

# operating figures printed beside the rows, with their column titles
EXTRA_FIGURES = {
    "startup":   [("ibias_ua", "IB0 (µA)"), ("tail_vsd_v", "DAC tail Vsd (V)"), ("sum_cm_v", "SUM CM (V)"),
                  ("vocm_v", "VOCM (V)")],
    "stability": [("ibias_ua", "IBT (µA)"), ("ugf_dm_mhz", "DM unity gain (MHz)"), ("out_cm_v", "Output CM (V)")],
    "sfdr":      [("sfdr_spur_mhz", "Worst spur (MHz)")],
    "delay":     [("window_frames", "Frames"), ("error_max_ns", "Delay error (ns)")],
}

NUMBER    = parsing.NUMBER
VERDICT   = re.compile(rf"^row (\w+), (met|missed) on the ([\w -]+?): ({NUMBER}) (\S+) \(at (least|most) ({NUMBER})\) at (\S+)$")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.+)$")


class CrossedError(Exception):
    """An input that cannot be read, so no verdict can rest on it."""


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

@dataclass
class Row:
    name:   str
    figure: str
    bound:  str
    limit:  float
    unit:   str


@dataclass
class RowResult:
    row:     str
    figure:  str
    limit:   str
    value:   float | None
    unit:    str
    status:  str
    reason:  str = ""
    netlist: str = ""


@dataclass
class RunResult:
    bench:    str
    crossing: str
    status:   str
    reason:   str = ""
    rows:     list = field(default_factory=list)
    figures:  dict = field(default_factory=dict)
    cpu_s:    float | None = None
    started:  str = ""
    finished: str = ""
    seed:     str = ""


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def load_config(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrossedError(f"cannot read {path}: {error.strerror}") from None
    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CrossedError(f"{path} is not TOML: {error}") from None
    corners = config.get("corner", [])
    if not corners:
        raise CrossedError(f"{path} names no corner")
    names = [corner.get("name") for corner in corners]
    if None in names or len(set(names)) != len(names):
        raise CrossedError(f"{path} has a corner without a name or two of one name")
    benches = {bench.get("name") for bench in config.get("bench", [])}
    rows = []
    for spec in config.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench not in benches or not figure:
            raise CrossedError(f"row {spec.get('name')} reads {spec.get('figure')!r}, which no bench of {path} prints")
        if ("min" in spec) == ("max" in spec):
            raise CrossedError(f"row {spec['name']} needs exactly one of min and max")
        bound = "min" if "min" in spec else "max"
        rows.append(Row(spec["name"], spec["figure"], bound, float(spec[bound]), spec.get("unit", "")))
    return corners, rows


def drift(mine, locked):
    """Cells and benches of two configurations that differ, bench time-outs aside."""
    def entries(config, key):
        return {entry.get("name"): {name: value for name, value in entry.items() if name != "minutes"}
                for entry in config.get(key, [])}
    differences = []
    for key in ("cell", "bench"):
        ours, theirs = entries(mine, key), entries(locked, key)
        for name in sorted(set(ours) | set(theirs), key=str):
            if ours.get(name) != theirs.get(name):
                differences.append(f"{key} {name}")
    return differences


def check_drift(path, reference):
    try:
        mine = tomllib.loads(Path(path).read_text())
        locked = tomllib.loads(Path(reference).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossedError(f"cannot compare {path} with {reference}: {error}") from None
    differences = drift(mine, locked)
    if differences:
        raise CrossedError(f"{path} no longer holds the cells and benches of {reference}: " + ", ".join(differences))


def drawn_cells(path):
    """Cells that the configuration simulates from their layout."""
    config = tomllib.loads(Path(path).read_text())
    return [cell["name"] for cell in config.get("cell", []) if "layout" in cell]


def plan(corners, rows, order=ORDER):
    """The (bench, crossing) pairs to run, in order."""
    by_name = {corner["name"]: corner for corner in corners}
    row_benches = {row.figure.split(".")[0] for row in rows}
    wanted = []
    for corner in corners:
        logic_only = corner.get("process") in ("sf", "fs")
        for bench in sorted(row_benches):
            if not logic_only or bench in LOGIC_BENCHES:
                wanted.append((bench, corner["name"]))
    for bench, crossing in order:
        if crossing not in by_name or bench not in row_benches:
            raise CrossedError(f"the run order names {bench} at {crossing}, which the configuration lacks")
    missing = [pair for pair in wanted if pair not in order]
    if missing:
        raise CrossedError("the run order lacks " + ", ".join(f"{bench} at {crossing}" for bench, crossing in missing))
    return [pair for pair in order if pair in wanted]


def select(pairs, only):
    """The pairs that --only names, by bench or by bench/crossing."""
    if not only:
        return list(pairs)
    wanted = [entry.strip() for entry in only.split(",") if entry.strip()]
    chosen = [(bench, crossing) for bench, crossing in pairs
              if bench in wanted or f"{bench}/{crossing}" in wanted]
    known = {bench for bench, _ in pairs} | {f"{bench}/{crossing}" for bench, crossing in pairs}
    unknown = [entry for entry in wanted if entry not in known]
    if unknown:
        raise CrossedError("--only names no planned run: " + ", ".join(unknown))
    return chosen


def load_causes(path):
    """Analysed causes of failures, keyed 'bench/crossing'."""
    if not Path(path).exists():
        return {}
    try:
        causes = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossedError(f"{path} is not TOML: {error}") from None
    for key, text in causes.items():
        if key.count("/") != 1 or not isinstance(text, str):
            raise CrossedError(f"{path}: '{key}' must be 'bench/crossing' with a text")
    return causes


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def parse_figures(text):
    """Every 'name = number' line, names in lower case; later lines win, as in the sign-off."""
    return parsing.figures(text.lower())


def parse_verdicts(stdout):
    """Row verdicts that signoff sim printed. A 'row' line of any other form is an error."""
    verdicts = {}
    for line in stdout.splitlines():
        if not line.startswith("row "):
            continue
        match = VERDICT.match(line)
        if match:
            verdicts[match[1]] = {"status": match[2], "netlist": match[3], "value": float(match[4]),
                                  "unit": match[5], "bound": "min" if match[6] == "least" else "max",
                                  "limit": float(match[7]), "corner": match[8]}
            continue
        match = UNMEASURED.match(line)
        if match:
            verdicts[match[1]] = {"status": "failed", "reason": match[2]}
            continue
        raise CrossedError(f"unparsed verdict line: {line}")
    return verdicts


def limit_text(row):
    return f"{'≥' if row.bound == 'min' else '≤'} {row.limit:g} {row.unit}".rstrip()


def judge(bench, crossing, rows, stdout, figures):
    """Row results of one run from signoff's verdicts, checked against the figures and limits."""
    verdicts = parse_verdicts(stdout)
    results = []
    for row in rows:
        if row.figure.split(".")[0] != bench:
            continue
        name = row.figure.split(".", 1)[1]
        verdict = verdicts.get(row.name)
        if verdict is None:
            results.append(RowResult(row.name, name, limit_text(row), None, row.unit, "failed",
                                     "signoff printed no verdict for this row"))
            continue
        if verdict["status"] == "failed":
            results.append(RowResult(row.name, name, limit_text(row), None, row.unit, "failed", verdict["reason"]))
            continue
        if verdict["corner"] != crossing:
            raise CrossedError(f"row {row.name} was judged at {verdict['corner']}, not at {crossing}")
        if verdict["bound"] != row.bound or not math.isclose(verdict["limit"], row.limit):
            raise CrossedError(f"row {row.name} was judged against a limit other than the configuration's")
        value = verdict["value"]
        if name.lower() in figures and not math.isclose(figures[name.lower()], value, rel_tol=1e-4, abs_tol=1e-9):
            raise CrossedError(f"row {row.name}: signoff judged {value:g}, the run printed {figures[name.lower()]:g}")
        met = value >= row.limit if row.bound == "min" else value <= row.limit
        if met != (verdict["status"] == "met"):
            raise CrossedError(f"row {row.name}: signoff says {verdict['status']} for {value:g} against {limit_text(row)}")
        results.append(RowResult(row.name, name, limit_text(row), value, row.unit, verdict["status"],
                                 netlist=verdict["netlist"]))
    if not results:
        raise CrossedError(f"no row of the configuration reads bench {bench}")
    return results


def first_fault(stdout, bench, crossing):
    """signoff's reason for a run that gave no value, from its 'BENCH CORNER: ...' line."""
    match = re.search(rf"(?m)^{re.escape(bench)} {re.escape(crossing)}: (.+)$", stdout)
    if match and "=" not in match[1].split(",")[0]:
        return match[1]
    return ""


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "(nothing)"


def run_status(rows):
    if any(row.status == "failed" for row in rows):
        return "failed"
    return "missed" if any(row.status == "missed" for row in rows) else "met"


def read_run(folder, bench, crossing):
    """Figures and seed from a run folder that signoff sim left."""
    run = Path(folder) / "spec" / bench / crossing
    texts = [(run / name).read_text(errors="replace") for name in ("run.log", "post.log") if (run / name).exists()]
    figures = parse_figures("\n".join(texts))
    seed = ""
    deck = run / "run.sp"
    if deck.exists():
        match = re.search(r"(?im)^\.option\b.*\bseed=(\d+)", deck.read_text(errors="replace"))
        seed = match[1] if match else ""
    return figures, seed


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def stamp():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


class Runner:
    def __init__(self, config, rows, out, workers, budget_min, deadline):
        self.config, self.rows, self.out = config, rows, Path(out)
        self.workers, self.budget_min, self.deadline = workers, budget_min, deadline
        self.lock = threading.Lock()
        self.running = {}
        self.results = []
        self.stopped = False

    def spent_min(self):
        done = sum(result.cpu_s or 0 for result in self.results) / 60
        return done + sum(COST_MIN[bench] for bench, _ in self.running.values())

    def execute(self, bench, crossing):
        folder = self.out / bench / crossing
        log = self.out / "logs" / f"{bench}_{crossing}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        result = RunResult(bench, crossing, "failed", started=stamp())
        command = ["signoff", "sim", self.config, bench, "--corner", crossing, "--out", str(folder)]
        try:
            with open(log, "w") as stream:
                process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            result.reason = f"signoff could not start: {error.strerror}"
            result.finished = stamp()
            return result
        with self.lock:
            self.running[process.pid] = (bench, crossing)
        _, status, usage = os.wait4(process.pid, 0)
        with self.lock:
            self.running.pop(process.pid, None)
        result.finished = stamp()
        result.cpu_s = usage.ru_utime + usage.ru_stime
        stdout = log.read_text(errors="replace")
        if self.stopped:
            result.reason = "stopped at the deadline"
            return result
        if os.WIFSIGNALED(status):
            result.reason = f"signoff ended by signal {os.WTERMSIG(status)}"
            return result
        try:
            result.figures, result.seed = read_run(folder, bench, crossing)
            rows = judge(bench, crossing, self.rows, stdout, result.figures)
        except CrossedError as error:
            result.reason = str(error)
            return result
        result.rows = [asdict(row) for row in rows]
        result.status = run_status(rows)
        if result.status == "failed":
            result.reason = first_fault(stdout, bench, crossing) or next(row.reason for row in rows if row.status == "failed")
            if all(row.value is None and "no verdict" in row.reason for row in rows):
                result.reason = f"signoff printed no verdict; its last line: {last_line(stdout)}"
        return result

    def stop_all(self):
        with self.lock:
            self.stopped = True
            groups = list(self.running)
        for pid in groups:
            try:
                os.killpg(pid, signal.SIGTERM)
            except ProcessLookupError:
                pass

    def run(self, pairs):
        pending = list(pairs)
        threads = []

        def work(bench, crossing):
            result = self.execute(bench, crossing)
            with self.lock:
                self.results.append(result)
            print(f"{bench} at {crossing}: {result.status}"
                  + (f" ({result.reason})" if result.reason else "")
                  + (f", {result.cpu_s:.0f} s CPU" if result.cpu_s is not None else ""), flush=True)

        while pending or any(thread.is_alive() for thread in threads):
            now = datetime.datetime.now(datetime.timezone.utc)
            if self.deadline and now >= self.deadline:
                self.stop_all()
                break
            threads = [thread for thread in threads if thread.is_alive()]
            while pending and len(threads) < self.workers:
                bench, crossing = pending[0]
                with self.lock:
                    over_budget = self.spent_min() + COST_MIN[bench] > self.budget_min
                late = self.deadline and now + datetime.timedelta(minutes=COST_MIN[bench]) > self.deadline
                if over_budget or late:
                    reason = "the core-minute budget" if over_budget else "the deadline"
                    with self.lock:
                        self.results.append(RunResult(bench, crossing, "not run", f"not started: {reason}"))
                    pending.pop(0)
                    continue
                pending.pop(0)
                thread = threading.Thread(target=work, args=(bench, crossing))
                thread.start()
                threads.append(thread)
            time.sleep(2)
        for thread in threads:
            thread.join()
        return self.results


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def corner_row(corner):
    passives = corner.get("res", "typical")
    if passives != "typical" and corner.get("cap", passives) != passives:
        passives = f"R {passives}, C {corner['cap']}"
    return [corner["name"], corner.get("process", "tt"), f"{corner['vdd']:.2f} V", f"{corner['temp']:g} °C", passives]


def number(value):
    return "" if value is None else f"{value:.4g}"


def netlist_sentence(drawn):
    if not drawn:
        return "Every cell is simulated from its schematic."
    names = " and ".join(drawn) if len(drawn) < 3 else ", ".join(drawn[:-1]) + " and " + drawn[-1]
    return (f"The cells {names} are simulated from their extracted layouts in every bench that holds them, "
            "and the other cells from their schematics.")


def render(corners, results, started, causes, drawn=()):
    ran = [result for result in results if result.status != "not run"]
    cpu_min = sum(result.cpu_s or 0 for result in results) / 60
    lines = [
        ".. " + "=" * 75,
        ".. crossed_corners.rst    Blocks at crossed supply, temperature and process",
        ".. " + "=" * 75,
        "",
        "============================",
        "FULTAP crossed-corner checks",
        "============================",
        "",
        "1. Crossings",
        "============",
        "",
        "Each block was run on its shortest bench at crossings of the supply (1.08 to 1.32 V) and temperature "
        "(-20 to 85 °C) ranges that the three sign-off corners leave out, against the limits of the sign-off rows. "
        f"The runs were made by ``python3 corners/crossed.py``, which ``make crossed`` calls, {started}, "
        "on the netlists of the working tree at the time of each run: "
        f"{len(ran)} of {len(results)} planned runs ran, one ngspice thread each, for {cpu_min:.0f} CPU minutes "
        f"in all, with the sign-off's fixed seed. {netlist_sentence(list(drawn))} "
        "The crossings below were used; VDDD equals VDDA at each.",
        "",
    ]
    lines += list_table(["Crossing", "MOS", "Supply", "Temperature", "Resistors and capacitors"],
                        [corner_row(corner) for corner in corners], [16, 8, 10, 14, 22])

    lines += ["2. Results", "==========", "",
              "The table lists each row of each run with its limit, its figure and its status. "
              "A run that gave no figure is listed as failed with signoff's reason; a run that was never started "
              "is listed as not run.", ""]
    table = []
    for result in results:
        if result.rows:
            for row in result.rows:
                status = row["status"] if row["status"] != "failed" else f"failed: {row['reason']}"
                table.append([result.bench, result.crossing, row["figure"], row["limit"],
                              f"{number(row['value'])} {row['unit']}".strip(), status])
        else:
            table.append([result.bench, result.crossing, "", "", "", f"{result.status}: {result.reason}"])
    lines += list_table(["Bench", "Crossing", "Figure", "Limit", "Value", "Status"], table, [10, 14, 16, 10, 12, 38])

    delay_runs = [result for result in results if result.bench == "delay" and result.figures]
    if delay_runs:
        lines += ["3. Delay cell gain against delay code", "=====================================", "",
                  "The delay bench fits the tap gain at each delay code at full scale. The droop is the gain at "
                  "code 0 over that at code 4, so a positive droop is gain lost over the longer hold, and the "
                  "window counts are those of the same run.", ""]
        table = []
        for result in delay_runs:
            gains = [result.figures.get(f"gain{code}_db") for code in range(5)]
            droop = result.figures.get("droop_db")
            if droop is None and None not in (gains[0], gains[4]):
                droop = gains[0] - gains[4]
            table.append([result.crossing, *(number(gain) for gain in gains), number(droop),
                          number(result.figures.get("window_bad_frames")), number(result.figures.get("window_overlaps"))])
        lines += list_table(["Crossing", "Code 0 (dB)", "Code 1", "Code 2", "Code 3", "Code 4", "Droop (dB)",
                             "Bad frames", "Overlaps"], table, [14, 10, 8, 8, 8, 8, 10, 8, 8])

    section = 4 if delay_runs else 3
    title = f"{section}. Operating figures and run cost"
    lines += [title, "=" * len(title), "",
              "The tables below give further figures of the same runs, which show the operating point behind "
              "the rows, and the CPU time of each run.", ""]
    for bench, extras in EXTRA_FIGURES.items():
        runs = [result for result in results if result.bench == bench and result.cpu_s is not None]
        if not runs:
            continue
        lines += [f"The {bench} runs gave the following.", ""]
        table = [[result.crossing, *(number(result.figures.get(name)) for name, _ in extras), f"{result.cpu_s:.0f}"]
                 for result in runs]
        lines += list_table(["Crossing", *(header for _, header in extras), "CPU (s)"], table,
                            [14, *([12] * len(extras)), 8])
    section += 1

    faults = [result for result in results if result.status in ("failed", "missed")]
    title = f"{section}. Failures"
    lines += [title, "=" * len(title), ""]
    if not faults:
        lines += ["No run that was started failed or missed a row.", ""]
    else:
        lines += ["Each run that failed or missed a row is listed with its cause, where it has been analysed.", ""]
        table = []
        for result in faults:
            reason = result.reason or "; ".join(f"{row['row']} missed" for row in result.rows if row["status"] == "missed")
            table.append([result.bench, result.crossing, reason,
                          causes.get(f"{result.bench}/{result.crossing}", "not analysed yet")])
        lines += list_table(["Bench", "Crossing", "What was seen", "Cause and fix"], table, [10, 14, 38, 38])
    not_run = [result for result in results if result.status == "not run"]
    if not_run:
        lines += ["The following runs were not started, so the table gives no figure for them: "
                  + ", ".join(f"{result.bench} at {result.crossing}" for result in not_run) + ".", ""]
    return "\n".join(lines).rstrip() + "\n"


def save_results(path, started, results):
    data = {"started": started, "runs": [asdict(result) for result in results]}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1))


def load_results(path):
    try:
        data = json.loads(Path(path).read_text())
        return data["started"], [RunResult(**run) for run in data["runs"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CrossedError(f"cannot read the results in {path}: {error}") from None


def merge_results(loaded, pairs):
    """One result a planned run from several invocations, a run that was started ahead of one that was not."""
    chosen = {}
    for _, results in loaded:
        for result in results:
            key = (result.bench, result.crossing)
            held = chosen.get(key)
            if held is None or held.status == "not run" and (result.status != "not run" or "left out" in held.reason):
                chosen[key] = result
    missing = [pair for pair in pairs if pair not in chosen]
    if missing:
        raise CrossedError("the results lack " + ", ".join(f"{bench} at {crossing}" for bench, crossing in missing))
    started = min(started for started, _ in loaded)
    return started, [chosen[pair] for pair in pairs]


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossed.py", description="Shortest bench of each block at crossed corners")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT, help="with --doc-only, folders with commas between them")
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--causes", default=CAUSES)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--budget", type=float, default=BUDGET_MIN, help="CPU minutes")
    parser.add_argument("--deadline", help="UTC time HH:MM after which no run goes on")
    parser.add_argument("--only", help="bench or bench/crossing entries, with commas between them; the rest is not run")
    parser.add_argument("--doc-only", action="store_true", help="write the document from the last results")
    args = parser.parse_args(argv)

    try:
        corners, rows = load_config(args.config)
        pairs = plan(corners, rows)
        causes = load_causes(args.causes)
        results_path = Path(args.out) / RESULTS
        if args.doc_only:
            loaded = [load_results(Path(folder) / RESULTS) for folder in args.out.split(",")]
            started, results = merge_results(loaded, pairs)
            if len(loaded) > 1:
                started = f"in {len(loaded)} invocations, the first started {started}"
            else:
                started = f"started {started}"
        else:
            check_drift(args.config, REFERENCE)
            deadline = None
            if args.deadline:
                hour, minute = (int(part) for part in args.deadline.split(":"))
                now = datetime.datetime.now(datetime.timezone.utc)
                deadline = now.replace(hour=hour, minute=minute, second=0, microsecond=0)
                if deadline <= now:
                    raise CrossedError(f"the deadline {args.deadline} UTC has passed")
            chosen = select(pairs, args.only)
            started = stamp()
            runner = Runner(args.config, rows, args.out, args.workers, args.budget, deadline)
            finished = runner.run(chosen)
            finished += [RunResult(bench, crossing, "not run", "left out of this invocation")
                         for bench, crossing in pairs if (bench, crossing) not in chosen]
            order = {pair: index for index, pair in enumerate(pairs)}
            results = sorted(finished, key=lambda result: order[(result.bench, result.crossing)])
            results += [RunResult(bench, crossing, "not run", "not started: the deadline")
                        for bench, crossing in pairs if (bench, crossing) not in {(r.bench, r.crossing) for r in results}]
            save_results(results_path, started, results)
            started = f"started {started}"
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1

    Path(args.doc).write_text(render(corners, results, started, causes, drawn_cells(args.config)))
    bad = [result for result in results if result.status != "met"]
    print(f"crossed: {len(results) - len(bad)} of {len(results)} runs met every row; see {args.doc}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
