# ===========================================================================
# test_trim.py    Production trim procedure
# ===========================================================================

import pytest

from fultap import trim


def test_nominal_part_keeps_code_8():
    assert trim.pick(1.0)[0] == 8


def test_low_gain_raises_code():
    # 4 % low needs about two steps of 1.89 %
    code, predicted = trim.pick(0.96)
    assert code == 10
    assert abs(predicted - 1.0) < 0.01


def test_high_gain_lowers_code():
    code, predicted = trim.pick(1.05)
    assert code == 5
    assert abs(predicted - 1.0) < 0.01


def test_law_steps_and_range():
    steps = [trim.law(code + 1) - trim.law(code) for code in range(15)]
    assert max(steps) - min(steps) < 1e-12
    assert trim.law(15) / trim.law(8) - 1 > 0.10
    assert 1 - trim.law(0) / trim.law(8) > 0.10


def test_out_of_range_clamps():
    assert trim.pick(0.5)[0] == 15
    assert trim.pick(2.0)[0] == 0


def test_bad_readings_fail(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.pick(float("nan"))
    with pytest.raises(trim.TrimError):
        trim.pick(-1.0)
    path = tmp_path / "measured.csv"
    path.write_text("0,0.1,0.1\n0,0.1,0.2\n")
    with pytest.raises(trim.TrimError):
        trim.read(path)
    path.write_text("0,0.1,abc\n")
    with pytest.raises(trim.TrimError):
        trim.read(path)
    with pytest.raises(trim.TrimError):
        trim.read(tmp_path / "missing.csv")


def test_command_line(tmp_path, capsys):
    path = tmp_path / "measured.csv"
    path.write_text("0,0.1,0.096\n1,0.1,0.105\n")
    assert trim.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "tap 0 trim 10" in out and "tap 1 trim 5" in out
