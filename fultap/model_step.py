# ===========================================================================
# model_step.py    The real-number model at its time step and at half of it
# ===========================================================================
"""Runs the model twice on one corner's block runs: at its 10 ps step and at
5 ps. Prints each delay code's 5 MHz tap gain and phase, and channel A's
cancellation across 10 MHz, at both steps, and how far halving moves them.

    make model-step    (build/records/model_step)
"""

import cmath
import math
from pathlib import Path

import numpy as np

from fultap import blocks, model, model_bench, model_run, ngspice, tone

STEPS_NS = (0.01, 0.005)


def at_step(folder, found, parameters, step_ns):
    """Tap responses at 5 MHz, code by code, and channel A's worst cancellation to 10 MHz."""
    model_run.STEP_NS = step_ns
    folder = Path(folder)
    responses = model.tap_responses(folder, parameters)
    index = int(np.argmin(np.abs(model.GRID_MHZ - model.TONE_MHZ)))
    taps = [complex(response[index]) for response in responses]
    _, cancelled = model_bench.run_channel(folder / "a_10", found, parameters, responses, model.CHANNEL_A, 10)
    return taps, float(np.min(cancelled[model.GRID_MHZ <= 10 + 1e-9]))


def moves(coarse, fine):
    """Largest tap gain move (percent) and phase move (degrees) over the codes,
    and the cancellation's move (dB), from coarse to fine."""
    (taps_coarse, cancel_coarse), (taps_fine, cancel_fine) = coarse, fine
    if len(taps_coarse) != len(taps_fine) or not taps_coarse:
        raise tone.MeasureError(f"{len(taps_coarse)} codes against {len(taps_fine)}")
    if min(abs(tap) for tap in taps_coarse + taps_fine) == 0:
        raise tone.MeasureError("a tap response of zero")
    ratios = [fine_tap / coarse_tap for coarse_tap, fine_tap in zip(taps_coarse, taps_fine)]
    gain = max((abs(ratio) - 1 for ratio in ratios), key=abs) * 100
    phase = max((math.degrees(cmath.phase(ratio)) for ratio in ratios), key=abs)
    return gain, phase, cancel_fine - cancel_coarse


def main():
    folder = Path(ngspice.environment()["SIGNOFF_DIR"])
    found = blocks.characterise(folder, stages=blocks.TRIM8_STAGES)
    parameters = folder / "model_parameters.txt"
    blocks.write_parameters(parameters, found.gm, found.tia, found.fits)
    results = []
    for step_ns in STEPS_NS:
        taps, cancel = at_step(folder / f"step_{step_ns * 1000:g}ps", found, parameters, step_ns)
        label = f"{step_ns * 1000:g}ps"
        for code, tap in enumerate(taps):
            print(f"tap_gain_delay{code}_{label} = {abs(tap):.5f}")
            print(f"tap_phase_delay{code}_{label}_deg = {math.degrees(cmath.phase(tap)):.3f}")
        print(f"cancel_10mhz_{label}_db = {cancel:.2f}")
        results.append((taps, cancel))
    gain, phase, cancel = moves(*results)
    print(f"halved_gain_move_pct = {gain:+.4f}")
    print(f"halved_phase_move_deg = {phase:+.4f}")
    print(f"halved_cancel_move_db = {cancel:+.3f}")


if __name__ == "__main__":
    ngspice.command_main(main, "model_step", tone.MeasureError, blocks.BlockError, model_run.ModelError)
