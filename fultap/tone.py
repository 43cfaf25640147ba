# ===========================================================================
# tone.py    Amplitude and phase of a tone in a sampled waveform
# ===========================================================================

import math
import os
import sys

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

def read_columns(path, columns):
    """wrdata output: time and value pairs, one pair per saved vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 8 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {columns} wrdata vectors, found {data.shape[1] / 2:g} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-numeric values")
    return data[:, 0], [data[:, 2 * n + 1] for n in range(columns)]


# ---------------------------------------------------------------------------
# Single-bin Fourier component
# ---------------------------------------------------------------------------

def component(time, value, frequency, start, periods=1):
    """Complex amplitude of exp(j w t) over whole periods from start.

    The waveform is resampled on a uniform grid first, because ngspice's
    time steps are not uniform. A sine A sin(w t + phi) gives A exp(j (phi - pi/2)).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if frequency <= 0 or periods < 1:
        raise MeasureError("frequency and periods must be positive")
    stop = start + periods / frequency
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    count = 512 * periods
    grid = start + np.arange(count) * (stop - start) / count
    sampled = np.interp(grid, time, value)
    return 2.0 * np.mean(sampled * np.exp(-2j * math.pi * frequency * grid))


def averaged(time, value, grid, average):
    """value at each grid time, or with average > 0 its mean over the average
    seconds centred there (trapezoids of the samples, exact between them)."""
    if average <= 0:
        return np.interp(grid, time, value)
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    return (np.interp(grid + average / 2, time, area) - np.interp(grid - average / 2, time, area)) / average


def fit(time, value, frequency, start, duration, average=0.0, third=False, drift=False, constant=None):
    """Complex amplitude of the tone by a least-squares fit over any window.

    Fits A cos + B sin + C to the resampled waveform, so a window shorter than
    a period still gives amplitude and phase. Windows of whole clock frames
    keep the sampled-data images and interleaving spurs out of the fit.
    """
    return fit_with_offset(time, value, frequency, start, duration, average, third, drift, constant)[0]


def fit_with_offset(time, value, frequency, start, duration, average=0.0, third=False, drift=False, constant=None):
    """The tone's complex amplitude and the constant C of the same fit.

    With average > 0 each point is the mean of the waveform over the average
    seconds centred on it, taken only from inside the window. One clock frame
    nulls the clock images and the path spurs; it scales the tone equally in
    every waveform that gets it, so ratios and delay differences keep their
    values. With third, the tone's third harmonic gets its own terms: over a
    third of a period a harmonic 60 dB down moves the amplitude by 0.3 % when
    left out, but the extra terms also magnify what is left of a settling
    transient, so only steady waveforms take them. With drift, a straight
    line joins the constant: a figure that moves when it does was not settled.
    A known constant (taken from a longer window of the same setting) is
    subtracted instead of fitted: over a third of a period the constant and
    the tone are nearly collinear, and a free constant moved the phase of a
    62.5 ns window by up to 0.2 ns.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = start + duration
    if frequency <= 0 or duration <= 2 * average or average < 0:
        raise MeasureError("frequency and duration must be positive, and the window longer than two averages")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    low, high = start + average / 2, stop - average / 2
    grid = low + (np.arange(2048) + 0.5) * (high - low) / 2048
    sampled = averaged(time, value, grid, average)
    phase = 2 * math.pi * frequency * grid
    columns = [np.cos(phase), np.sin(phase)]
    if constant is None:
        columns.append(np.ones_like(grid))
    else:
        sampled = sampled - constant
    if third:
        columns += [np.cos(3 * phase), np.sin(3 * phase)]
    if drift:
        columns.append((grid - (low + high) / 2) / (high - low))
    (a, b, *rest), *_ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    return complex(a, -b), float(rest[0] if constant is None else constant)


def settling_checks(time, value, reference, frequency, start, stop, average, shift):
    """value over reference at the tone in a window, with the window moved
    shift earlier, and with a drift term in the value's fit; the three ratios."""
    def ratio(low, high, drift=False):
        tone_in = fit(time, reference, frequency, low, high - low, average)
        if abs(tone_in) == 0:
            raise MeasureError(f"no reference tone from {low:.4g} s")
        return fit(time, value, frequency, low, high - low, average, drift=drift) / tone_in
    return ratio(start, stop), ratio(start - shift, stop - shift), ratio(start, stop, drift=True)


def settling_time(time, value, frequency, switch, start, stop, average, fraction):
    """Seconds after switch from which the waveform has settled, and the tone
    and constant it settles to.

    The tone and constant are fitted over start to stop (whole tone periods
    once averaged), and extended back to switch; the waveform, averaged over
    average seconds centred on each point, has settled from the last point
    whose departure from them exceeds fraction of the tone's amplitude. Points
    are centred from switch + average / 2 on, so no point mixes in the
    waveform before the switch; 0 means settled from the first of them.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not switch <= start < stop:
        raise MeasureError("the fit window must follow the switch")
    tone, offset = fit_with_offset(time, value, frequency, start, stop - start, average)
    if abs(tone) == 0:
        raise MeasureError("no tone to settle to")
    low, high = switch + average / 2, stop - average / 2
    grid = np.linspace(low, high, max(2, int(round((high - low) / 0.05e-9)) + 1))
    phase = 2 * math.pi * frequency * grid
    departure = averaged(time, value, grid, average) - (tone.real * np.cos(phase) - tone.imag * np.sin(phase) + offset)
    outside = np.flatnonzero(np.abs(departure) > fraction * abs(tone))
    return (0.0 if outside.size == 0 else grid[outside[-1]] - switch), tone, offset


def delay_of(reference, response, frequency):
    """Delay of response behind reference from their phases, in seconds, in (-T/2, T/2]."""
    angle = np.angle(response / reference)
    return -angle / (2 * math.pi * frequency)


def read_complex(path):
    """wrdata output of one complex AC vector: frequency, real, imaginary."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1], data[:, 2]


# ---------------------------------------------------------------------------
# Post scripts
# ---------------------------------------------------------------------------

def post_main(report, label, argv=None):
    """Print the figure lines of report(folder) for a bench's post script; 1 on any failure."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = report(folder)
    except (OSError, MeasureError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
