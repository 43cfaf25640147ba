# ===========================================================================
# test_blocks.py    Block-run parameters of the real-number model
# ===========================================================================

import math

import numpy as np
import pytest

from fultap import blocks

PERIOD = blocks.PERIOD


# ---------------------------------------------------------------------------
# DAC and TIA
# ---------------------------------------------------------------------------

def dac_printout(scale=6e-4, cin=2.2e-13):
    lines = [f"gm_code {code} {scale * code / 31:.6e}" for code in range(-31, 32)]
    return "\n".join(lines + [f"cin_f {cin:.5e}"])


def test_dac_table_and_capacitance():
    gm, cin = blocks.read_dac(dac_printout())
    assert gm[31] == pytest.approx(6e-4) and gm[-31] == pytest.approx(-6e-4) and gm[0] == 0
    assert cin == pytest.approx(2.2e-13)


def test_dac_missing_code_inverted_or_garbled_fails():
    text = dac_printout()
    with pytest.raises(blocks.BlockError):
        blocks.read_dac(text.replace("gm_code 5 ", "gm_code x "))
    with pytest.raises(blocks.BlockError):
        blocks.read_dac(dac_printout(scale=-6e-4))
    with pytest.raises(blocks.BlockError):
        blocks.read_dac(text.replace("cin_f", "cin"))


def test_tia_fit_recovers_resistance_and_poles():
    frequency = np.linspace(0.25e6, 20e6, 80)
    z = 2000 / (1 + 2j * 0.7 * frequency / 52e6 - (frequency / 52e6) ** 2)
    resistance, natural, zeta, error = blocks.fit_tia(frequency, z)
    assert resistance == pytest.approx(2000, rel=1e-9)
    assert natural == pytest.approx(52e6, rel=1e-9)
    assert zeta == pytest.approx(0.7, rel=1e-9)
    assert error < 1e-9
    with pytest.raises(blocks.BlockError):
        blocks.fit_tia(frequency, -z)


# ---------------------------------------------------------------------------
# Delay cell, on a hold waveform built from the model's own equations
# ---------------------------------------------------------------------------

def synthetic_run(plan, gain=0.86, beta=0.24, lag=-0.38e-9, opening=0.6e-9, tau=40e-12, feed=0.012, droop=0.0):
    """TX steps as the deck's sources make them, and the hold node they give."""
    stop = blocks.step_time(plan[-1].steps[-1] + 1) + 8 * PERIOD
    time = np.arange(0, stop, 5e-12)
    points = np.asarray(blocks.transmit_points(stop))
    transmit = 2 * np.interp(time, points[:, 0], points[:, 1])
    stage_of = lambda t: next(s for s in reversed(plan) if s.switch <= t)
    trims = {0: 0.86, 8: 1.0, 15: 1.1225}
    hold = np.zeros_like(time)
    value, index = 0.0, 0
    edges = int(stop / PERIOD)
    for n in range(edges):
        edge = blocks.edge_time(n)
        start = edge + opening
        # feedthrough of TX onto the held node up to this release
        while index < len(time) and time[index] < start:
            if index:
                value += feed * (transmit[index] - transmit[index - 1])
            hold[index] = value
            index += 1
        stage = stage_of(edge)
        sample = np.interp(blocks.edge_time(n - stage.code) - lag, time, transmit)
        a = gain * trims[stage.trim] * (1 - droop * stage.code)
        target = a * (1 - beta) * sample + beta * value
        old = value
        while index < len(time) and time[index] < edge + PERIOD / 2:
            value = target + (old - target) * math.exp(-(time[index] - start) / tau)
            hold[index] = value
            index += 1
    hold[index:] = value
    gate = np.where(((time - blocks.FIRST_EDGE - (-lag)) % PERIOD) < PERIOD / 2, 0.0, 1.2)
    return time, transmit, hold, gate


def test_delay_fits_recover_the_parameters():
    plan = blocks.delay_plan()
    time, transmit, hold, gate = synthetic_run(plan, droop=0.01)
    fits = blocks.fit_delay(time, transmit, hold, gate, plan)
    by_stage = {(fit.code, fit.trim): fit for fit in fits}
    assert by_stage[0, 8].gain == pytest.approx(0.86, rel=2e-3)
    assert by_stage[0, 0].gain == pytest.approx(0.86 * 0.86, rel=2e-3)
    assert by_stage[4, 8].gain == pytest.approx(0.86 * 0.96, rel=2e-3)
    assert by_stage[0, 8].beta == pytest.approx(0.24, abs=0.01)
    assert by_stage[0, 8].lag == pytest.approx(-0.38e-9, abs=10e-12)
    assert by_stage[2, 8].opening == pytest.approx(0.6e-9, abs=10e-12)
    assert by_stage[2, 8].tau == pytest.approx(40e-12, rel=0.1)
    assert by_stage[0, 8].feed == pytest.approx(0.012, rel=0.05)
    assert blocks.trim_law(fits)[0] == pytest.approx(0.86, rel=2e-3)


def test_hold_that_does_not_follow_fails():
    plan = blocks.delay_plan()
    time, transmit, hold, gate = synthetic_run(plan)
    with pytest.raises(blocks.BlockError):
        blocks.fit_delay(time, transmit, -hold, gate, plan)
    with pytest.raises(blocks.BlockError):
        blocks.fit_delay(time, transmit, hold, np.zeros_like(gate), plan)
    with pytest.raises(blocks.BlockError):
        blocks.fit_delay(time[: len(time) // 2], transmit[: len(time) // 2], hold[: len(time) // 2],
                         gate[: len(time) // 2], plan)


def test_stage_sources_step_each_bit():
    plan = blocks.delay_plan()
    lines = blocks.bit_sources(plan, 400e-9)
    assert len(lines) == 7
    dsel1 = next(line for line in lines if line.startswith("Vdsel0_1 "))
    # code 2 is the first to set bit 1, at the switch of the fifth stage
    assert f"{plan[4].switch * 1e9 + 0.1:.4f}n {{vddd*1}}" in dsel1
    trim3 = next(line for line in lines if line.startswith("Vtrim0_3 "))
    assert trim3.startswith("Vtrim0_3 trim0_3 0 PWL(0 {vddd*1}")


def test_trim_changes_only_at_code_zero():
    with pytest.raises(blocks.BlockError):
        blocks.delay_plan(((2, 8), (2, 0)))


def test_transmit_sources_tone_then_steps():
    stop = 300e-9
    points = blocks.transmit_points(stop)
    times = [t for t, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    first = blocks.step_time(blocks.FIRST_STEP)
    tone = [v for t, v in points if t < first]
    assert max(tone) == pytest.approx(blocks.TONE_V, rel=1e-3) and tone[0] == 0
    levels = {round(v, 6) for t, v in points if t > first + blocks.STEP_EDGE}
    assert levels == {blocks.STEP_V, -blocks.STEP_V}
    lines = blocks.transmit_sources(stop)
    assert lines[0].startswith("VGENSTEP genstep 0 PWL(0.0000n 0.000000")
    gate = next(line for line in lines if line.startswith("VGENGATE"))
    assert f"{first * 1e9:.4f}n 1 {(first + blocks.STEP_EDGE) * 1e9:.4f}n 0)" in gate
    positive = next(line for line in lines if line.startswith("BGENP"))
    negative = next(line for line in lines if line.startswith("BGENN"))
    assert "0.15 + (0.05 * sin(" in positive and "0.15 - (0.05 * sin(" in negative
    assert "v(gengate)" in positive and "v(genstep)" in negative
    # the sources hold no 0.1 ns tone grid: only the steps' corners
    assert sum(line.count("n ") for line in lines if not line.startswith("B")) < 80
