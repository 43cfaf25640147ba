# ===========================================================================
# test_schedule.py    Stage timing and setting sources
# ===========================================================================

import pytest

from fultap import schedule


def test_windows_follow_their_settling():
    plan = schedule.plan(["code", "delay"])
    assert plan.windows[0] == pytest.approx((65e-9, 127.5e-9))
    assert plan.switches == pytest.approx([127.5e-9, 210e-9])
    assert plan.windows[2][0] == pytest.approx(245e-9)
    assert plan.stop == pytest.approx(307.5e-9)


def test_first_window_and_per_change_windows():
    plan = schedule.plan([("code", 100e-9), "trim"], first=200e-9, start=40e-9)
    assert plan.windows[0] == pytest.approx((40e-9, 240e-9))
    assert plan.windows[1] == pytest.approx((260e-9, 360e-9))
    assert plan.windows[2] == pytest.approx((400e-9, 462.5e-9))


def test_window_is_whole_frames():
    assert schedule.WINDOW / (5 * schedule.PERIOD) == pytest.approx(4)
    assert schedule.TONE_PERIOD == pytest.approx(64 * schedule.PERIOD)


def test_unknown_change_fails():
    with pytest.raises(KeyError):
        schedule.plan(["trim?"])


def test_trim_change_waits_longer_than_a_weight_change():
    trim = schedule.plan(["trim"]).windows[1][0] - schedule.plan([]).windows[0][1]
    code = schedule.plan(["code"]).windows[1][0] - schedule.plan([]).windows[0][1]
    assert trim == pytest.approx(schedule.AFTER_TRIM)
    assert code == pytest.approx(schedule.AFTER_CODE)
    assert trim > code


# ---------------------------------------------------------------------------
# Setting sources
# ---------------------------------------------------------------------------

def sources(plan, values):
    return {line.split()[1]: line for line in schedule.sources(plan, values)}


def test_every_pin_has_one_source_with_idle_defaults():
    found = sources(schedule.plan([]), {})
    assert len(found) == 4 * (3 + 6 + 4)
    assert found["dsel2_1"].endswith("{vddd*1}") and found["dsel2_0"].endswith("{vddd*0}")
    assert found["trim3_3"].endswith("{vddd*1}") and found["trim3_0"].endswith("{vddd*0}")
    assert all(found[f"code1_{bit}"].endswith("{vddd*0}") for bit in range(6))


@pytest.mark.parametrize("weight, levels", [(-6, [0, 1, 1, 0, 0, 1]), (25, [1, 0, 0, 1, 1, 0]), (-31, [1] * 6)])
def test_weight_bits_are_magnitude_and_sign(weight, levels):
    assert schedule.bits("code", weight) == levels


def test_step_at_the_switch_and_last_value_held():
    plan = schedule.plan(["code", "code"])
    found = sources(plan, {"code0": [0, 1], "trim1": 9})
    assert found["code0_0"].split("PWL(")[1] == "0 {vddd*0} 127.5000n {vddd*0} 127.6000n {vddd*1})"
    assert "PWL" not in found["trim1_0"] and found["trim1_0"].endswith("{vddd*1}")
    assert found["trim1_3"].endswith("{vddd*1}")


def test_out_of_range_settings_fail():
    plan = schedule.plan(["code"])
    with pytest.raises(ValueError):
        schedule.sources(plan, {"code0": [0, 32]})
    with pytest.raises(ValueError):
        schedule.sources(plan, {"trim0": 16})
    with pytest.raises(ValueError):
        schedule.sources(plan, {"dsel4": 1})
    with pytest.raises(ValueError):
        schedule.sources(plan, {"code0": [0, 1, 2]})
