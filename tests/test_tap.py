# ===========================================================================
# test_tap.py    Tap bench stages, model agreement and figures
# ===========================================================================

import math

import numpy as np
import pytest

from fultap import delay, schedule, tap, tone

PERIOD = schedule.PERIOD
TONE = tap.TONE_HZ
PLAN = tap.PLAN


# ---------------------------------------------------------------------------
# Synthetic waves
# ---------------------------------------------------------------------------

def stage_wave(time, gains, latencies, plan=PLAN, amplitude=0.1):
    """OUT of a tap whose gain and latency change at each switch of the plan."""
    out = np.zeros_like(time)
    bounds = [0.0] + list(plan.switches) + [plan.stop + 1e-9]
    for gain, latency, low, high in zip(gains, latencies, bounds, bounds[1:]):
        inside = (time >= low) & (time < high)
        out[inside] = gain * amplitude * np.sin(2 * math.pi * TONE * (time[inside] - latency))
    return out


def ring_gates(time, codes, plan=PLAN):
    """Track, bottom-plate and release gates of five paths; release code + 1 phases after tracking."""
    edges = delay.FIRST_EDGE_S + PERIOD * np.arange(int(plan.stop / PERIOD) + 2)
    bounds = [0.0] + list(plan.switches) + [plan.stop + 1e-9]
    columns = [np.zeros_like(time) for _ in range(3 * delay.PATHS)]
    for n, edge in enumerate(edges):
        path = n % delay.PATHS
        stage = max(k for k, low in enumerate(bounds[:-1]) if edge >= low)
        code = codes[min(stage, len(codes) - 1)]
        for column, opening in ((path, edge + PERIOD / 2 + 0.3e-9), (delay.PATHS + path, edge + PERIOD / 2 + 0.2e-9),
                                (2 * delay.PATHS + path, edge + (code + 1) * PERIOD + 0.3e-9)):
            columns[column][(time >= opening) & (time < opening + 1.2e-9)] = 1.2
    return columns


def write_run(folder, gains, latencies, step=0.02e-9):
    time = np.arange(0.0, PLAN.stop + 1e-9, step)
    transmit = 0.1 * np.sin(2 * math.pi * TONE * time)
    out = stage_wave(time, gains, latencies)
    hold = 0.5 * transmit
    np.savetxt(folder / delay.WAVE_FILE, np.column_stack([time, out, time, transmit, time, hold]), fmt="%.6e")
    gates = ring_gates(time, [0, 1, 2, 3, 4])
    np.savetxt(folder / delay.GATE_FILE, np.column_stack([column for gate in gates for column in (time, gate)]),
               fmt="%.4e")


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

def test_plan_holds_a_tone_period_then_six_settled_stages():
    assert PLAN.windows[0][1] - PLAN.windows[0][0] == pytest.approx(schedule.TONE_PERIOD)
    assert len(PLAN.windows) == 7
    assert PLAN.stop == pytest.approx(820e-9)
    for start, stop in tap.measure_windows():
        assert stop - start == pytest.approx(schedule.WINDOW)
    assert tap.measure_windows()[0][1] == pytest.approx(PLAN.windows[0][1])


def test_model_stages_follow_the_deck_settings():
    stages = tap.model_stages(PLAN, tap.VALUES)
    assert [stage[1][0] for stage in stages] == [0, 1, 2, 3, 4, 4, 4]
    assert [stage[2][0] for stage in stages] == [31, 31, 31, 31, 31, -16, 13]
    assert [stage[0] for stage in stages] == pytest.approx([0.0] + [t * 1e9 for t in PLAN.switches])
    assert all(stage[2][1:] == [0, 0, 0] and stage[3] == [8, 8, 8, 8] for stage in stages)


def test_sources_switch_only_tap_0():
    lines = schedule.sources(PLAN, tap.VALUES)
    stepping = sorted(line.split()[1] for line in lines if "PWL" in line)
    assert stepping == ["code0_0", "code0_1", "code0_2", "code0_3", "code0_4", "code0_5", "dsel0_0", "dsel0_1", "dsel0_2"]
    sign = next(line for line in lines if line.split()[1] == "code0_5")
    assert "655.0000n {vddd*0} 655.1000n {vddd*1}" in sign and "737.5000n {vddd*1} 737.6000n {vddd*0}" in sign


# ---------------------------------------------------------------------------
# Stage gains and agreement
# ---------------------------------------------------------------------------

def test_stage_gains_give_gain_and_delay():
    time = np.arange(0.0, PLAN.stop + 1e-9, 0.05e-9)
    transmit = 0.1 * np.sin(2 * math.pi * TONE * time)
    gains = [1.0, 0.98, 0.97, 0.96, 0.95, 0.5, 0.4]
    latencies = [7e-9 + code * PERIOD for code in range(5)] + [19.5e-9, 19.5e-9]
    measured = tap.stage_gains(time, transmit, stage_wave(time, gains, latencies), tap.measure_windows())
    for gain, latency, value in zip(gains, latencies, measured):
        assert abs(value) == pytest.approx(gain, rel=1e-3)
        assert tone.delay_of(1.0, value, TONE) == pytest.approx(latency, abs=2e-12)


def test_settled_stages_do_not_move_and_a_settling_tail_does():
    time = np.arange(0.0, PLAN.stop + 1e-9, 0.05e-9)
    transmit = 0.1 * np.sin(2 * math.pi * TONE * time)
    out = stage_wave(time, [1.0] * 7, [7e-9] * 7)
    moves = tap.settling_moves(time, transmit, out, tap.measure_windows())
    assert max(moves["shift"] + moves["drift"]) < 0.01
    tail = np.where(time > PLAN.switches[0], 0.02 * np.exp(-(time - PLAN.switches[0]) / 20e-9), 0.0)
    moves = tap.settling_moves(time, transmit, out + tail, tap.measure_windows()[1:2])
    assert moves["shift"][0] > 0.1 and moves["drift"][0] > 0.1


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_takes_magnitude_and_phase_with_their_signs(order):
    transistor = [1.0, 0.5 * np.exp(1j * math.radians(10.0))]
    model = [10 ** (0.1 / 20) * np.exp(1j * math.radians(0.5)), 0.5 * np.exp(1j * math.radians(9.7))]
    magnitudes, phases = tap.agreement(model[::order], transistor[::order])
    assert magnitudes[::order] == pytest.approx([0.1, 0.0], abs=1e-9)
    assert phases[::order] == pytest.approx([0.5, -0.3], abs=1e-9)
    assert max(abs(p) for p in phases) == pytest.approx(0.5)


def test_agreement_fails_on_sign_or_silence():
    with pytest.raises(tone.MeasureError):
        tap.agreement([-1.0], [1.0])
    with pytest.raises(tone.MeasureError):
        tap.agreement([1.0], [0.0])


# ---------------------------------------------------------------------------
# Figures from the run files
# ---------------------------------------------------------------------------

def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_run_gives_delay_error_and_clean_spectrum(tmp_path):
    errors = [0.0, 0.05e-9, -0.12e-9, 0.08e-9, 0.02e-9]
    latencies = [7e-9 + code * PERIOD + error for code, error in enumerate(errors)] + [19.5e-9] * 2
    write_run(tmp_path, [1.0, 0.99, 0.99, 0.98, 0.98, -0.52, 0.42], latencies)
    lines, gains = tap.transistor_figures(tmp_path)
    found = figures(lines)
    assert found["window_bad_frames"] == 0 and found["window_overlaps"] == 0
    assert found["delay_error_ns"] == pytest.approx(0.12, abs=2e-3)
    assert found["step2_error_ns"] == pytest.approx(-0.12, abs=2e-3)
    assert found["sfdr_db"] > 80
    assert abs(gains[5]) == pytest.approx(0.52, rel=1e-3)
    assert found["weight-16_delay_shift_ns"] == pytest.approx(19.5 - 7 - 4 * PERIOD * 1e9 - 0.02, abs=2e-3)


@pytest.mark.parametrize("weight", [-16, 13])
def test_weight_delay_shift_takes_the_sign_out(weight):
    full_scale = 0.98 * np.exp(-2j * math.pi * TONE * 19.5e-9)
    gain = math.copysign(0.5, weight) * np.exp(-2j * math.pi * TONE * 19.56e-9)
    assert tap.weight_delay_shift(gain, weight, full_scale) == pytest.approx(0.06e-9, abs=1e-13)


def test_a_missed_release_withholds_the_delay_figure(tmp_path):
    write_run(tmp_path, [1.0] * 7, [7e-9 + code * PERIOD for code in range(5)] + [19.5e-9] * 2)
    data = np.loadtxt(tmp_path / delay.GATE_FILE)
    column = 2 * (2 * delay.PATHS + 1) + 1
    data[(data[:, 0] > 400e-9) & (data[:, 0] < 420e-9), column] = 0.0
    np.savetxt(tmp_path / delay.GATE_FILE, data, fmt="%.4e")
    found = figures(tap.transistor_figures(tmp_path)[0])
    assert found["window_bad_frames"] > 0
    assert "delay_error_ns" not in found


def test_an_inverted_tap_fails(tmp_path):
    write_run(tmp_path, [-1.0] * 7, [7e-9] * 7)
    with pytest.raises(tone.MeasureError, match="inverted"):
        tap.transistor_figures(tmp_path)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(tone.MeasureError):
        tap.transistor_figures(tmp_path)
    (tmp_path / delay.WAVE_FILE).write_text("0 1 2\nnot numbers\n")
    with pytest.raises(tone.MeasureError):
        tap.transistor_figures(tmp_path)


def test_a_short_spectrum_stage_fails():
    short = schedule.plan(["delay"], first=100e-9)
    time = np.arange(0.0, short.stop, 0.1e-9)
    with pytest.raises(tone.MeasureError, match="tone period"):
        tap.spectrum_record(time, np.zeros_like(time), short)


def test_shared_stages_take_stage_0_offset_and_weights_their_own():
    time = np.arange(0.0, PLAN.stop + 1e-9, 0.05e-9)
    transmit = 0.1 * np.sin(2 * math.pi * TONE * time)
    out = stage_wave(time, [1.0] * 7, [7e-9 + code * PERIOD for code in range(5)] + [19.5e-9] * 2) + 0.004
    constants = tap.stage_constants(time, transmit, out)
    assert [c is None for c in constants] == [False] * 5 + [True] * 2
    assert constants[0][0] == pytest.approx(0.004, abs=2e-5)
    gains = tap.stage_gains(time, transmit, out, tap.measure_windows(), constants)
    assert tone.delay_of(1.0, gains[3], TONE) == pytest.approx(7e-9 + 3 * PERIOD, abs=2e-12)
    wrong = [(0.0, 0.0)] * 7
    moved = tap.stage_gains(time, transmit, out, tap.measure_windows(), wrong)
    assert abs(tone.delay_of(1.0, moved[3], TONE) - tone.delay_of(1.0, gains[3], TONE)) > 1e-10


def test_the_high_common_mode_spectrum_runs_only_where_it_is_judged(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(tap.ngspice, "run", lambda deck, folder, name, *args, **kwargs: runs.append((deck, name)))
    assert tap.high_common_mode(tmp_path, "tt") == [] and tap.high_common_mode(tmp_path, "ff_hot") == []
    assert runs == []
    # at ss_cold the deck runs, and a run that wrote no wave fails
    with pytest.raises(tone.MeasureError):
        tap.high_common_mode(tmp_path, "ss_cold")
    assert runs == [("benches/sfdr_cm200.sp", "sfdr_cm200")]
