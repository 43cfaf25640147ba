# ===========================================================================
# tap.py    Tap bench: delay, spectrum and model agreement of one tap
# ===========================================================================

import math
from pathlib import Path

import numpy as np

from fultap import blocks, delay, model_run, ngspice, schedule, sfdr, tone

TONE_HZ = 5e6
FULL_SCALE = 31
CODES = 5

# Stage 0 holds delay code 0 for one whole tone period, the spectrum's
# record; codes 1 to 4 follow at full scale, then -16 (the LSB unit's gates
# at VCM, across the major carry) and +13 at code 4.
WEIGHTS = (-16, 13)
PLAN = schedule.plan(["delay"] * (CODES - 1) + ["code"] * len(WEIGHTS), first=schedule.TONE_PERIOD)
VALUES = {"dsel0": [0, 1, 2, 3, 4], "code0": [FULL_SCALE] * CODES + list(WEIGHTS)}
STAGE_NAMES = [f"delay{code}" for code in range(CODES)] + [f"weight{weight:+d}" for weight in WEIGHTS]


def measure_windows(plan=PLAN):
    """Every stage's fit window: its last 20 clock periods, the same length for every stage."""
    return [(stop - schedule.WINDOW, stop) for _, stop in plan.windows]


# ---------------------------------------------------------------------------
# Stage gains
# ---------------------------------------------------------------------------
# The stages at +31 share one output offset, which stage 0's whole tone
# period fixes; the shorter windows then fit the tone alone. The weight
# stages move the DAC's share of the offset and keep a fitted constant.

def stage_constants(time, transmit, out, plan=PLAN, shared=CODES):
    """OUT and TX constants of the first shared stages, from stage 0's window; None after them."""
    start, stop = plan.windows[0]
    constants = tuple(tone.fit_with_offset(time, wave, TONE_HZ, start, stop - start, schedule.FRAME)[1]
                      for wave in (out, transmit))
    return [constants] * shared + [None] * (len(plan.windows) - shared)


def stage_ratio(time, transmit, out, start, stop, constants=None, drift=False):
    """OUT over TX at the tone over one window."""
    out_constant, transmit_constant = constants or (None, None)
    reference = tone.fit(time, transmit, TONE_HZ, start, stop - start, schedule.FRAME, constant=transmit_constant)
    if abs(reference) == 0:
        raise tone.MeasureError(f"no transmit tone from {start:.4g} s")
    return tone.fit(time, out, TONE_HZ, start, stop - start, schedule.FRAME, drift=drift,
                    constant=out_constant) / reference


def stage_gains(time, transmit, out, windows, constants=None):
    """OUT over TX at the tone in each window, the same fit for transistors and model."""
    constants = constants or [None] * len(windows)
    return [stage_ratio(time, transmit, out, start, stop, constant)
            for (start, stop), constant in zip(windows, constants)]


def settling_moves(time, transmit, out, windows, constants=None):
    """Largest moves of the stage gains, in percent, and of their delays, in ns:
    between each window's first and last three ring turns ("shift"), and when
    a drift term joins the full window's fit ("drift")."""
    constants = constants or [None] * len(windows)
    moves = {"shift": [0.0, 0.0], "drift": [0.0, 0.0]}
    for (start, stop), constant in zip(windows, constants):
        pairs = {"shift": (stage_ratio(time, transmit, out, start, stop - schedule.FRAME, constant),
                           stage_ratio(time, transmit, out, start + schedule.FRAME, stop, constant)),
                 "drift": (stage_ratio(time, transmit, out, start, stop, constant),
                           stage_ratio(time, transmit, out, start, stop, constant, drift=True))}
        for name, (first, second) in pairs.items():
            moves[name][0] = max(moves[name][0], 100 * abs(abs(second) / abs(first) - 1))
            moves[name][1] = max(moves[name][1], abs(np.angle(second / first)) / (2 * math.pi * TONE_HZ) * 1e9)
    return moves


def weight_delay_shift(gain, weight, full_scale):
    """Delay of a smaller weight's stage behind the full-scale stage at the same delay code."""
    return tone.delay_of(full_scale, gain * math.copysign(1, weight), TONE_HZ)


def model_stages(plan, values):
    """The deck's per-stage settings of tap 0 as model stages; taps 1 to 3 idle at code 0."""
    table = schedule.per_stage(values, len(plan.windows))
    starts = [0.0] + [switch * 1e9 for switch in plan.switches]
    return [(start, [table["dsel0"][n], 1, 2, 3], [table["code0"][n], 0, 0, 0], [8, 8, 8, 8])
            for n, start in enumerate(starts)]


def agreement(model, transistor):
    """Model over transistor gain per stage: magnitude in dB and phase in degrees (model ahead positive)."""
    magnitudes, phases = [], []
    for number, (simulated, modelled) in enumerate(zip(transistor, model)):
        if abs(simulated) == 0 or abs(modelled) == 0:
            raise tone.MeasureError(f"stage {number}: no tone at OUT")
        ratio = modelled / simulated
        if math.cos(np.angle(ratio)) < 0:
            raise tone.MeasureError(f"stage {number}: model and transistors differ in sign")
        magnitudes.append(20 * math.log10(abs(ratio)))
        phases.append(math.degrees(np.angle(ratio)))
    return magnitudes, phases


# ---------------------------------------------------------------------------
# Transistor run
# ---------------------------------------------------------------------------

def spectrum_record(time, out, plan=PLAN):
    """OUT over stage 0's whole tone period, the code-0 spectrum."""
    start, stop = plan.windows[0]
    if stop - start < schedule.TONE_PERIOD - 1e-12:
        raise tone.MeasureError("stage 0 holds less than one tone period")
    inside = (time >= stop - schedule.TONE_PERIOD - 1e-9) & (time <= stop + 1e-15)
    return time[inside], out[inside]


def transistor_figures(folder, plan=PLAN):
    """Figure lines of the one-tap run and its stage gains."""
    folder = Path(folder)
    time, (out, transmit, hold) = tone.read_columns(folder / delay.WAVE_FILE, 3)
    windows = measure_windows(plan)
    delay_windows = windows[:CODES]
    count, bad, overlaps, bottom, release = delay.windows(folder / delay.GATE_FILE, plan.windows[:CODES])
    lines = [f"window_frames = {count}", f"window_bad_frames = {bad}", f"window_overlaps = {overlaps}"]

    constants = stage_constants(time, transmit, out, plan)
    gains = stage_gains(time, transmit, out, windows, constants)
    delays = [tone.delay_of(1.0, gain, TONE_HZ) for gain in gains[:CODES]]
    if abs(delays[0]) > 0.25 / TONE_HZ:
        raise tone.MeasureError(f"code 0 delay {delays[0] * 1e9:.2f} ns: the tap output is inverted")
    for name, gain in zip(STAGE_NAMES, gains):
        lines.append(f"gain_{name}_db = {20 * math.log10(abs(gain)):.4f}")
    for code, value in enumerate(delays):
        lines.append(f"delay{code}_ns = {value * 1e9:.4f}")
    for code in range(1, CODES):
        lines.append(f"step{code}_error_ns = {(delays[code] - delays[0] - code * schedule.PERIOD) * 1e9:.4f}")
    lines.append(f"droop_db = {delay.droop_db([abs(gain) for gain in gains[:CODES]]):.4f}")
    for weight, gain in zip(WEIGHTS, gains[CODES:]):
        lines.append(f"weight{weight:+d}_delay_shift_ns = {weight_delay_shift(gain, weight, gains[CODES - 1]) * 1e9:.4f}")

    lines.append(f"offset_mv = {1e3 * constants[0][0]:.3f}")
    for name, (gain_move, delay_move) in settling_moves(time, transmit, out, windows, constants).items():
        lines.append(f"{name}_gain_move_pct = {gain_move:.4f}")
        lines.append(f"{name}_delay_move_ns = {delay_move:.4f}")

    beta_gain, beta = delay.hold_pole(time, hold, transmit, bottom, release, delay_windows)
    lines.append(f"hold_gain = {beta_gain:.4f}")
    lines.append(f"hold_beta = {beta:.4f}")

    record_time, record = spectrum_record(time, out, plan)
    spectrum = sfdr.figures(record_time, record)
    lines += [f"spectrum_{key} = {value:.6g}" for key, value in spectrum.items() if key != "sfdr_db"]

    # no delay figure unless every frame has its windows
    if bad == 0 and overlaps == 0:
        lines.append(f"delay_error_ns = {delay.delay_error(delays) * 1e9:.4f}")
    lines.append(f"sfdr_db = {spectrum['sfdr_db']:.3f}")
    return lines, gains


# The spectrum at the top of the TX common-mode range is judged at ss_cold
# only. The tap bench runs it there, so it is not left behind the trim
# samples at the end of a sign-off run.
HIGH_CM_CORNERS = ("ss_cold",)


def high_common_mode(folder, corner):
    """sfdr_cm200_db and its spectrum lines at the corners that judge it, else nothing."""
    if corner not in HIGH_CM_CORNERS:
        return []
    run = Path(folder) / "cm200"
    ngspice.run("benches/sfdr_cm200.sp", run, "sfdr_cm200")
    lines = sfdr.report(run)
    if not any(line.startswith("sfdr_cm200_db = ") for line in lines):
        raise tone.MeasureError(f"{run}: the deck wrote no TX CM 0.20 V wave")
    return lines


def model_gains(folder, parameters, plan=PLAN, values=VALUES):
    time, transmit, out, _ = model_run.run(folder, "model_tap", parameters, model_stages(plan, values),
                                           plan.stop * 1e9 + 2)
    return stage_gains(time, transmit, out, measure_windows(plan), stage_constants(time, transmit, out, plan))


def main():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    found = blocks.characterise(folder, stages=blocks.TRIM8_STAGES)
    print("\n".join(blocks.report(found)))
    parameters = folder / "model_parameters.txt"
    blocks.write_parameters(parameters, found.gm, found.tia, found.fits)
    modelled = model_gains(folder, parameters)

    overrides, sources = schedule.settings(PLAN, VALUES)
    ngspice.run("benches/tap.sp", folder, "tap", overrides, extra=sources)
    lines, simulated = transistor_figures(folder)

    magnitudes, phases = agreement(modelled, simulated)
    for name, model_gain, tap_gain, magnitude, phase in zip(STAGE_NAMES, modelled, simulated, magnitudes, phases):
        lines.append(f"model_gain_{name} = {abs(model_gain):.5f}")
        lines.append(f"tap_gain_{name} = {abs(tap_gain):.5f}")
        lines.append(f"model_error_{name}_db = {magnitude:.4f}")
        lines.append(f"model_phase_{name}_deg = {phase:.3f}")
    lines.append(f"model_error_db = {max(abs(value) for value in magnitudes):.4f}")
    lines.append(f"model_phase_error_deg = {max(abs(value) for value in phases):.3f}")
    lines += high_common_mode(folder, env["SIGNOFF_CORNER"])
    print("\n".join(lines))


if __name__ == "__main__":
    ngspice.command_main(main, "tap", tone.MeasureError, blocks.BlockError, model_run.ModelError)
