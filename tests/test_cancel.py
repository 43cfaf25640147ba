# ===========================================================================
# test_cancel.py    Cancel bench settings and cancellation figure
# ===========================================================================

import cmath
import math

import numpy as np
import pytest

from fultap import cancel, model, schedule, tone

TONE = cancel.TONE_HZ


def test_channel_compensates_the_transimpedance():
    z = 2000 * cmath.exp(-1j * 2 * math.pi * TONE * 2e-9)
    settings = dict(cancel.channel_settings(((0.8, 1.4), (-0.45, 7.9)), 0.95, 3.0, z))
    assert float(settings["gpath1"]) == pytest.approx(0.8 * 0.95 / 4000)
    assert float(settings["gpath2"]) == pytest.approx(-0.45 * 0.95 / 4000)
    # line delay = latency + path delay - TIA delay
    assert settings["tpath1"] == "2.40000n"
    assert settings["tpath2"] == "8.90000n"


def test_picked_codes_switch_on_after_the_off_stage():
    pick = model.Pick([0, 1, 2, 4], [9, -26, 0, 31], {})
    overrides, sources = cancel.code_settings(pick)
    switch = f"{cancel.PLAN.switches[0] * 1e9:.4f}n"
    assert overrides == [("tstop", f"{cancel.PLAN.stop * 1e9:.4f}n")]
    lines = {line.split()[0]: line for line in sources}
    assert lines["Vdsel3_2"].endswith("{vddd*1}") and lines["Vdsel3_0"].endswith("{vddd*0}")
    # -26: magnitude bits 1, 3 and 4 and the sign step up at the switch
    for bit in (1, 3, 4, 5):
        assert f"PWL(0 {{vddd*0}} {switch} {{vddd*0}}" in lines[f"Vcode1_{bit}"]
    assert lines["Vcode1_0"].endswith("{vddd*0}") and lines["Vcode2_0"].endswith("{vddd*0}")


# ---------------------------------------------------------------------------
# Stage schedule
# ---------------------------------------------------------------------------

def test_on_stage_holds_one_tone_period_after_its_settling():
    (off_start, off_stop), (on_start, on_stop) = cancel.PLAN.windows
    assert off_stop - off_start == pytest.approx(schedule.WINDOW)
    assert off_start == pytest.approx(cancel.OFF_START)
    assert cancel.PLAN.switches == pytest.approx([off_stop])
    assert on_start - off_stop == pytest.approx(schedule.AFTER_WEIGHTS)
    # one ring turn of averaging leaves exactly one tone period of points
    assert on_stop - on_start - schedule.FRAME == pytest.approx(schedule.TONE_PERIOD)
    assert cancel.PLAN.stop == pytest.approx(on_stop)


# ---------------------------------------------------------------------------
# Cancellation figure
# ---------------------------------------------------------------------------

OFF, ON = 0.378, 0.006            # OUT over TX: 35.99 dB of cancellation
TAIL, TAU = 3e-3, 9e-9            # OUT after the weight step: a 3 mV tail, six times the residual tone
TX = 0.1


def waveform(path, off=OFF, on=ON, tail=TAIL, tau=TAU, transmit=TX, plan=cancel.PLAN, step=0.05e-9):
    """TX and OUT of a run: the channel's tone before the switch, the residual
    tone and a settling tail after it, on a slightly uneven time grid."""
    time = np.arange(0.0, plan.stop + step, step)
    time[1:-1] += 0.01e-9 * np.sin(np.arange(time.size - 2))
    switch = plan.switches[0]
    after = time >= switch
    tx = transmit * np.sin(2 * math.pi * TONE * time)
    gain = np.where(after, on, off) * TX
    out = gain * np.sin(2 * math.pi * TONE * (time - np.where(after, 20e-9, 7e-9)))
    out += np.where(after, tail * np.exp(-(time - switch) / tau), 0.0) - 0.02
    np.savetxt(path, np.column_stack([time, tx, time, out]))
    return time, tx, out


def known_db(off=OFF, on=ON):
    return 20 * math.log10(off / on)


def test_whole_period_reads_the_known_cancellation_beside_a_settling_tail(tmp_path):
    waveform(tmp_path / "c.txt")
    measured = cancel.cancellation(tmp_path / "c.txt")
    assert abs(measured.off) == pytest.approx(OFF, rel=1e-4)
    assert abs(measured.on) == pytest.approx(ON, rel=2e-3)
    assert measured.db(measured.off, measured.on) == pytest.approx(known_db(), abs=0.02)
    assert measured.unsettled() == []
    lines = dict(line.split(" = ") for line in measured.lines())
    assert float(lines["cancel_db"]) == pytest.approx(known_db(), abs=0.02)
    assert float(lines["cancel_shifted_db"]) == pytest.approx(known_db(), abs=0.1)
    assert float(lines["cancel_drift_db"]) == pytest.approx(known_db(), abs=0.1)
    assert abs(float(lines["off_shifted_pct"])) < 0.01 and abs(float(lines["off_drift_pct"])) < 0.01


def test_a_quarter_period_soon_after_the_step_misreads_the_same_waveform(tmp_path):
    time, tx, out = waveform(tmp_path / "c.txt")
    start, length = cancel.PLAN.switches[0] + 20e-9, schedule.SHORT_WINDOW
    short = (tone.fit(time, out, TONE, start, length, schedule.FRAME)
             / tone.fit(time, tx, TONE, start, length, schedule.FRAME))
    assert abs(20 * math.log10(OFF / abs(short)) - known_db()) > 3


def test_settling_time_of_the_tail(tmp_path):
    waveform(tmp_path / "c.txt")
    measured = cancel.cancellation(tmp_path / "c.txt")
    # the tail averaged over a ring turn F centred at t is TAIL exp(-t / TAU) sinh(F / 2 TAU) / (F / 2 TAU);
    # it meets a tenth of the tone, itself scaled by the average
    half = schedule.FRAME / 2
    averaged_tail = TAIL * math.sinh(half / TAU) / (half / TAU)
    averaged_tone = ON * TX * math.sin(math.pi * TONE * schedule.FRAME) / (math.pi * TONE * schedule.FRAME)
    expected = TAU * math.log(averaged_tail / (cancel.SETTLE_FRACTION * averaged_tone))
    assert measured.on_settle == pytest.approx(expected, abs=0.3e-9)
    margin = schedule.AFTER_WEIGHTS - schedule.FRAME / 2 - expected
    assert measured.settle_margin() == pytest.approx(margin, abs=0.3e-9)
    lines = dict(line.split(" = ") for line in measured.lines())
    assert float(lines["on_settle_margin_ns"]) == pytest.approx(margin * 1e9, abs=0.3)


def test_swapped_stages_read_negative(tmp_path):
    waveform(tmp_path / "c.txt", off=ON, on=OFF, tail=0.0)
    measured = cancel.cancellation(tmp_path / "c.txt")
    assert measured.db(measured.off, measured.on) == pytest.approx(-known_db(), abs=0.02)


def test_gains_scale_with_the_transmit_tone(tmp_path):
    # OUT keeps its level while TX doubles: both gains halve, the cancellation stays
    waveform(tmp_path / "c.txt", transmit=2 * TX)
    measured = cancel.cancellation(tmp_path / "c.txt")
    assert abs(measured.off) == pytest.approx(OFF / 2, rel=1e-4)
    assert measured.db(measured.off, measured.on) == pytest.approx(known_db(), abs=0.02)
    # a residual twice as large reads 6 dB less
    waveform(tmp_path / "c.txt", on=2 * ON)
    measured = cancel.cancellation(tmp_path / "c.txt")
    assert measured.db(measured.off, measured.on) == pytest.approx(known_db() - 20 * math.log10(2), abs=0.02)


def test_slow_tail_is_unsettled(tmp_path):
    # a tail still large at the on window's start moves the figure under both checks
    waveform(tmp_path / "c.txt", tail=20e-3, tau=40e-9)
    measured = cancel.cancellation(tmp_path / "c.txt")
    assert measured.settle_margin() < 0
    failures = measured.unsettled()
    assert any("before OUT settles" in failure for failure in failures)
    assert len([failure for failure in failures if "cancellation moves" in failure]) >= 1


def test_off_stage_drift_is_unsettled(tmp_path):
    time, tx, out = waveform(tmp_path / "c.txt")
    out += np.where(time < cancel.PLAN.switches[0], 5e-3 * np.exp(-time / 25e-9), 0.0)
    np.savetxt(tmp_path / "c.txt", np.column_stack([time, tx, time, out]))
    failures = cancel.cancellation(tmp_path / "c.txt").unsettled()
    assert any("off gain moves" in failure for failure in failures)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(tone.MeasureError):
        cancel.cancellation(tmp_path / "missing.txt")
    path = tmp_path / "c.txt"
    time, tx, out = waveform(path)
    # three columns instead of four
    np.savetxt(path, np.column_stack([time, tx, out]))
    with pytest.raises(tone.MeasureError):
        cancel.cancellation(path)
    # a non-numeric value
    text = path.read_text().splitlines()
    np.savetxt(path, np.column_stack([time, tx, time, out]))
    text = path.read_text().splitlines()
    text[500] = text[500].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(tone.MeasureError):
        cancel.cancellation(path)
    path.write_text("garbage\n")
    with pytest.raises(tone.MeasureError):
        cancel.cancellation(path)
    # a run that stopped before the on stage's period was over
    inside = time < cancel.PLAN.stop - 20e-9
    np.savetxt(path, np.column_stack([time[inside], tx[inside], time[inside], out[inside]]))
    with pytest.raises(tone.MeasureError):
        cancel.cancellation(path)


def test_silent_output_fails(tmp_path):
    time, tx, out = waveform(tmp_path / "c.txt")
    np.savetxt(tmp_path / "c.txt", np.column_stack([time, tx, time, np.zeros_like(out)]))
    with pytest.raises(tone.MeasureError):
        cancel.cancellation(tmp_path / "c.txt")


def test_on_stage_shorter_than_a_period_fails(tmp_path):
    plan = schedule.plan([("weights", schedule.SHORT_WINDOW)], first=schedule.SHORT_WINDOW)
    waveform(tmp_path / "c.txt", plan=plan)
    with pytest.raises(tone.MeasureError):
        cancel.cancellation(tmp_path / "c.txt", plan)


def test_wrong_sign_transimpedance_fails(tmp_path):
    path = tmp_path / "z.txt"
    np.savetxt(path, np.array([[4.75e6, -1900, 10], [5e6, -1900, 12], [5.25e6, -1900, 14]]))
    with pytest.raises(tone.MeasureError):
        cancel.read_transimpedance(path, TONE)
    np.savetxt(path, np.array([[4.75e6, 1900, -10], [5e6, 1950, -12]]))
    assert cancel.read_transimpedance(path, TONE) == complex(1950, -12)
    with pytest.raises(tone.MeasureError):
        cancel.read_transimpedance(path, 7e6)
