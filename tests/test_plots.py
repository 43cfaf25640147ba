# ===========================================================================
# test_plots.py    Inputs of the datasheet's figure generator
# ===========================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from fultap import sfdr
from fultap.tone import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


# ---------------------------------------------------------------------------
# Model cancellation rows
# ---------------------------------------------------------------------------

def test_cancellation_rows_read_in_order():
    frequency, channel_a, channel_b = plots.read_cancellation(CASES / "model_cancel_rows.txt")
    assert list(frequency) == [0.25, 0.5, 5.0, 10.0, 20.0]
    assert channel_a[2] == pytest.approx(41.8)
    assert channel_b[2] == pytest.approx(40.6)
    assert channel_b[4] == pytest.approx(38.7)


@pytest.mark.parametrize("text", [
    "0.25 41.0\n0.5 40.0 39.0\n",             # a column missing
    "0.25 41.0 40.0 1\n0.5 40.0 39.0\n",      # a column too many
    "0.25 41.0 forty\n0.5 40.0 39.0\n",       # not a number
    "0.25 41.0 nan\n0.5 40.0 39.0\n",         # not finite
    "0.5 41.0 40.0\n0.25 40.0 39.0\n",        # falling frequency
    "0.5 41.0 40.0\n0.5 40.0 39.0\n",         # repeated frequency
    "0 41.0 40.0\n0.5 40.0 39.0\n",           # no frequency
    "# header only\n0.25 41.0 40.0\n",        # one row
    "",
])
def test_garbled_cancellation_rows_fail(tmp_path, text):
    path = tmp_path / "cancel.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_cancellation(path)


def test_missing_cancellation_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_cancellation(tmp_path / "absent.txt")


def test_cancellation_plot_is_small(tmp_path):
    path = plots.plot_cancellation(tmp_path / "cancel.png", CASES / "model_cancel_rows.txt")
    assert 0 < path.stat().st_size < plots.MAX_BYTES


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def test_run_folder_is_the_folder_or_its_one_run(tmp_path):
    (tmp_path / "delay_wave").write_text("")
    assert plots.run_folder(tmp_path, "delay_wave") == tmp_path

    out = tmp_path / "out"
    run = out / "spec" / "delay" / "tt"
    run.mkdir(parents=True)
    (run / "delay_wave").write_text("")
    assert plots.run_folder(out, "delay_wave") == run


def test_run_folder_missing_or_ambiguous_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.run_folder(tmp_path, "delay_wave")
    for corner in ("tt", "ss_cold"):
        run = tmp_path / "spec" / "delay" / corner
        run.mkdir(parents=True)
        (run / "delay_wave").write_text("")
    with pytest.raises(plots.PlotError):
        plots.run_folder(tmp_path, "delay_wave")


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def write_tone(folder, harmonic_dbc, step=0.05e-9):
    """tap_wave file whose code-0 stage holds a 5 MHz tone with its third harmonic."""
    time = np.arange(0, plots.tap.PLAN.windows[0][1] + 1e-9, step)
    third = 10 ** (harmonic_dbc / 20)
    value = 0.1 * np.sin(2 * math.pi * sfdr.TONE_HZ * time) + 0.1 * third * np.sin(6 * math.pi * sfdr.TONE_HZ * time)
    np.savetxt(folder / "tap_wave", np.column_stack([time, value, time, value, time, value]))


def test_spectrum_levels_against_the_fundamental(tmp_path):
    write_tone(tmp_path, -55.0)
    frequency, level, sfdr_db = plots.spectrum(tmp_path)
    assert frequency[1] == pytest.approx(5e6)
    assert level[1] == pytest.approx(0.0, abs=1e-6)
    assert level[3] == pytest.approx(-55.0, abs=0.1)
    assert sfdr_db == pytest.approx(55.0, abs=0.1)


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "tap_wave").write_text("0 0.1 0 0.1 0 0.1\n1e-9 x 1e-9 0.1 1e-9 0.1\n")
    with pytest.raises(MeasureError):
        plots.spectrum(tmp_path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.spectrum(tmp_path)


def test_command_fails_on_missing_runs(tmp_path, capsys):
    assert plots.main([str(tmp_path / "tap"), "--out", str(tmp_path)]) == 1
    assert "plots:" in capsys.readouterr().err
