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


def fit(time, value, frequency, start, duration, average=0.0):
    """Complex amplitude of the tone by a least-squares fit over any window.

    Fits the tone, its third harmonic and a constant to the resampled
    waveform, so a window shorter than a period still gives amplitude and
    phase. Over a third of a period the three terms of the tone alone are
    nearly dependent, and a third harmonic 60 dB down moved the amplitude
    by 0.3 %, so it gets its own pair of terms.
    """
    return fit_with_offset(time, value, frequency, start, duration, average)[0]


def fit_with_offset(time, value, frequency, start, duration, average=0.0):
    """The tone's complex amplitude and the constant C of the same fit.

    With average > 0 each point is first the mean of the waveform over the
    average seconds before it. One clock frame nulls the clock images and the
    path spurs, which a fit over a third of a tone period does not reject;
    it scales and delays the tone by the same amount in every waveform that
    gets it, so ratios and delay differences keep their values.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = start + duration
    if frequency <= 0 or duration <= 0 or average < 0:
        raise MeasureError("frequency and duration must be positive")
    if time[0] > start - average + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    grid = start + (np.arange(2048) + 0.5) * duration / 2048
    if average > 0:
        area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
        sampled = (np.interp(grid, time, area) - np.interp(grid - average, time, area)) / average
    else:
        sampled = np.interp(grid, time, value)
    phase = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.cos(3 * phase), np.sin(3 * phase), np.ones_like(grid)])
    (a, b, _, _, c), *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return complex(a, -b), float(c)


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
