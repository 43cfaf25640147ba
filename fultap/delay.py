# ===========================================================================
# delay.py    Tap delay, hold pole and window counts
# ===========================================================================

import math

import numpy as np

from fultap import schedule
from fultap.tone import MeasureError, delay_of, fit, read_columns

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

WAVE_FILE       = "tap_wave"
GATE_FILE       = "tap_gates"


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
    """One window per delay code, each settled after its code change."""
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
