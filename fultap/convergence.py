# ===========================================================================
# convergence.py    Full-scale gain against integration settings
# ===========================================================================

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fultap import ngspice, schedule, tapgain, tone

# name, method, reltol, chgtol, largest step
SETTINGS = [
    ("chosen",    "trap", "1e-3", "1e-16", "50p"),
    ("halved",    "trap", "5e-4", "5e-17", "25p"),
    ("gear",      "gear", "1e-3", "1e-16", "50p"),
    ("default",   "gear", "1e-3", "1e-14", "50p"),
    ("reference", "gear", "5e-5", "1e-17", "25p"),
]
REFERENCE = "reference"


def gain(folder, setting):
    name, method, reltol, chgtol, step = setting
    plan = schedule.plan([])
    overrides, sources = schedule.settings(plan, {"code0": 31, "dsel0": 0, "trim0": 8})
    options = f"method={method} reltol={reltol} chgtol={chgtol}"
    ngspice.run("benches/tapgain.sp", folder / name, "tapgain", overrides + [("tmax", step)], options=options,
                extra=sources)
    return tapgain.measure(folder / name / "tapgain.txt", plan.windows)[0].gain


def deviations(gains, reference=REFERENCE):
    """Each setting's gain against the reference, in percent."""
    if reference not in gains:
        raise tone.MeasureError(f"no {reference} run")
    settled = abs(gains[reference])
    return {name: 100 * (abs(value) / settled - 1) for name, value in gains.items()}


def main():
    folder = Path(ngspice.environment()["SIGNOFF_DIR"])
    jobs = int(os.environ.get("CONVERGENCE_JOBS", "3"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip((setting[0] for setting in SETTINGS), pool.map(lambda s: gain(folder, s), SETTINGS)))
    for name, value in deviations(results).items():
        print(f"gain_{name} = {abs(results[name]):.5f}")
        print(f"deviation_{name}_pct = {value:.4f}")


if __name__ == "__main__":
    ngspice.command_main(main, "convergence", tone.MeasureError)
