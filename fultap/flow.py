# ===========================================================================
# flow.py    Phase generator flow, routed timing and clock-to-output
# ===========================================================================

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from fultap import parsing
from fultap.windows import BRACKET

ROOT = Path(__file__).resolve().parent.parent
RUN_FLOW = ROOT / "flow" / "run_flow.sh"
STA_CORNER = ROOT / "flow" / "sta_corner.tcl"
SDC = ROOT / "flow" / "fultap_phase.sdc"
DESIGN = "fultap_phase"
PLATFORM = "ihp-sg13g2"

# Liberty and wiring capacitance scale of each corner. The kit's OpenRCX rules
# are nominal, so the slow corner takes 12 % more capacitance and the fast one
# 12 % less, as sign-off does with these rules.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}

# detailed-route metrics counted as violations
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    """A flow step or timing run that failed, or a report that could not be read."""


def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def liberty(name):
    return flow_home() / "platforms" / PLATFORM / "lib" / name


def spice_time_ns(text):
    """A SPICE time such as 0.42n or 420p, in ns."""
    try:
        return 1e9 * parsing.spice_number(text, unit="s")
    except parsing.ParseError as error:
        raise FlowError(f"'{text}' is not a time") from error


def bracket_ns():
    """The co-simulation's clock-to-output bracket, shortest and longest, in ns."""
    return spice_time_ns(BRACKET["short"]), spice_time_ns(BRACKET["long"])


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def outputs(folder):
    """The routed design's files in a flow folder."""
    folder = Path(folder).resolve()
    results = folder / "results" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    return {
        "netlist": results / "6_final.v",
        "spef": results / "6_final.spef",
        "gds": results / "6_final.gds",
        "route_metrics": logs / "5_2_route.json",
    }


def run_flow(folder, minutes=30):
    """Run the stock flow from RTL to routed GDS into folder and return its outputs."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "flow.log"
    try:
        with log.open("w") as stream:
            done = subprocess.run(["bash", str(RUN_FLOW), str(folder)], cwd=ROOT, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"the flow ran past {minutes} minutes; see {log}") from error
    if done.returncode:
        raise FlowError(f"the flow exited with {done.returncode}; see {log}")

    files = outputs(folder)
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise FlowError(f"the flow left no {', '.join(missing)}")
    return files


def route_violations(text):
    """Detailed-route DRC errors and antenna violations from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}") from error
    counts = {}
    for name in ROUTE_METRICS:
        value = metrics.get(name) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics hold no count {name}")
        counts[name] = value
    return counts


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def scaled_spef(text, scale):
    """The SPEF with its capacitance unit multiplied by scale."""
    match = re.search(r"(?m)^\*C_UNIT\s+(" + NUMBER + r")\s+(\w+)\s*$", text)
    if not match:
        raise FlowError("the SPEF has no *C_UNIT line")
    line = f"*C_UNIT {float(match[1]) * scale:g} {match[2]}"
    return text[:match.start()] + line + text[match.end():]


def time_corner(files, corner, folder, minutes=10):
    """Time the routed design at one corner in its own OpenSTA session; return the report."""
    library, scale = CORNERS[corner]
    folder = Path(folder)
    spef = folder / f"6_final_{corner}.spef"
    spef.write_text(scaled_spef(files["spef"].read_text(), scale))
    env = {**os.environ, "LIBERTY": str(liberty(library)), "NETLIST": str(files["netlist"]),
           "SDC": str(SDC), "SPEF": str(spef)}
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(STA_CORNER)], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError as error:
        raise FlowError("sta is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"sta at {corner} ran past {minutes} minutes") from error
    report = folder / f"sta_{corner}.txt"
    report.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FlowError(f"sta at {corner} exited with {done.returncode}; see {report}")
    if re.search(r"(?m)^(Error|Warning|\[ERROR|\[WARNING)", done.stdout + done.stderr):
        raise FlowError(f"sta at {corner} reported an error or a warning; see {report}")
    return done.stdout


def slacks(text):
    """Worst setup and hold slack in ns from a corner's report."""
    found = {}
    for name in ("setup_slack", "hold_slack"):
        lines = re.findall(rf"(?m)^{name} (.*)$", text)
        if len(lines) != 1 or not re.fullmatch(NUMBER, lines[0].strip()):
            raise FlowError(f"the timing report holds no single '{name} NUMBER' line")
        found[name] = float(lines[0])
    return found


def electrical_violations(text):
    """Pins that break Liberty's slew, capacitance or fanout limit, from a corner's report."""
    match = re.search(r"(?ms)^electrical violators begin$(.*?)^electrical violators end$", text)
    if not match:
        raise FlowError("the timing report has no list of electrical violators")
    count = 0
    for line in match[1].splitlines():
        line = line.strip()
        if not line or line.startswith("---") or line in ("max slew", "max capacitance", "max fanout") \
                or line.startswith("Pin "):
            continue
        if not line.endswith("(VIOLATED)"):
            raise FlowError(f"unread line in the electrical violators: '{line}'")
        count += 1
    return count


def clock_to_output(text):
    """Clock-to-output of each reported path, as (endpoint, 'min' or 'max', ns).

    A path counts from the clock edge that launches it at the clk port, so the
    tree, the flip-flop and the output buffer are all inside the figure.
    """
    paths = []
    for block in re.split(r"(?m)^Startpoint: ", text)[1:]:
        endpoint = re.search(r"(?m)^Endpoint: (\S+) \(output port", block)
        kind = re.search(r"(?m)^Path Type: (min|max)$", block)
        edge = re.search(r"(?m)^\s*(" + NUMBER + r")\s+(" + NUMBER + r")\s+clock \S+ \((?:rise|fall) edge\)$", block)
        # the arrival of the data path, and the same again in the slack sum
        arrival = re.findall(r"(?m)^\s*(" + NUMBER + r")\s+data arrival time$", block)
        if not (endpoint and kind and edge) or len(arrival) != 2 or float(arrival[0]) != -float(arrival[1]):
            raise FlowError("a clock-to-output path lacks its endpoint, type, launching edge or arrival")
        paths.append((endpoint[1], kind[1], float(arrival[0]) - float(edge[2])))
    if not paths:
        raise FlowError("the timing report holds no path to an output")
    return paths


def output_range(paths, ports):
    """Shortest and longest clock-to-output over the paths; every port needs both kinds."""
    for port in ports:
        for kind in ("min", "max"):
            if not any(endpoint == port and found == kind for endpoint, found, _ in paths):
                raise FlowError(f"no {kind} path to {port}")
    shortest = min(delay for _, kind, delay in paths if kind == "min")
    longest = max(delay for _, kind, delay in paths if kind == "max")
    return shortest, longest


def outside_bracket(ranges, bracket):
    """Corners whose clock-to-output leaves the bracket at either end."""
    low, high = bracket
    return sum(1 for shortest, longest in ranges.values() if shortest < low or longest > high)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def output_ports():
    return [f"trk[{bit}]" for bit in range(5)] + [f"rel[{bit}]" for bit in range(20)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build").resolve() / "flow"
    start = time.monotonic()
    files = run_flow(folder)
    flow_minutes = (time.monotonic() - start) / 60

    route = route_violations(files["route_metrics"].read_text())
    figures, ranges, electrical = {}, {}, 0
    for corner in CORNERS:
        text = time_corner(files, corner, folder)
        found = slacks(text)
        electrical += electrical_violations(text)
        ranges[corner] = output_range(clock_to_output(text), output_ports())
        figures[f"setup_slack_{corner}_ns"] = found["setup_slack"]
        figures[f"hold_slack_{corner}_ns"] = found["hold_slack"]

    violations = sum(route.values()) + electrical
    print(f"drc_violations = {route['detailedroute__route__drc_errors']}")
    print(f"antenna_violations = {route['detailedroute__antenna__violating__nets']}")
    print(f"electrical_violations = {electrical}")
    print(f"violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"setup_slack_ns = {min(figures[f'setup_slack_{corner}_ns'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(figures[f'hold_slack_{corner}_ns'] for corner in CORNERS):.4f}")
    for corner, (shortest, longest) in ranges.items():
        print(f"tcq_{corner}_min_ns = {shortest:.4f}")
        print(f"tcq_{corner}_max_ns = {longest:.4f}")
    print(f"tcq_outside_bracket = {outside_bracket(ranges, bracket_ns())}")
    print(f"flow_minutes = {flow_minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
