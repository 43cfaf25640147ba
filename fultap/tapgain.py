# ===========================================================================
# tapgain.py    Full-scale tap gain from one tone
# ===========================================================================

from dataclasses import dataclass
from pathlib import Path

from fultap import ngspice, schedule, tone

TONE_HZ = 5e6


@dataclass
class Stage:
    gain: complex
    offset_v: float


def measure(path, windows):
    """OUT over TX at the tone and the differential output offset, one per window."""
    time, (transmit, out) = tone.read_columns(path, 2)
    return stage_fits(time, transmit, out, windows, path)


def stage_fits(time, transmit, out, windows, path="the run"):
    stages = []
    for start, stop in windows:
        reference = tone.fit(time, transmit, TONE_HZ, start, stop - start, schedule.FRAME, third=True)
        if abs(reference) == 0:
            raise tone.MeasureError(f"{path}: no transmit tone from {start:.4g} s")
        response, offset = tone.fit_with_offset(time, out, TONE_HZ, start, stop - start, schedule.FRAME, third=True)
        stages.append(Stage(response / reference, offset))
    return stages


def trim_plan(trims, window=schedule.WINDOW):
    return schedule.plan(["trim"] * (len(trims) - 1), window)


def run(folder, name, trims=(8,), dsel=0, window=schedule.WINDOW):
    """Tap 0 at +31 through one stage per trim code; one Stage each."""
    folder = Path(folder)
    plan = trim_plan(trims, window)
    overrides, sources = schedule.settings(plan, {"code0": 31, "dsel0": dsel, "trim0": list(trims)})
    ngspice.run("benches/tapgain.sp", folder, name, overrides, extra=sources)
    target = folder / f"{name}.txt"
    (folder / "tapgain.txt").replace(target)
    return measure(target, plan.windows)
