# ===========================================================================
# test_model_step.py    Moves of the model's figures when its step is halved
# ===========================================================================

import cmath
import math

import pytest

from fultap import model_run, model_step, tone


def test_moves_pick_the_largest_of_either_sign():
    coarse = ([1.0, 1.0, 1.0], 30.0)
    fine = ([1.002, 0.995, 1.001 * cmath.exp(1j * math.radians(-0.3))], 29.5)
    gain, phase, cancel = model_step.moves(coarse, fine)
    assert gain == pytest.approx(-0.5)
    assert phase == pytest.approx(-0.3)
    assert cancel == pytest.approx(-0.5)
    # the other order: every move changes sign
    gain, phase, cancel = model_step.moves(fine, coarse)
    assert gain == pytest.approx(100 * (1 / 0.995 - 1))
    assert phase == pytest.approx(0.3)
    assert cancel == pytest.approx(0.5)


def test_moves_refuse_unmatched_or_empty_runs():
    with pytest.raises(tone.MeasureError):
        model_step.moves(([1.0], 30.0), ([1.0, 1.0], 30.0))
    with pytest.raises(tone.MeasureError):
        model_step.moves(([], 30.0), ([], 30.0))
    with pytest.raises(tone.MeasureError):
        model_step.moves(([0.0], 30.0), ([1.0], 30.0))


def test_the_model_builds_at_the_step_asked(tmp_path, monkeypatch):
    calls = []

    class Done:
        returncode = 0
        stderr = ""

    monkeypatch.setattr(model_run.subprocess, "run", lambda command, **_: calls.append(command) or Done())
    monkeypatch.setattr(model_run, "STEP_NS", 0.005)
    model_run.build(tmp_path)
    assert "-Pfultap_model_bench.STEP_NS=0.005" in calls[0]
