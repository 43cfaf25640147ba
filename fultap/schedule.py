# ===========================================================================
# schedule.py    Stage timing and setting sources of the tap benches
# ===========================================================================

from dataclasses import dataclass

PERIOD = 3.125e-9

# one turn of the five-path ring; the tone fits average over it
FRAME = 5 * PERIOD

# one period of the 5 MHz bench tone, 64 clock periods
TONE_PERIOD = 200e-9

# settling before a measurement window, seconds
START = 65e-9        # reset release, synchroniser, hold nodes and TIA out of their start
AFTER_CODE = 20e-9   # a weight change: the summing-node currents move within the TIA's settling
AFTER_TRIM = 40e-9   # a trim change: segments switched under held samples upset OUT by 50 mV for 30 ns
AFTER_DELAY = 35e-9  # a delay-code change: synchroniser, one ring turn, hold node
# all four weights from 0 to the canceller's codes, for a whole-period fit of a
# residual tone 35 dB below the channel: three ring turns. OUT's ring-turn
# average came within a tenth of the residual tone 25.1 ns after the step at
# tt and 31.7 ns at ss_cold, so a window one ring turn earlier still averages
# only settled points (fultap/cancel.py, doc/notes/cancel_settling.md)
AFTER_WEIGHTS = 3 * FRAME
SETTLE = {"start": START, "code": AFTER_CODE, "trim": AFTER_TRIM, "delay": AFTER_DELAY, "weights": AFTER_WEIGHTS}

# 20 clock periods, four interleaving frames, so images and path spurs drop out of the fit
WINDOW = 20 * PERIOD

# three frames, where a coarser figure serves; the fit keeps two frames of it
# once the frame average is taken
SHORT_WINDOW = 15 * PERIOD

# setting pins of each tap: delay code, weight (five magnitude bits and sign), trim
TAPS = 4
WIDTHS = {"dsel": 3, "code": 6, "trim": 4}
EDGE = 100e-12


@dataclass
class Schedule:
    switches: list
    windows: list
    stop: float


def plan(changes, window=WINDOW, first=None, start=START):
    """Measurement windows for a run whose settings change len(changes) times.

    Each change is a kind ("code", "trim" or "delay") or a (kind, window)
    pair; the first window, first seconds long (window if None), follows the
    start-up.
    """
    first = window if first is None else first
    switches, windows = [], [(start, start + first)]
    for change in changes:
        kind, length = (change, window) if isinstance(change, str) else change
        switch = windows[-1][1]
        opening = switch + SETTLE[kind]
        switches.append(switch)
        windows.append((opening, opening + length))
    return Schedule(switches, windows, windows[-1][1])


# ---------------------------------------------------------------------------
# Setting sources
# ---------------------------------------------------------------------------

def default(name):
    """Idle setting of a pin group: tap t at delay code t, weight 0, trim 8."""
    group, tap = name[:-1], int(name[-1])
    return {"dsel": tap, "code": 0, "trim": 8}[group]


def bits(group, value):
    """Pin levels (0 or 1) of one setting, bit 0 first."""
    width = WIDTHS[group]
    if group == "code":
        if not -31 <= value <= 31:
            raise ValueError(f"weight {value} lies outside -31 to +31")
        magnitude = abs(value)
        return [(magnitude >> bit) & 1 for bit in range(5)] + [int(value < 0)]
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{group} {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width)]


def per_stage(values, stages):
    """Each setting's value in every stage; a short list holds its last value."""
    table = {}
    for name, value in values.items():
        if name[:-1] not in WIDTHS or not name[-1].isdigit() or int(name[-1]) >= TAPS:
            raise ValueError(f"no setting {name}")
        listed = list(value) if isinstance(value, (list, tuple)) else [value]
        if len(listed) > stages:
            raise ValueError(f"{name}: {len(listed)} values for {stages} stages")
        table[name] = listed + listed[-1:] * (stages - len(listed))
    return table


def sources(schedule, values):
    """One voltage source per setting pin, stepping at the schedule's switches.

    values maps a setting (dsel0, code2, trim1, ...) to one value per stage;
    the settings not named keep their idle values.
    """
    stages = len(schedule.windows)
    table = per_stage(values, stages)
    lines = []
    for group, width in WIDTHS.items():
        for tap in range(TAPS):
            name = f"{group}{tap}"
            levels = [bits(group, value) for value in table.get(name, [default(name)] * stages)]
            for bit in range(width):
                pin = f"{name}_{bit}"
                track = [level[bit] for level in levels]
                if len(set(track)) == 1:
                    lines.append(f"V{pin}  {pin}  0  {{vddd*{track[0]}}}")
                    continue
                points = [f"0 {{vddd*{track[0]}}}"]
                for switch, old, new in zip(schedule.switches, track, track[1:]):
                    if new != old:
                        points.append(f"{switch * 1e9:.4f}n {{vddd*{old}}} {(switch + EDGE) * 1e9:.4f}n {{vddd*{new}}}")
                lines.append(f"V{pin}  {pin}  0  PWL({' '.join(points)})")
    return lines


def settings(schedule, values):
    """The deck's stop time and the setting sources of a run."""
    return [("tstop", f"{schedule.stop * 1e9:.4f}n")], sources(schedule, values)
