# ===========================================================================
# test_sfdr.py    Spectral figures of fultap.sfdr on known waves
# ===========================================================================

import math

import numpy as np
import pytest

from fultap import sfdr
from fultap.tone import MeasureError

TONE = 5e6


def wave(tones, settle=60e-9, step=0.05e-9, jitter=True):
    """Sum of (frequency, amplitude) sines on a non-uniform time axis ending after whole periods."""
    stop = settle + sfdr.PERIODS / TONE
    time = np.arange(0, stop, step)
    if jitter:
        time = time + np.random.default_rng(1).uniform(0, 0.4 * step, len(time))
    time = np.append(np.sort(time), stop)
    value = 0.2 + sum(amplitude * np.sin(2 * math.pi * frequency * time + 0.3) for frequency, amplitude in tones)
    return time, value


def db(level):
    return 10 ** (level / 20)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_third_harmonic_sets_sfdr():
    result = sfdr.figures(*wave([(TONE, 0.1), (3 * TONE, 0.1 * db(-60))]))
    assert result["sfdr_db"] == pytest.approx(60, abs=0.5)
    assert result["hd3_dbc"] == pytest.approx(-60, abs=0.5)
    assert result["sfdr_spur_mhz"] == pytest.approx(15)


def test_doubled_spur_shows():
    result = sfdr.figures(*wave([(TONE, 0.1), (3 * TONE, 0.2 * db(-60))]))
    assert result["sfdr_db"] == pytest.approx(60 - 20 * math.log10(2), abs=0.2)


def test_doubled_fundamental_shows():
    result = sfdr.figures(*wave([(TONE, 0.2), (3 * TONE, 0.1 * db(-60))]))
    assert result["sfdr_db"] == pytest.approx(60 + 20 * math.log10(2), abs=0.2)


@pytest.mark.parametrize("second, fifth", [(-55, -65), (-65, -55)])
def test_worst_of_two_spurs(second, fifth):
    result = sfdr.figures(*wave([(TONE, 0.1), (2 * TONE, 0.1 * db(second)), (5 * TONE, 0.1 * db(fifth))]))
    assert result["sfdr_db"] == pytest.approx(55, abs=0.2)
    assert result["sfdr_spur_mhz"] == pytest.approx(10 if second > fifth else 25)


@pytest.mark.xfail(strict=True, reason="the CI record is one tone period (5 MHz bins), which puts a spur at 17 or 69 MHz between bins and reads it up to 4 dB low; the five-period record of make sfdr-long resolves it")
def test_non_harmonic_spur_in_band_counts():
    result = sfdr.figures(*wave([(TONE, 0.1), (3 * TONE, 0.1 * db(-70)), (17e6, 0.1 * db(-58))]))
    assert result["sfdr_db"] == pytest.approx(58, abs=0.2)


@pytest.mark.xfail(strict=True, reason="the CI record is one tone period (5 MHz bins), which puts a spur at 17 or 69 MHz between bins and reads it up to 4 dB low; the five-period record of make sfdr-long resolves it")
def test_out_of_band_spurs_reported_apart():
    tones = [(TONE, 0.1), (3 * TONE, 0.1 * db(-70)), (69e6, 0.1 * db(-40)), (315e6, 0.1 * db(-30))]
    result = sfdr.figures(*wave(tones, step=0.02e-9, jitter=False))
    assert result["sfdr_db"] == pytest.approx(70, abs=0.5)
    assert result["spur_64mhz_dbc"] == pytest.approx(-40, abs=0.3)
    assert result["image_320mhz_dbc"] == pytest.approx(-30, abs=0.3)


def test_short_wave_fails():
    time, value = wave([(TONE, 0.1)], settle=0)
    with pytest.raises(MeasureError):
        sfdr.figures(time[: len(time) // 2], value[: len(time) // 2])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))


def test_report_prints_both_waves(tmp_path, capsys):
    write(tmp_path / "sfdr_cm150", *wave([(TONE, 0.1), (3 * TONE, 0.1 * db(-60))]))
    write(tmp_path / "sfdr_cm200", *wave([(TONE, 0.1), (3 * TONE, 0.1 * db(-52))]))
    assert sfdr.main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["sfdr_db"]) == pytest.approx(60, abs=0.5)
    assert float(figures["sfdr_cm200_db"]) == pytest.approx(52, abs=0.5)


def test_missing_file_fails(tmp_path):
    assert sfdr.main([str(tmp_path)]) != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "sfdr_cm150").write_text("time value\n1e-9 0.1\nnot numbers at all\n")
    assert sfdr.main([str(tmp_path)]) != 0


def test_garbled_second_wave_fails(tmp_path):
    write(tmp_path / "sfdr_cm150", *wave([(TONE, 0.1), (3 * TONE, 0.1 * db(-60))]))
    (tmp_path / "sfdr_cm200").write_text("0 0.1\n")
    assert sfdr.main([str(tmp_path)]) != 0


def test_report_high_cm_wave_alone(tmp_path, capsys):
    write(tmp_path / "sfdr_cm200", *wave([(TONE, 0.1), (3 * TONE, 0.1 * db(-52))]))
    assert sfdr.main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "sfdr_db" not in figures
    assert float(figures["sfdr_cm200_db"]) == pytest.approx(52, abs=0.5)


def test_record_length_sets_the_periods():
    assert sfdr.record_periods(np.linspace(0, 245e-9, 100)) == 1
    assert sfdr.record_periods(np.linspace(0, 1045e-9, 100)) == 5
    with pytest.raises(MeasureError):
        sfdr.record_periods(np.linspace(0, 200e-9, 100))
