# ===========================================================================
# sfdr.py    Spurious-free dynamic range of one tap's output
# ===========================================================================

import math
import sys
from pathlib import Path

import numpy as np

from fultap.tone import MeasureError, post_main, read_columns

# ---------------------------------------------------------------------------
# Measurement settings
# ---------------------------------------------------------------------------

TONE_HZ          = 5e6
PERIODS          = 1
SETTLE_S         = 40e-9
SAMPLE_S         = 0.1e-9
BAND_HZ          = (0.5e6, 40e6)
INTERLEAVE_HZ    = (54e6, 74e6)
IMAGE_HZ         = (300e6, 340e6)
WAVES            = {"sfdr_db": "sfdr_cm150", "sfdr_cm200_db": "sfdr_cm200"}


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def coherent_spectrum(time, value, tone_hz=TONE_HZ, periods=PERIODS, sample_s=SAMPLE_S):
    """Single-sided amplitude spectrum over the last whole periods of the tone."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    span = periods / tone_hz
    count = int(round(span / sample_s))
    start = time[-1] - span
    if start < time[0] - 1e-15:
        raise MeasureError(f"the wave covers {time[-1] - time[0]:.4g} s, less than {span:.4g} s")

    # uniform grid, last sample one step before the end
    grid = start + np.arange(count) * (span / count)
    samples = np.interp(grid, time, value)

    amplitude = np.abs(np.fft.rfft(samples)) * 2 / count
    amplitude[0] /= 2
    frequency = np.arange(len(amplitude)) / span
    return frequency, amplitude


def _worst(frequency, amplitude, low, high, exclude=()):
    inside = (frequency >= low) & (frequency <= high)
    for bin_index in exclude:
        inside[bin_index] = False
    if not np.any(inside):
        return math.nan, 0.0
    index = np.flatnonzero(inside)[np.argmax(amplitude[inside])]
    return frequency[index], amplitude[index]


def _dbc(level, fundamental):
    return 20 * math.log10(max(level, 1e-30) / fundamental)


def figures(time, value, tone_hz=TONE_HZ, periods=PERIODS, sample_s=SAMPLE_S):
    """SFDR in band, harmonics, interleaving spur and clock image, all against the fundamental."""
    frequency, amplitude = coherent_spectrum(time, value, tone_hz, periods, sample_s)
    fundamental_bin = periods
    fundamental = amplitude[fundamental_bin]
    if not fundamental > 0:
        raise MeasureError("no fundamental")

    spur_hz, spur = _worst(frequency, amplitude, *BAND_HZ, exclude=[fundamental_bin])
    result = {
        "sfdr_db":          -_dbc(spur, fundamental),
        "sfdr_spur_mhz":    spur_hz / 1e6,
        "fundamental":      fundamental,
    }
    for order in range(2, 9):
        result[f"hd{order}_dbc"] = _dbc(amplitude[order * fundamental_bin], fundamental)

    # out-of-band spurs
    top_hz = frequency[-1]
    if top_hz >= INTERLEAVE_HZ[1]:
        result["spur_64mhz_dbc"] = _dbc(_worst(frequency, amplitude, *INTERLEAVE_HZ)[1], fundamental)
    if top_hz >= IMAGE_HZ[1]:
        result["image_320mhz_dbc"] = _dbc(_worst(frequency, amplitude, *IMAGE_HZ)[1], fundamental)
    return result


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def record_periods(time, tone_hz=TONE_HZ, settle=SETTLE_S):
    """Whole tone periods that the deck recorded after settling: one in CI, more in make sfdr-long."""
    periods = int((time[-1] - time[0] - settle) * tone_hz + 1e-6)
    if periods < 1:
        raise MeasureError(f"the wave covers {time[-1] - time[0]:.4g} s, less than one period after settling")
    return periods


def report(folder):
    """Figure lines for every wave that the deck wrote; there must be one at least."""
    folder = Path(folder)
    found = {name: folder / stem for name, stem in WAVES.items() if (folder / stem).exists()}
    if not found:
        raise MeasureError(f"{folder}: none of {', '.join(WAVES.values())}")
    lines = []
    for name, path in found.items():
        stem = path.name
        time, (value,) = read_columns(path, 1)
        result = figures(time, value, periods=record_periods(time))
        prefix = "" if name == "sfdr_db" else stem[len("sfdr_"):] + "_"
        lines.append(f"{name} = {result['sfdr_db']:.3f}")
        for key, number in result.items():
            if key != "sfdr_db":
                lines.append(f"{prefix}{key} = {number:.6g}")
    return lines


def main(argv=None):
    return post_main(report, "sfdr", argv)


if __name__ == "__main__":
    sys.exit(main())
