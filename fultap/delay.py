# ===========================================================================
# delay.py    Tap delay, gain, hold pole and window counts
# ===========================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

from fultap import schedule
from fultap.tone import MeasureError, delay_of, fit, post_main, read_columns

# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------

PERIOD_S        = schedule.PERIOD
FIRST_EDGE_S    = 1.025e-9
FRAME_PERIODS   = 5
TONE_HZ         = 5e6
CODES           = 5
RESET_S         = 10e-9
PATHS           = 5
HOLD_SAMPLE_S   = 0.5e-9

WAVE_FILE       = "delay_wave"
GATE_FILE       = "delay_gates"
WEIGHT_FILE     = "delay_weight_wave"
WEIGHTS         = (31, 8)
LOG_FILE        = "run.log"


# ---------------------------------------------------------------------------
# Switch windows
# ---------------------------------------------------------------------------

def intervals(time, value, threshold):
    """Open and close times of every stretch where value lies above threshold."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) > threshold
    edges = np.flatnonzero(above[1:] != above[:-1])
    crossings = []
    for index in edges:
        v0, v1 = value[index], value[index + 1]
        fraction = (threshold - v0) / (v1 - v0)
        crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    if above[0]:
        crossings.insert(0, time[0])
    if above[-1]:
        crossings.append(time[-1])
    return [(crossings[n], crossings[n + 1]) for n in range(0, len(crossings), 2)]


def measurement_spans(codes=CODES):
    """One window per delay code, as benches/delay.sp steps them."""
    return schedule.plan(["delay"] * (codes - 1)).windows


def frames(spans, period=PERIOD_S, first_edge=FIRST_EDGE_S, length=FRAME_PERIODS):
    """Whole frames of five clock periods, from a rising edge, inside each span."""
    result = []
    frame = length * period
    for start, stop in spans:
        edge = first_edge + math.ceil((start - first_edge) / period - 1e-9) * period
        while edge + frame <= stop + 1e-15:
            result.append((edge, edge + frame))
            edge += frame
    return result


def window_check(track, release, frame_list, start=0.0):
    """Frames where a path lacks exactly one track and one release window, and overlaps.

    track and release hold one list of (open, close) per path. Windows are
    counted by their opening time. Overlaps are searched after start.
    """
    bad_frames = 0
    for low, high in frame_list:
        for path_track, path_release in zip(track, release):
            opened = sum(low <= opening < high for opening, _ in path_track)
            released = sum(low <= opening < high for opening, _ in path_release)
            if opened != 1 or released != 1:
                bad_frames += 1
    overlaps = 0
    for path_track, path_release in zip(track, release):
        for t_open, t_close in path_track:
            for r_open, r_close in path_release:
                if max(t_open, r_open, start) < min(t_close, r_close):
                    overlaps += 1
    return bad_frames, overlaps


def windows(path, spans):
    """Frames, bad frames and overlaps of the gate file, with the bottom-plate and release windows."""
    gate_time, gates = read_columns(path, 3 * PATHS)
    threshold = 0.5 * max(np.max(gate) for gate in gates)
    track   = [intervals(gate_time, gate, threshold) for gate in gates[:PATHS]]
    bottom  = [intervals(gate_time, gate, threshold) for gate in gates[PATHS:2 * PATHS]]
    release = [intervals(gate_time, gate, threshold) for gate in gates[2 * PATHS:]]
    frame_list = frames(spans)
    bad_frames, overlaps = window_check(track, release, frame_list, start=RESET_S)
    bad_bottom, _ = window_check(bottom, release, frame_list)
    return len(frame_list), bad_frames + bad_bottom, overlaps, bottom, release


# ---------------------------------------------------------------------------
# Tone delay per code
# ---------------------------------------------------------------------------

def code_figures(time, output, reference, spans=None, frequency=TONE_HZ):
    """Delay and gain of output against reference, fitted over each span."""
    spans = measurement_spans() if spans is None else spans
    delays, gains = [], []
    for start, stop in spans:
        out = fit(time, output, frequency, start, stop - start, schedule.FRAME)
        ref = fit(time, reference, frequency, start, stop - start, schedule.FRAME)
        if abs(ref) == 0:
            raise MeasureError(f"no reference tone from {start:.4g} s")
        delays.append(delay_of(ref, out, frequency))
        gains.append(abs(out) / abs(ref))

    # an inverted tap shows up as half a tone period of delay
    if abs(delays[0]) > 0.25 / frequency:
        raise MeasureError(f"code 0 delay {delays[0] * 1e9:.2f} ns: the tap output is inverted")
    return delays, gains


def droop_db(gains):
    """Gain lost from code 0 to the last code, as held charge leaks over the longer holds."""
    return 20 * math.log10(gains[0] / gains[-1])


def delay_error(delays, period=PERIOD_S):
    """Worst |delay(code) - delay(0) - code x period| over codes 1 and up."""
    return max(abs(delays[code] - delays[0] - code * period) for code in range(1, len(delays)))


# ---------------------------------------------------------------------------
# Hold-node pole
# ---------------------------------------------------------------------------

def hold_pole(time, hold, reference, bottom, release, spans=None):
    """Fit y[n] = a x[n] + beta y[n-1] on the hold node, sample by sample.

    x[n] is the input when the released path's bottom plate opened, y[n] the
    hold node shortly after the release window closed.
    """
    spans = measurement_spans() if spans is None else spans
    rows, targets = [], []
    for low, high in spans:
        events = []
        for path, path_release in enumerate(release):
            for opening, closing in path_release:
                if low <= opening and closing + HOLD_SAMPLE_S < high:
                    earlier = [close for _, close in bottom[path] if close < opening]
                    if earlier:
                        events.append((closing, earlier[-1]))
        events.sort()
        samples = [(np.interp(closing + HOLD_SAMPLE_S, time, hold), np.interp(sampled, time, reference))
                   for closing, sampled in events]
        for (previous, _), (current, taken) in zip(samples, samples[1:]):
            rows.append((taken, previous))
            targets.append(current)
    if len(rows) < 8:
        raise MeasureError(f"only {len(rows)} hold samples for the pole fit")
    (gain, beta), *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    return gain, beta


# ---------------------------------------------------------------------------
# Run cost
# ---------------------------------------------------------------------------

def run_cost(log_text):
    """Transient CPU seconds and accepted time points from ngspice's rusage."""
    def number(label):
        match = re.search(rf"{label}\s*=\s*([0-9.eE+-]+)", log_text)
        if not match:
            raise MeasureError(f"run log lacks '{label}'")
        return float(match[1])
    return number("Transient analysis time"), int(number("Accepted timepoints"))


def count_mosfets(deck, root=None):
    """MOSFET instances under the deck's top level, through every subcircuit."""
    deck = Path(deck)
    root = Path(root) if root else deck.parent
    subcircuits, top = {}, []
    current = top
    for line in _netlist_lines(deck, root, set()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            # ngspice keeps the first definition and ignores repeats
            name = words[1].lower()
            current = [] if name in subcircuits else subcircuits.setdefault(name, [])
        elif keyword == ".ends":
            current = top
        elif keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if names:
                current.append(names[-1].lower())

    memory = {}

    def count(name):
        if name.startswith("sg13_lv_") or name.startswith("sg13_hv_"):
            return 1
        if name not in subcircuits:
            return 0
        if name not in memory:
            memory[name] = sum(count(child) for child in subcircuits[name])
        return memory[name]

    return sum(count(name) for name in top)


def _netlist_lines(path, root, seen):
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    lines = []
    for line in joined:
        match = re.match(r"""(?i)\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if match:
            name = match[1]
            other = next((candidate for candidate in (path.parent / name, root / name) if candidate.exists()), None)
            if other is not None:
                lines += _netlist_lines(other, root, seen)
        elif line.lower().startswith(".lib"):
            continue
        else:
            lines.append(line)
    return lines


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def weight_report(path):
    """Delay and gain at each weight of the weight deck, one window per weight."""
    time, (output, reference) = read_columns(path, 2)
    spans = measurement_spans(codes=len(WEIGHTS))
    delays, gains = [], []
    for start, stop in spans:
        out = fit(time, output, TONE_HZ, start, stop - start, schedule.FRAME)
        ref = fit(time, reference, TONE_HZ, start, stop - start, schedule.FRAME)
        delays.append(delay_of(ref, out, TONE_HZ))
        gains.append(abs(out) / abs(ref))
    lines = []
    for weight, delay, gain in zip(WEIGHTS, delays, gains):
        lines.append(f"weight{weight}_delay_ns = {delay * 1e9:.4f}")
        lines.append(f"weight{weight}_gain_db = {20 * math.log10(gain):.4f}")
    lines.append(f"weight_delay_shift_ns = {(delays[1] - delays[0]) * 1e9:.4f}")
    return lines


def report(folder, root=None):
    folder = Path(folder)
    log_path = folder / LOG_FILE
    log_text = log_path.read_text() if log_path.exists() else ""
    if re.search(r"(?i)transient op started|dc solution failed|operating point could not", log_text):
        raise MeasureError("the operating point did not converge")
    if (folder / WEIGHT_FILE).exists() and not (folder / WAVE_FILE).exists():
        return weight_report(folder / WEIGHT_FILE)

    time, (output, reference, hold) = read_columns(folder / WAVE_FILE, 3)
    spans = measurement_spans()
    count, bad, overlaps, bottom, release = windows(folder / GATE_FILE, spans)
    lines = [
        f"window_frames = {count}",
        f"window_bad_frames = {bad}",
        f"window_overlaps = {overlaps}",
    ]

    delays, gains = code_figures(time, output, reference, spans)
    for code, (delay, gain) in enumerate(zip(delays, gains)):
        lines.append(f"delay{code}_ns = {delay * 1e9:.4f}")
        lines.append(f"gain{code}_db = {20 * math.log10(gain):.4f}")
    lines.append(f"delay0_ns = {delays[0] * 1e9:.4f}")

    lines.append(f"droop_db = {droop_db(gains):.4f}")
    for code in range(1, CODES):
        lines.append(f"step{code}_error_ns = {(delays[code] - delays[0] - code * PERIOD_S) * 1e9:.4f}")

    gain, beta = hold_pole(time, hold, reference, bottom, release, spans)
    lines.append(f"hold_gain = {gain:.4f}")
    lines.append(f"hold_beta = {beta:.4f}")
    if 0 < beta < 1:
        lines.append(f"hold_pole_mhz = {-math.log(beta) / (2 * math.pi * PERIOD_S) / 1e6:.2f}")

    if log_text:
        cpu, steps = run_cost(log_text)
        deck = folder / "run.sp"
        mosfets = count_mosfets(deck, root) if deck.exists() else 0
        lines.append(f"run_cpu_s = {cpu:.1f}")
        lines.append(f"run_steps = {steps}")
        if mosfets:
            lines.append(f"run_mosfets = {mosfets}")
            lines.append(f"run_us_per_mosfet_step = {cpu / (mosfets * steps) * 1e6:.3f}")

    # no delay figure unless every frame has its windows
    if bad == 0 and overlaps == 0:
        lines.append(f"error_max_ns = {delay_error(delays) * 1e9:.4f}")
    return lines


def main(argv=None):
    return post_main(lambda folder: report(folder, Path(__file__).resolve().parent.parent), "delay", argv)


if __name__ == "__main__":
    sys.exit(main())
