# ===========================================================================
# test_delay.py    Tap delay, window count and hold pole measurement
# ===========================================================================

import math

import numpy as np
import pytest

from fultap import delay
from fultap.tone import MeasureError

PERIOD = delay.PERIOD_S
TONE   = delay.TONE_HZ
SPANS  = delay.measurement_spans()
STOP   = SPANS[-1][1]


# ---------------------------------------------------------------------------
# Synthetic waves
# ---------------------------------------------------------------------------

def time_axis(step=0.05e-9):
    time = np.arange(0.0, STOP + 2 * step, step)
    return time + 0.01e-9 * np.sin(np.arange(time.size)) * (time > 0)


def tap_output(time, latency, step_errors=(0, 0, 0, 0, 0), sign=1.0, gain=0.9):
    """Code k in stage k, delayed by latency + k T + its error."""
    output = np.zeros_like(time)
    starts = [0.0] + [stop + 5e-9 for _, stop in SPANS[:-1]]
    ends = starts[1:] + [STOP + 1e-9]
    for code, (error, begin, end) in enumerate(zip(step_errors, starts, ends)):
        inside = (time >= begin) & (time < end)
        shift = latency + code * PERIOD + error
        output[inside] = sign * gain * 0.1 * np.sin(2 * math.pi * TONE * (time[inside] - shift))
    return output


def gate_pulses(time, openings, width):
    value = np.zeros_like(time)
    for opening in openings:
        value[(time >= opening) & (time < opening + width)] = 1.2
    return value


def ring_gates(time, code=0, extra=None):
    """Track and release windows of five paths, release k + 1 phases after tracking."""
    edges = delay.FIRST_EDGE_S + PERIOD * np.arange(int(STOP / PERIOD) + 2)
    track, release = [], []
    for path in range(delay.PATHS):
        track_open = [edge + PERIOD / 2 + 0.3e-9 for n, edge in enumerate(edges) if n % 5 == path]
        release_open = [edge + (code + 1) * PERIOD + 0.3e-9 for n, edge in enumerate(edges) if n % 5 == path]
        if extra is not None and path == extra[0]:
            track_open.append(extra[1])
        track.append(gate_pulses(time, track_open, 1.2e-9))
        release.append(gate_pulses(time, release_open, 1.2e-9))
    return track, release


# ---------------------------------------------------------------------------
# Delay per code
# ---------------------------------------------------------------------------

def test_known_delays_come_back_within_1ps():
    time = time_axis()
    reference = 0.1 * np.sin(2 * math.pi * TONE * time)
    errors = (0, 0.1e-9, -0.05e-9, 0.2e-9, -0.15e-9)
    delays, gains = delay.code_figures(time, tap_output(time, 2.3e-9, errors), reference)
    for code, error in enumerate(errors):
        assert delays[code] == pytest.approx(2.3e-9 + code * PERIOD + error, abs=1e-12)
        assert gains[code] == pytest.approx(0.9, rel=1e-3)
    assert delay.delay_error(delays) == pytest.approx(0.2e-9, abs=1e-12)


def test_worst_step_is_picked_in_either_order():
    assert delay.delay_error([0, PERIOD + 0.1e-9, 2 * PERIOD - 0.3e-9]) == pytest.approx(0.3e-9)
    assert delay.delay_error([0, PERIOD - 0.3e-9, 2 * PERIOD + 0.1e-9]) == pytest.approx(0.3e-9)


def test_half_step_is_not_taken_for_a_whole_step():
    delays = [2e-9 + code * PERIOD / 2 for code in range(5)]
    assert delay.delay_error(delays) == pytest.approx(2 * PERIOD, abs=1e-15)


def test_inverted_tap_is_caught():
    time = time_axis()
    reference = 0.1 * np.sin(2 * math.pi * TONE * time)
    with pytest.raises(MeasureError, match="inverted"):
        delay.code_figures(time, tap_output(time, 2.3e-9, sign=-1.0), reference)


# ---------------------------------------------------------------------------
# Window counts
# ---------------------------------------------------------------------------

def check(track, release, time):
    threshold = 0.6
    track_windows = [delay.intervals(time, gate, threshold) for gate in track]
    release_windows = [delay.intervals(time, gate, threshold) for gate in release]
    spans = delay.measurement_spans()
    return delay.window_check(track_windows, release_windows, delay.frames(spans))


def test_clean_ring_passes():
    time = np.arange(0.0, STOP, 0.02e-9)
    track, release = ring_gates(time, code=4)
    assert check(track, release, time) == (0, 0)


def test_extra_track_window_fails():
    time = np.arange(0.0, STOP, 0.02e-9)
    track, release = ring_gates(time, code=1, extra=(2, 85.4e-9))
    bad_frames, overlaps = check(track, release, time)
    assert bad_frames == 1


def test_track_over_release_is_an_overlap():
    time = np.arange(0.0, STOP, 0.02e-9)
    track, release = ring_gates(time, code=1)
    release[3] = np.maximum(release[3], track[3])
    assert check(track, release, time)[1] > 0


def test_frames_start_on_clock_edges_inside_spans():
    found = delay.frames([(60e-9, 260e-9)])
    assert len(found) == 12
    assert found[0][0] >= 60e-9
    assert (found[0][0] - delay.FIRST_EDGE_S) / PERIOD == pytest.approx(round((found[0][0] - delay.FIRST_EDGE_S) / PERIOD))


# ---------------------------------------------------------------------------
# Hold pole
# ---------------------------------------------------------------------------

def test_hold_pole_fit_recovers_beta():
    time = np.arange(0.0, STOP, 0.01e-9)
    reference = 0.1 * np.sin(2 * math.pi * TONE * time)
    track, release = ring_gates(time, code=0)
    bottom = [delay.intervals(time, gate, 0.6) for gate in track]
    release_windows = [delay.intervals(time, gate, 0.6) for gate in release]

    # hold node from y[n] = a x[n] + beta y[n-1], held between releases
    events = sorted((closing, path) for path, windows in enumerate(release_windows) for _, closing in windows)
    hold = np.zeros_like(time)
    previous = 0.0
    for closing, path in events:
        sampled = max(close for _, close in bottom[path] if close < closing - 1e-9)
        previous = 0.6 * np.interp(sampled, time, reference) + 0.25 * previous
        hold[time >= closing] = previous
    gain, beta = delay.hold_pole(time, hold, reference, bottom, release_windows)
    assert beta == pytest.approx(0.25, abs=1e-3)
    assert gain == pytest.approx(0.6, abs=1e-3)


# ---------------------------------------------------------------------------
# Gain droop
# ---------------------------------------------------------------------------

def test_droop_is_positive_when_the_last_code_loses_gain():
    assert delay.droop_db([1.0, 0.99, 0.98, 0.985, 0.98]) == pytest.approx(-20 * math.log10(0.98))
    assert delay.droop_db([0.98, 1.0]) == pytest.approx(20 * math.log10(0.98))
