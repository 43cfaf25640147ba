# ===========================================================================
# test_cancel.py    Cancel bench settings and cancellation figure
# ===========================================================================

import cmath
import math

import numpy as np
import pytest

from fultap import cancel, model, tone

TONE = cancel.TONE_HZ


def test_channel_compensates_the_transimpedance():
    z = 2000 * cmath.exp(-1j * 2 * math.pi * TONE * 2e-9)
    settings = dict(cancel.channel_settings(((0.8, 1.4), (-0.45, 7.9)), 0.95, 3.0, z))
    assert float(settings["gpath1"]) == pytest.approx(0.8 * 0.95 / 4000)
    assert float(settings["gpath2"]) == pytest.approx(-0.45 * 0.95 / 4000)
    # line delay = latency + path delay - TIA delay
    assert settings["tpath1"] == "2.40000n"
    assert settings["tpath2"] == "8.90000n"


def test_picked_codes_switch_on_after_stage_a():
    pick = model.Pick([0, 1, 2, 4], [9, -26, 0, 31], {})
    settings = dict(cancel.code_settings(pick))
    assert settings["dsel3a"] == "4" and settings["dsel3e"] == "4"
    assert settings["code1a"] == "0" and settings["code1b"] == "-26"
    assert settings["tswitch1"] == "111.8750n"


def test_cancellation_from_two_windows(tmp_path):
    time = np.linspace(0, cancel.PLAN.stop, 20000)
    transmit = 0.1 * np.sin(2 * math.pi * TONE * time)
    level = np.where(time < cancel.PLAN.switches[0], 0.04, 0.002)
    out = level * np.sin(2 * math.pi * TONE * (time - 5e-9))
    np.savetxt(tmp_path / "c.txt", np.column_stack([time, transmit, time, out]))
    off, on = cancel.cancellation(tmp_path / "c.txt")
    assert abs(off) == pytest.approx(0.4, rel=1e-3)
    assert 20 * math.log10(abs(off) / abs(on)) == pytest.approx(20 * math.log10(20), abs=0.01)


def test_wrong_sign_transimpedance_fails(tmp_path):
    path = tmp_path / "z.txt"
    np.savetxt(path, np.array([[4.75e6, -1900, 10], [5e6, -1900, 12], [5.25e6, -1900, 14]]))
    with pytest.raises(tone.MeasureError):
        cancel.read_transimpedance(path, TONE)
    np.savetxt(path, np.array([[4.75e6, 1900, -10], [5e6, 1950, -12]]))
    assert cancel.read_transimpedance(path, TONE) == complex(1950, -12)
    with pytest.raises(tone.MeasureError):
        cancel.read_transimpedance(path, 7e6)
