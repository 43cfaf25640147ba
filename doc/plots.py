# ===========================================================================
# plots.py    Generates the datasheet's typical-curve PNGs
# ===========================================================================
"""Draws the typical curves of the datasheet from sign-off run folders.

    python3 doc/plots.py TAP_RUN [--cancel FILE] [--out doc]

TAP_RUN is a run folder of the tap bench, or the --out folder of the
`signoff sim` that made it.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# run as a script from doc/, so the project root goes on the path for fultap
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from fultap import delay, schedule, sfdr, tap, trim             # noqa: E402
from fultap.tone import MeasureError, read_columns             # noqa: E402

# ---------------------------------------------------------------------------
# Figure settings
# ---------------------------------------------------------------------------

SIZE_IN       = (5.0, 3.2)
DPI           = 100
MAX_BYTES     = 60_000
SPECTRUM_MHZ  = 400

FILES = {
    "trim":     "trim_law.png",
    "delay":    "tap_delay_gain.png",
    "spectrum": "tap_spectrum.png",
    "cancel":   "model_cancel.png",
}


class PlotError(ValueError):
    """Input that a figure cannot be drawn from."""


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def run_folder(folder, stem):
    """The folder holding stem: folder itself, or its one run below spec/BENCH/CORNER."""
    folder = Path(folder)
    if (folder / stem).is_file():
        return folder
    found = sorted(folder.glob(f"spec/*/*/{stem}"))
    if len(found) != 1:
        what = "no" if not found else f"{len(found)} runs with a"
        raise PlotError(f"{folder}: {what} '{stem}' file")
    return found[0].parent


def delay_curve(folder):
    """Delay behind code 0 (s) and gain (V/V) at each delay code, from a tap run.

    The tap bench's own measurement is used, and a run whose switch windows
    miss a frame gives no curve.
    """
    folder = run_folder(folder, delay.WAVE_FILE)
    time, (output, reference, _) = read_columns(folder / delay.WAVE_FILE, 3)
    _, bad, overlaps, _, _ = delay.windows(folder / delay.GATE_FILE, tap.PLAN.windows[:tap.CODES])
    if bad or overlaps:
        raise PlotError(f"{folder}: {bad} bad frames and {overlaps} window overlaps")
    constants = tap.stage_constants(time, reference, output)
    gains = tap.stage_gains(time, reference, output, tap.measure_windows(), constants)[:tap.CODES]
    delays = np.array([-np.angle(gain) / (2 * math.pi * tap.TONE_HZ) for gain in gains])
    return delays - delays[0], np.abs(gains), delays[0]


def spectrum(folder):
    """Frequency (Hz) and level against the fundamental (dBc) of the tap run's code-0 period, with its SFDR."""
    folder = run_folder(folder, delay.WAVE_FILE)
    time, (output, _, _) = read_columns(folder / delay.WAVE_FILE, 3)
    time, value = tap.spectrum_record(time, output)
    frequency, amplitude = sfdr.coherent_spectrum(time, value, periods=1)
    fundamental = amplitude[1]
    if not fundamental > 0:
        raise PlotError(f"{folder}: no fundamental")
    level = 20 * np.log10(np.maximum(amplitude, 1e-30) / fundamental)
    return frequency, level, sfdr.figures(time, value, periods=1)["sfdr_db"]


def read_cancellation(path):
    """Rows of frequency (MHz) and cancellation of channels A and B (dB) from a text file.

    Blank lines and lines starting with # are skipped. Every other line holds
    exactly three numbers, and the frequency rises from row to row.
    """
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from error
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}:{number}: expected frequency_mhz channel_a_db channel_b_db, got '{line.strip()}'")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows, at least 2 needed")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise PlotError(f"{path}: frequencies must be positive and rise from row to row")
    return data[:, 0], data[:, 1], data[:, 2]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def _save(figure, path):
    import matplotlib.pyplot as pyplot
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    return path


def plot_trim_law(path, law_file=trim.LAW_FILE):
    points = trim.read_law(law_file)
    codes = list(trim.CODES)
    figure, axes = _figure()
    axes.plot(codes, [100 * (trim.law(code, points) - 1) for code in codes], color="tab:blue", linewidth=1,
              label="procedure's law")
    measured = sorted(points)
    axes.plot(measured, [100 * (points[code] - 1) for code in measured], "o", color="tab:blue", markersize=4,
              label="measured, ss_cold")
    for limit in (-10, 10):
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("full-scale gain against code 8 (%)")
    axes.set_xticks(range(0, 16, 3))
    axes.legend(loc="upper left", fontsize=8)
    return _save(figure, path)


def plot_delay(path, folder):
    steps, gains, latency = delay_curve(folder)
    codes = np.arange(len(steps))
    figure, axes = _figure()
    axes.plot(codes, codes * schedule.PERIOD * 1e9, color="0.6", linestyle="--", linewidth=1, label="k x 3.125 ns")
    error = np.max(np.abs(steps - codes * schedule.PERIOD))
    axes.plot(codes, steps * 1e9, "o-", color="tab:blue", markersize=4, linewidth=1,
              label=f"behind code 0 (at {latency * 1e9:.2f} ns), error {error * 1e9:.2f} ns")
    axes.set_xlabel("DSEL code")
    axes.set_ylabel("delay (ns)")
    axes.set_xticks(codes)
    gain_axes = axes.twinx()
    gain_axes.plot(codes, 20 * np.log10(gains), "s-", color="tab:orange", markersize=4, linewidth=1)
    gain_axes.set_ylabel("full-scale gain (dB)", color="tab:orange")
    gain_axes.tick_params(axis="y", colors="tab:orange")
    middle = 20 * math.log10(float(np.mean(gains)))
    gain_axes.set_ylim(middle - 0.25, middle + 0.25)
    axes.legend(loc="upper left", fontsize=8)
    return _save(figure, path)


def plot_spectrum(path, folder):
    frequency, level, sfdr_db = spectrum(folder)
    shown = (frequency > 0) & (frequency <= SPECTRUM_MHZ * 1e6)
    figure, axes = _figure()
    axes.axvspan(sfdr.BAND_HZ[0] / 1e6, sfdr.BAND_HZ[1] / 1e6, color="tab:green", alpha=0.12, linewidth=0)
    axes.vlines(frequency[shown] / 1e6, -140, level[shown], color="tab:blue", linewidth=1.2)
    axes.set_ylim(-120, 5)
    axes.set_xlim(0, SPECTRUM_MHZ)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"SFDR {sfdr_db:.1f} dB from 0.5 to 40 MHz (shaded)", fontsize=9)
    return _save(figure, path)


def plot_cancellation(path, data_file):
    frequency, channel_a, channel_b = read_cancellation(data_file)
    figure, axes = _figure()
    axes.plot(frequency, channel_a, color="tab:blue", linewidth=1, label="channel A")
    axes.plot(frequency, channel_b, color="tab:orange", linewidth=1, label="channel B")
    axes.axhline(25, color="tab:red", linestyle="--", linewidth=0.8)
    axes.axvline(10, color="0.6", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("cancellation (dB)")
    axes.legend(loc="lower left", fontsize=8)
    return _save(figure, path)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("tap_run")
    parser.add_argument("--cancel", help="frequency_mhz channel_a_db channel_b_db rows of the model")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        written = [
            plot_trim_law(out / FILES["trim"]),
            plot_delay(out / FILES["delay"], args.tap_run),
            plot_spectrum(out / FILES["spectrum"], args.tap_run),
        ]
        if args.cancel:
            written.append(plot_cancellation(out / FILES["cancel"], args.cancel))
    except (PlotError, MeasureError, trim.TrimError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path}  {Path(path).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
