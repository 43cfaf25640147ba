# ===========================================================================
# convergence.py    Full-scale gain against integration settings
# ===========================================================================

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fultap import ngspice, schedule, tapgain, tone

# name, method, reltol, chgtol, largest step. The decks' setting (chosen)
# against itself with step and tolerances halved and with gear, the finer
# setting it replaced, the next looser chgtol, and a tight gear reference.
SETTINGS = [
    ("chosen",    "trap", "1e-3", "1e-15", "50p"),
    ("halved",    "trap", "5e-4", "5e-16", "25p"),
    ("gear",      "gear", "1e-3", "1e-15", "50p"),
    ("finer",     "trap", "1e-3", "1e-16", "50p"),
    ("looser",    "trap", "1e-3", "3e-15", "50p"),
    ("reference", "gear", "5e-5", "1e-17", "25p"),
]
REFERENCE = "reference"
CHOSEN = "chosen"

# a figure is settled when halving step and tolerances, or gear for trap,
# moves it by less than this
SETTLED_PCT = 0.1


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
    if settled == 0:
        raise tone.MeasureError(f"the {reference} run has no gain")
    return {name: 100 * (abs(value) / settled - 1) for name, value in gains.items()}


def settled(gains, checks=("halved", "gear")):
    """The chosen setting's moves under the checks, in percent, and whether
    each stays within SETTLED_PCT."""
    moves = deviations({name: gains[name] for name in (CHOSEN, *checks) if name in gains}, CHOSEN)
    missing = [name for name in checks if name not in gains]
    if missing:
        raise tone.MeasureError(f"no {', '.join(missing)} run")
    return {name: (moves[name], abs(moves[name]) < SETTLED_PCT) for name in checks}


def main():
    folder = Path(ngspice.environment()["SIGNOFF_DIR"])
    jobs = int(os.environ.get("CONVERGENCE_JOBS", "3"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip((setting[0] for setting in SETTINGS), pool.map(lambda s: gain(folder, s), SETTINGS)))
    for name, value in deviations(results).items():
        print(f"gain_{name} = {abs(results[name]):.5f}")
        print(f"deviation_{name}_pct = {value:.4f}")
    for name, (move, within) in settled(results).items():
        print(f"chosen_{name}_move_pct = {move:.4f}")
        print(f"chosen_{name}_settled = {int(within)}")


if __name__ == "__main__":
    ngspice.command_main(main, "convergence", tone.MeasureError)
