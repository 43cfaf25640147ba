# ===========================================================================
# model_gain.py    Model against one transistor tap over nine stages
# ===========================================================================

import math
from pathlib import Path

import numpy as np

from fultap import blocks, delay, model_run, ngspice, schedule, tone

TONE_HZ = 5e6
FULL_SCALE = 31

# weight and trim stages run at one delay code
STAGE_DELAY = 2
WEIGHTS = (13, -21)

# codes 0 to 4 at full scale; then the two weights and trims 0 and 15
DELAY_PLAN = schedule.plan(["delay"] * 4, schedule.SHORT_WINDOW)
WEIGHT_PLAN = schedule.plan(["code", "trim", "trim"], schedule.SHORT_WINDOW)
DELAY_VALUES = {"dsel0": [0, 1, 2, 3, 4], "code0": FULL_SCALE, "trim0": 8}
WEIGHT_VALUES = {"dsel0": STAGE_DELAY, "code0": [WEIGHTS[0], WEIGHTS[1], FULL_SCALE, FULL_SCALE], "trim0": [8, 8, 0, 15]}
STAGE_NAMES = ["delay0", "delay1", "delay2", "delay3", "delay4", f"weight{WEIGHTS[0]:+d}", f"weight{WEIGHTS[1]:+d}",
               "trim0", "trim15"]


def stage_gains(time, transmit, out, windows):
    """OUT over TX at the tone in each window, the same fit for transistors and model.

    The third-harmonic terms are left out: over a quarter of the tone's period
    they magnify what remains of a delay change's settling."""
    gains = []
    for start, stop in windows:
        reference = tone.fit(time, transmit, TONE_HZ, start, stop - start, schedule.FRAME)
        if abs(reference) == 0:
            raise tone.MeasureError(f"no transmit tone from {start:.4g} s")
        gains.append(tone.fit(time, out, TONE_HZ, start, stop - start, schedule.FRAME) / reference)
    return gains


def model_stages(plan, values):
    """The deck's per-stage settings of tap 0 as model stages; taps 1 to 3 idle at code 0."""
    per_stage = {name: (list(value) if isinstance(value, (list, tuple)) else [value]) for name, value in values.items()}
    starts = [0.0] + [switch * 1e9 for switch in plan.switches]
    stages = []
    for number, start in enumerate(starts):
        pick = {name: value[min(number, len(value) - 1)] for name, value in per_stage.items()}
        stages.append((start, [pick["dsel0"], 1, 2, 3], [pick["code0"], 0, 0, 0], [pick["trim0"], 8, 8, 8]))
    return stages


def errors_db(model, transistor):
    """Model over transistor gain in dB per stage; a tap of the other sign fails."""
    result = []
    for number, (simulated, modelled) in enumerate(zip(transistor, model)):
        if abs(simulated) == 0 or abs(modelled) == 0:
            raise tone.MeasureError(f"stage {number}: no tone at OUT")
        if math.cos(np.angle(modelled / simulated)) < 0:
            raise tone.MeasureError(f"stage {number}: model and transistors differ in sign")
        result.append(20 * math.log10(abs(modelled) / abs(simulated)))
    return result


def transistor_runs(folder):
    ngspice.run("benches/delay.sp", folder, "gain_delay", schedule.overrides(DELAY_PLAN, DELAY_VALUES))
    time, (out, transmit, _) = tone.read_columns(Path(folder) / delay.WAVE_FILE, 3)
    gains = stage_gains(time, transmit, out, DELAY_PLAN.windows)
    ngspice.run("benches/tapgain.sp", folder, "gain_weight", schedule.overrides(WEIGHT_PLAN, WEIGHT_VALUES))
    time, (transmit, out) = tone.read_columns(Path(folder) / "tapgain.txt", 2)
    return gains + stage_gains(time, transmit, out, WEIGHT_PLAN.windows)


def model_runs(folder, parameters):
    gains = []
    for name, plan, values in (("model_delay", DELAY_PLAN, DELAY_VALUES), ("model_weight", WEIGHT_PLAN, WEIGHT_VALUES)):
        time, transmit, out, _ = model_run.run(folder, name, parameters, model_stages(plan, values), plan.stop * 1e9 + 2)
        gains += stage_gains(time, transmit, out, plan.windows)
    return gains


def main():
    folder = Path(ngspice.environment()["SIGNOFF_DIR"])
    found = blocks.characterise(folder)
    print("\n".join(blocks.report(found)))
    parameters = folder / "model_parameters.txt"
    blocks.write_parameters(parameters, found.gm, found.tia, found.fits)

    modelled = model_runs(folder, parameters)
    simulated = transistor_runs(folder)
    errors = errors_db(modelled, simulated)
    for name, model_gain, tap_gain, error in zip(STAGE_NAMES, modelled, simulated, errors):
        print(f"tap_gain_{name} = {abs(tap_gain):.5f}")
        print(f"model_gain_{name} = {abs(model_gain):.5f}")
        print(f"error_{name}_db = {error:.4f}")
    print(f"error_max_db = {max(abs(error) for error in errors):.4f}")


if __name__ == "__main__":
    ngspice.command_main(main, "model_gain", tone.MeasureError, blocks.BlockError, model_run.ModelError)
