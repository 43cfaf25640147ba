# ===========================================================================
# test_trim.py    Production trim procedure
# ===========================================================================

import pytest

from fultap import tone, trim, trim_range

# 2 % steps, one of 3 % below the carry
POINTS = {0: 0.83, 7: 0.97, 8: 1.0, 9: 1.02, 15: 1.14}


def test_nominal_part_keeps_code_8():
    assert trim.pick(1.0, points=POINTS)[0] == 8


def test_low_gain_raises_code():
    # 4 % low needs two steps of 2 %
    code, predicted = trim.pick(0.96, points=POINTS)
    assert code == 10
    assert predicted == pytest.approx(0.96 * 1.04)


def test_high_gain_lowers_code_across_the_carry():
    # 3 % high takes the one 3 % step, not one or two 2 % steps
    code, predicted = trim.pick(1.03, points=POINTS)
    assert code == 7
    assert predicted == pytest.approx(1.03 * 0.97)


def test_law_interpolates_between_measured_codes():
    assert trim.law(3, POINTS) == pytest.approx(0.83 + 3 / 7 * 0.14)
    assert trim.law(12, POINTS) == pytest.approx(1.08)
    assert trim.law(8, POINTS) == 1.0


def test_out_of_range_clamps():
    assert trim.pick(0.5, points=POINTS)[0] == 15
    assert trim.pick(2.0, points=POINTS)[0] == 0


def test_bad_readings_fail(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.pick(float("nan"), points=POINTS)
    with pytest.raises(trim.TrimError):
        trim.pick(-1.0, points=POINTS)
    path = tmp_path / "measured.csv"
    path.write_text("0,0.1,0.1\n0,0.1,0.2\n")
    with pytest.raises(trim.TrimError):
        trim.read(path)
    path.write_text("0,0.1,abc\n")
    with pytest.raises(trim.TrimError):
        trim.read(path)
    with pytest.raises(trim.TrimError):
        trim.read(tmp_path / "missing.csv")


def test_law_file_round_trip(tmp_path):
    path = tmp_path / "law.txt"
    path.write_text(trim_range.law_text(POINTS))
    assert trim.read_law(path) == POINTS


@pytest.mark.parametrize("text", [
    "0 0.83\n8 1.0\n",                          # no code 15
    "0 0.83\n8 1.0\n15 1.14\n15 1.15\n",        # repeated
    "0 0.83\n8 1.01\n15 1.14\n",                # code 8 not 1
    "0 1.05\n8 1.0\n15 1.14\n",                 # falls
    "0 0.83\n8 one\n15 1.14\n",                 # garbled
])
def test_bad_law_fails(tmp_path, text):
    path = tmp_path / "law.txt"
    path.write_text(text)
    with pytest.raises(trim.TrimError):
        trim.read_law(path)
    with pytest.raises(trim.TrimError):
        trim.read_law(tmp_path / "missing.txt")


def test_command_line(tmp_path, capsys):
    law = tmp_path / "law.txt"
    law.write_text(trim_range.law_text(POINTS))
    path = tmp_path / "measured.csv"
    path.write_text("0,0.1,0.096\n1,0.1,0.103\n")
    assert trim.main([str(path), "--law", str(law)]) == 0
    out = capsys.readouterr().out
    assert "tap 0 trim 10" in out and "tap 1 trim 7" in out


# ---------------------------------------------------------------------------
# Trim range figures
# ---------------------------------------------------------------------------

def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_range_figures():
    gains = {code: 0.9 * (45 + code) / 53 for code in (0, 8, 15)}
    result = figures(trim_range.range_figures(gains))
    assert result["up_pct"] == pytest.approx(100 * 7 / 53, abs=1e-3)
    assert result["down_pct"] == pytest.approx(100 * 8 / 53, abs=1e-3)
    assert result["mean_step_pct"] == pytest.approx(100 / 53, abs=1e-3)


def test_carry_steps_keep_their_side():
    # law mean step 2 %; the step into 8 is 1.5 mean steps, the step out of it 1.0
    points = {0: 0.84, 8: 1.0, 15: 1.14}
    result = figures(trim_range.carry_figures({7: 0.97, 8: 1.0, 9: 1.02}, points))
    assert result["carry_dnl_below"] == pytest.approx(0.5, abs=1e-4)
    assert result["carry_dnl_above"] == pytest.approx(0.0, abs=1e-4)
    result = figures(trim_range.carry_figures({7: 0.98, 8: 1.0, 9: 1.03}, points))
    assert result["carry_dnl_below"] == pytest.approx(0.0, abs=1e-4)
    assert result["carry_dnl_above"] == pytest.approx(0.5, abs=1e-4)
    assert result["carry_dnl_steps"] == pytest.approx(0.5, abs=1e-4)


def test_law_mismatch():
    measured = {**POINTS, 7: 0.975}
    assert trim_range.law_mismatch_pct(measured, POINTS) == pytest.approx(0.5)


def test_joined_law(tmp_path):
    (tmp_path / "range.txt").write_text("8 1.0\n15 1.14\n0 0.83\n")
    (tmp_path / "carry.txt").write_text("8 1.0\n7 0.97\n9 1.02\n")
    out = tmp_path / "law.txt"
    assert trim_range.command(["join", str(out), str(tmp_path / "range.txt"), str(tmp_path / "carry.txt")]) == 0
    assert trim.read_law(out) == POINTS
    assert out.read_text().startswith("# Trim law")

    # a half law and a garbled one fail
    assert trim_range.command(["join", str(out), str(tmp_path / "carry.txt")]) == 1
    (tmp_path / "bad.txt").write_text("8 one\n")
    assert trim_range.command(["join", str(out), str(tmp_path / "range.txt"), str(tmp_path / "bad.txt")]) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_model_trims_take_the_worst_in_either_order(order):
    codes = (0, 15)[::order]
    model = {0: 0.85 * 10 ** (0.05 / 20), 15: 1.13 * 10 ** (-0.15 / 20)}
    transistor = {0: 0.85, 15: 1.13}
    result = figures(trim_range.model_figures(model, transistor, codes))
    assert result["model_error_trim0_db"] == pytest.approx(0.05, abs=1e-4)
    assert result["model_error_trim15_db"] == pytest.approx(-0.15, abs=1e-4)
    assert result["model_error_db"] == pytest.approx(0.15, abs=1e-4)


def test_model_trims_without_a_tone_fail():
    with pytest.raises(tone.MeasureError):
        trim_range.model_figures({0: 0.9, 15: 1.1}, {0: 0.0, 15: 1.1})


def test_range_bench_takes_no_mode():
    assert trim_range.command(["carry"]) == 2
