# ===========================================================================
# test_model.py    Real-number model and its code picker
# ===========================================================================

import cmath
import math

import pytest

from fultap import model

STEP_NS = 3.125
IDEAL = [(1.0, 2.0 + STEP_NS * code) for code in range(5)]


def residual_db(taps, channel, delays, weights, f_mhz):
    """The canceller equation written out in Python, for comparison."""
    w = 2 * math.pi * f_mhz * 1e-3
    h = sum(gain * taps[0][0] * cmath.exp(-1j * w * (taps[0][1] + delay)) for gain, delay in channel)
    c = sum(code / 31 * taps[k][0] * cmath.exp(-1j * w * taps[k][1]) for k, code in zip(delays, weights))
    return 20 * math.log10(abs(h) / abs(h + c))


def test_channel_a_meets_and_agrees(tmp_path):
    result = model.pick(tmp_path, IDEAL, model.CHANNEL_A)
    assert result.figures["cancel_10mhz_db"] >= 25
    worst = min(residual_db(IDEAL, model.CHANNEL_A, result.delay_codes, result.weight_codes, n * 0.25) for n in range(1, 41))
    assert worst == pytest.approx(result.figures["cancel_10mhz_db"], abs=0.01)


def test_channel_on_a_tap_is_cancelled_with_the_opposite_sign(tmp_path):
    # one path exactly at code 2, inverted, 15/31 of full scale
    result = model.pick(tmp_path, IDEAL, ((-15 / 31, 2 * STEP_NS),))
    picked = dict(zip(result.delay_codes, result.weight_codes))
    assert picked[2] == 15
    assert all(code == 0 for delay, code in picked.items() if delay != 2)
    assert result.figures["cancel_10mhz_db"] > 100


def test_tap_gain_is_used(tmp_path):
    # a tap twice as strong needs half the code
    taps = [(gain * (2.0 if code == 2 else 1.0), delay) for code, (gain, delay) in enumerate(IDEAL)]
    result = model.pick(tmp_path, taps, ((14 / 31, 2 * STEP_NS),))
    assert dict(zip(result.delay_codes, result.weight_codes))[2] == -7


def test_bad_parameters_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.pick(tmp_path, IDEAL[:4], model.CHANNEL_A)
    with pytest.raises(model.ModelError):
        model.parse("tap 0 dsel 0 code 1\n")
