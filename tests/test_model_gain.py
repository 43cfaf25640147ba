# ===========================================================================
# test_model_gain.py    Model against transistor stage gains
# ===========================================================================

import math

import numpy as np
import pytest

from fultap import model_gain, tone


def test_stage_gains_on_known_waveform():
    time = np.linspace(0, 300e-9, 12001)
    transmit = 0.1 * np.sin(2 * math.pi * 5e6 * time)
    gain = np.where(time < 150e-9, 0.5, 0.8)
    out = gain * 0.1 * np.sin(2 * math.pi * 5e6 * (time - 7e-9))
    first, second = model_gain.stage_gains(time, transmit, out, [(40e-9, 86.875e-9), (200e-9, 246.875e-9)])
    assert abs(first) == pytest.approx(0.5, rel=1e-3)
    assert abs(second) == pytest.approx(0.8, rel=1e-3)
    assert -np.angle(first) / (2 * math.pi * 5e6) == pytest.approx(7e-9, abs=5e-12)


def test_errors_in_db_and_the_worst_of_either_sign():
    transistor = [1.0, 1.0, 0.5]
    model = [1.0 * 10 ** (0.1 / 20), 1.0 * 10 ** (-0.3 / 20), 0.5]
    errors = model_gain.errors_db(model, transistor)
    assert errors == pytest.approx([0.1, -0.3, 0.0], abs=1e-9)
    assert max(abs(e) for e in errors) == pytest.approx(0.3)
    assert max(abs(e) for e in model_gain.errors_db(list(reversed(model)), list(reversed(transistor)))) == pytest.approx(0.3)


def test_a_tap_of_the_other_sign_or_no_tone_fails():
    with pytest.raises(tone.MeasureError):
        model_gain.errors_db([-1.0], [1.0])
    with pytest.raises(tone.MeasureError):
        model_gain.errors_db([1.0], [0.0])


def test_model_stages_follow_the_deck_settings():
    stages = model_gain.model_stages(model_gain.WEIGHT_PLAN, model_gain.WEIGHT_VALUES)
    assert len(stages) == 4
    assert [stage[0] for stage in stages] == pytest.approx([0.0] + [t * 1e9 for t in model_gain.WEIGHT_PLAN.switches])
    assert [stage[2][0] for stage in stages] == [13, -21, 31, 31]
    assert [stage[3][0] for stage in stages] == [8, 8, 0, 15]
    assert all(stage[1][0] == model_gain.STAGE_DELAY for stage in stages)
    assert all(stage[2][1:] == [0, 0, 0] for stage in stages)
    delays = model_gain.model_stages(model_gain.DELAY_PLAN, model_gain.DELAY_VALUES)
    assert [stage[1][0] for stage in delays] == [0, 1, 2, 3, 4]
    assert len(model_gain.STAGE_NAMES) == len(delays) + len(stages) == 9
