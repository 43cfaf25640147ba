# ===========================================================================
# test_model.py    Code picker, pulse responses and model runs
# ===========================================================================

import cmath
import math

import numpy as np
import pytest

from fultap import model, model_run

STEP_NS = 3.125
LATENCY_NS = 2.0
GRID = model.GRID_MHZ
LINEAR_GM = {code: code / 31 for code in range(-31, 32)}


def ideal_taps(strength=None):
    strength = strength or {}
    return [strength.get(k, 1.0) * np.exp(-2j * math.pi * GRID * 1e-3 * (LATENCY_NS + STEP_NS * k)) for k in range(5)]


def ideal_channel(channel):
    return sum(gain * np.exp(-2j * math.pi * GRID * 1e-3 * (LATENCY_NS + delay)) for gain, delay in channel)


def residual_db(taps, channel, picked, gm=LINEAR_GM):
    """The canceller equation written out in Python, for comparison."""
    h = ideal_channel(channel)
    c = sum(gm[code] * taps[k] for k, code in zip(picked.delay_codes, picked.weight_codes))
    return 20 * np.log10(np.abs(h) / np.abs(h + c))


# ---------------------------------------------------------------------------
# Picker
# ---------------------------------------------------------------------------

def test_channel_a_meets_and_agrees(tmp_path):
    taps = ideal_taps()
    picked = model.pick(tmp_path, taps, ideal_channel(model.CHANNEL_A), LINEAR_GM)
    worst = residual_db(taps, model.CHANNEL_A, picked)[GRID <= 10].min()
    assert worst >= 25
    assert worst == pytest.approx(picked.figures["cancel_fit_db"], abs=0.01)


def test_channel_on_a_tap_is_cancelled_with_the_opposite_sign(tmp_path):
    channel = ((-15 / 31, 2 * STEP_NS),)
    picked = model.pick(tmp_path, ideal_taps(), ideal_channel(channel), LINEAR_GM)
    chosen = dict(zip(picked.delay_codes, picked.weight_codes))
    assert chosen[2] == 15
    assert all(code == 0 for delay, code in chosen.items() if delay != 2)
    assert picked.figures["cancel_fit_db"] > 100


def test_tap_gain_is_used(tmp_path):
    channel = ((14 / 31, 2 * STEP_NS),)
    picked = model.pick(tmp_path, ideal_taps({2: 2.0}), ideal_channel(channel), LINEAR_GM)
    assert dict(zip(picked.delay_codes, picked.weight_codes))[2] == -7


def test_dac_table_is_used(tmp_path):
    # codes below 16 give 10 % less than a straight line through full scale
    gm = {code: code / 31 * (0.9 if abs(code) < 16 else 1.0) for code in range(-31, 32)}
    taps = ideal_taps()
    picked = model.pick(tmp_path, taps, ideal_channel(model.CHANNEL_A), gm)
    ratios = {code: value / gm[31] for code, value in gm.items()}
    worst = residual_db(taps, model.CHANNEL_A, picked, ratios)[GRID <= 10].min()
    assert worst == pytest.approx(picked.figures["cancel_fit_db"], abs=0.01)
    assert worst != pytest.approx(residual_db(taps, model.CHANNEL_A, picked)[GRID <= 10].min(), abs=0.1)


def test_bad_input_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.pick(tmp_path, ideal_taps()[:4], ideal_channel(model.CHANNEL_A), LINEAR_GM)
    with pytest.raises(model.ModelError):
        model.parse("tap 0 dsel 0 code 1\n")


# ---------------------------------------------------------------------------
# Pulse responses
# ---------------------------------------------------------------------------

def test_response_of_a_delayed_scaled_pulse():
    time = np.arange(0, 320e-9, 50e-12)
    transmit = 0.1 * np.exp(-0.5 * ((time - 80e-9) / 3e-9) ** 2)
    out = 0.7 * 0.1 * np.exp(-0.5 * ((time - 84e-9) / 3e-9) ** 2)
    h = model.response(time, transmit, out)
    assert np.abs(h) == pytest.approx(0.7, rel=1e-6)
    delay = -np.angle(h[GRID == 5.0][0]) / (2 * math.pi * 5e6)
    assert delay == pytest.approx(4e-9, abs=1e-13)


def test_unsettled_response_fails():
    time = np.arange(0, 320e-9, 50e-12)
    transmit = np.exp(-0.5 * ((time - 80e-9) / 3e-9) ** 2)
    with pytest.raises(model.ModelError):
        model.response(time, transmit, np.ones_like(time))


def test_full_scale_and_channel_paths():
    taps = [0.9 * t for t in ideal_taps()]
    gain, latency = model.full_scale(taps)
    assert gain == pytest.approx(0.9) and latency == pytest.approx(LATENCY_NS)
    z = lambda frequency: 2000 / (1 + 2j * math.pi * frequency * 1e-9)
    (g1, d1), (g2, d2) = model.channel_paths(model.CHANNEL_A, taps, z)
    assert g1 == pytest.approx(0.8 * 0.9 / abs(z(5e6)))
    assert g2 == pytest.approx(-0.45 * 0.9 / abs(z(5e6)))
    assert d1 == pytest.approx(LATENCY_NS + 1.4 + cmath.phase(z(5e6)) / (2 * math.pi * 5e6) * 1e9)
    with pytest.raises(model.ModelError):
        model.full_scale([-t for t in taps])


# ---------------------------------------------------------------------------
# Time-domain model
# ---------------------------------------------------------------------------

def ideal_parameters(path, gm_fs=6e-4, resistance=2000.0, natural_mhz=500.0, zeta=0.7, gain=0.9, beta=0.0):
    lines = [f"gm {code} {gm_fs * code / 31:.8e}" for code in range(-31, 32)]
    lines.append(f"tia {resistance} {natural_mhz} {zeta}")
    lines += [f"delay {k} {gain} {beta} 0.05 0.15 0.05 0.0" for k in range(5)]
    lines += [f"trim {t} {(45 + t) / 53:.8f}" for t in range(16)]
    path.write_text("\n".join(lines) + "\n")
    return path


def tone_gain(time, transmit, out, start, stop):
    window = (time >= start) & (time < stop)
    phasor = np.exp(-2j * math.pi * 5e6 * time[window])
    return (out[window] @ phasor) / (transmit[window] @ phasor)


def test_model_gain_delay_and_trim(tmp_path):
    parameters = ideal_parameters(tmp_path / "parameters.txt")
    stages = [(0.0, [0, 1, 2, 3], [31, 0, 0, 0], [8, 8, 8, 8]),
              (400.0, [3, 1, 2, 3], [31, 0, 0, 0], [8, 8, 8, 8]),
              (800.0, [3, 1, 2, 3], [-15, 0, 0, 0], [15, 8, 8, 8])]
    time, transmit, out, reference = model_run.run(tmp_path, "ideal", parameters, stages, 1200.0)
    first = tone_gain(time, transmit, out, 200e-9, 400e-9)
    second = tone_gain(time, transmit, out, 600e-9, 800e-9)
    third = tone_gain(time, transmit, out, 1000e-9, 1200e-9)

    # a Cs/K, gm and R, with the hold's half-period averaging at 5 MHz
    hold = math.sin(math.pi * 5e6 * 3.125e-9) / (math.pi * 5e6 * 3.125e-9)
    assert abs(first) == pytest.approx(0.9 * 6e-4 * 2000 * hold, rel=2e-3)
    delay_step = (np.angle(first) - np.angle(second)) / (2 * math.pi * 5e6)
    assert delay_step == pytest.approx(3 * 3.125e-9, abs=10e-12)
    assert third / second == pytest.approx(-15 / 31 * 60 / 53, rel=1e-3)
    assert np.all(reference == 0)


def test_model_refuses_missing_parameters(tmp_path):
    parameters = ideal_parameters(tmp_path / "parameters.txt")
    parameters.write_text("\n".join(line for line in parameters.read_text().splitlines() if not line.startswith("trim 8 ")))
    with pytest.raises(model_run.ModelError):
        model_run.run(tmp_path, "broken", parameters, [(0.0, [0, 1, 2, 3], [31, 0, 0, 0], [8, 8, 8, 8])], 50.0)
    parameters.write_text("\n".join(line for line in ideal_parameters(tmp_path / "p.txt").read_text().splitlines()
                                     if not line.startswith("trim ") or line.startswith("trim 8 ")))
    stage = (0.0, [0, 1, 2, 3], [31, 0, 0, 0], [8, 8, 8, 8])
    model_run.run(tmp_path, "trim8", parameters, [stage], 50.0)
    with pytest.raises(model_run.ModelError):
        model_run.run(tmp_path, "trim0", parameters, [(0.0, [0, 1, 2, 3], [31, 0, 0, 0], [0, 8, 8, 8])], 50.0)
    parameters.write_text("gm 0 zero\n")
    with pytest.raises(model_run.ModelError):
        model_run.run(tmp_path, "garbled", parameters, [(0.0, [0, 1, 2, 3], [31, 0, 0, 0], [8, 8, 8, 8])], 50.0)
