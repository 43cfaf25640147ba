# ===========================================================================
# schedule.py    Stage timing of the whole-macro benches
# ===========================================================================

from dataclasses import dataclass

PERIOD = 3.125e-9

# one turn of the five-path ring; the tone fits average over it
FRAME = 5 * PERIOD
STAGES = "abcde"

# settling before a measurement window, seconds
START = 65e-9        # reset release, synchroniser, hold nodes and TIA out of their start
AFTER_CODE = 20e-9   # a weight change: the summing-node currents move within the TIA's settling
AFTER_TRIM = 40e-9   # a trim change: segments switched under held samples upset OUT by 50 mV for 30 ns
AFTER_DELAY = 35e-9  # a delay-code change: synchroniser, one ring turn, hold node

# 20 clock periods, four interleaving frames, so images and path spurs drop out of the fit
WINDOW = 20 * PERIOD

# three frames, where a coarser figure serves (the model's own cancellation);
# the fit keeps two frames of it once the frame average is taken
SHORT_WINDOW = 15 * PERIOD


@dataclass
class Schedule:
    switches: list
    windows: list
    stop: float


def plan(changes, window=WINDOW):
    """Measurement windows for a run whose settings change len(changes) times.

    changes lists the kind of each change, "code", "trim" or "delay"; the first window
    follows the start-up.
    """
    start = START
    switches, windows = [], [(start, start + window)]
    for kind in changes:
        switch = windows[-1][1]
        start = switch + {"code": AFTER_CODE, "trim": AFTER_TRIM, "delay": AFTER_DELAY}[kind]
        switches.append(switch)
        windows.append((start, start + window))
    if len(switches) >= len(STAGES):
        raise ValueError(f"at most {len(STAGES) - 1} changes in one run")
    return Schedule(switches, windows, windows[-1][1])


def overrides(schedule, values):
    """Deck parameters: stop time, switch times, and each setting per stage.

    values maps a setting (dsel0, code2, trim1, ...) to one value per stage;
    the last value holds through the remaining stages.
    """
    settings = [("tstop", f"{schedule.stop * 1e9:.4f}n")]
    settings += [(f"tswitch{n}", f"{time * 1e9:.4f}n") for n, time in enumerate(schedule.switches, 1)]
    for name, per_stage in values.items():
        per_stage = list(per_stage) if isinstance(per_stage, (list, tuple)) else [per_stage]
        per_stage += per_stage[-1:] * (len(STAGES) - len(per_stage))
        settings += [(f"{name}{stage}", str(value)) for stage, value in zip(STAGES, per_stage)]
    return settings
