# ===========================================================================
# test_convergence.py    Settledness of the full-scale gain
# ===========================================================================

import pytest

from fultap import convergence, tone


def test_deviations_against_the_reference():
    gains = {"reference": 1.0, "chosen": 1.002, "gear": 0.5}
    moved = convergence.deviations(gains)
    assert moved["chosen"] == pytest.approx(0.2)
    assert moved["gear"] == pytest.approx(-50.0)
    assert moved["reference"] == 0


def test_settled_moves_both_signs_and_sizes():
    gains = {"chosen": 1.0, "halved": 1.0009, "gear": 0.9985}
    checks = convergence.settled(gains)
    assert checks["halved"][0] == pytest.approx(0.09) and checks["halved"][1]
    assert checks["gear"][0] == pytest.approx(-0.15) and not checks["gear"][1]
    # the same moves with the roles of the two checks swapped
    swapped = convergence.settled({"chosen": 1.0, "halved": 0.9985, "gear": 1.0009})
    assert not swapped["halved"][1] and swapped["gear"][1]
    # a complex gain counts by its magnitude
    assert convergence.settled({"chosen": 1j, "halved": -1.0, "gear": 1.0})["halved"] == (0.0, True)


def test_a_missing_run_fails():
    with pytest.raises(tone.MeasureError):
        convergence.deviations({"chosen": 1.0})
    with pytest.raises(tone.MeasureError):
        convergence.settled({"chosen": 1.0, "halved": 1.0})
    with pytest.raises(tone.MeasureError):
        convergence.deviations({"reference": 0.0, "chosen": 1.0})
