# ===========================================================================
# test_schedule.py    Stage timing of the whole-macro benches
# ===========================================================================

import pytest

from fultap import schedule


def test_windows_follow_their_settling():
    plan = schedule.plan(["code", "delay"])
    assert plan.windows[0] == pytest.approx((65e-9, 127.5e-9))
    assert plan.switches == pytest.approx([127.5e-9, 210e-9])
    assert plan.windows[2][0] == pytest.approx(245e-9)
    assert plan.stop == pytest.approx(307.5e-9)


def test_window_is_whole_frames():
    assert schedule.WINDOW / (5 * schedule.PERIOD) == pytest.approx(4)


def test_overrides_extend_the_last_stage():
    settings = dict(schedule.overrides(schedule.plan(["code"]), {"code0": [0, 31], "trim1": 9}))
    assert settings["code0a"] == "0" and settings["code0b"] == "31" and settings["code0e"] == "31"
    assert settings["trim1a"] == settings["trim1e"] == "9"
    assert settings["tswitch1"] == "127.5000n"
    assert "tswitch2" not in settings


def test_too_many_changes_fail():
    with pytest.raises(ValueError):
        schedule.plan(["code"] * 5)
    with pytest.raises(KeyError):
        schedule.plan(["trim?"])


def test_delay_deck_matches_the_measurement_windows():
    import re
    from pathlib import Path

    deck = (Path(__file__).parent.parent / "benches/delay.sp").read_text()
    values = {name: float(number) * 1e-9 for name, number in re.findall(r"(tswitch\d|tstop)\s*=\s*([\d.]+)n", deck)}
    plan = schedule.plan(["delay"] * 4)
    assert [values[f"tswitch{n}"] for n in range(1, 5)] == pytest.approx(plan.switches)
    assert values["tstop"] == pytest.approx(plan.stop)


def test_trim_change_waits_longer_than_a_weight_change():
    trim = schedule.plan(["trim"]).windows[1][0] - schedule.plan([]).windows[0][1]
    code = schedule.plan(["code"]).windows[1][0] - schedule.plan([]).windows[0][1]
    assert trim == pytest.approx(schedule.AFTER_TRIM)
    assert code == pytest.approx(schedule.AFTER_CODE)
    assert trim > code
