# ===========================================================================
# tapchar.py    Tap response at each delay code, for the model
# ===========================================================================

import math
from pathlib import Path

from fultap import delay, ngspice, schedule, tone

# a latency past a quarter period means an inverted tap, not a long delay
LONGEST_NS = 50.0


def response(gain, delay_s):
    """Magnitude and latency in ns, refusing an inverted or silent tap."""
    latency_ns = delay_s * 1e9
    if not (gain > 0 and math.isfinite(latency_ns) and -5.0 < latency_ns < LONGEST_NS):
        raise tone.MeasureError(f"tap response {gain:.4g} at {latency_ns:.2f} ns: wrong sign or no signal")
    return gain, latency_ns


def characterise(folder, window=schedule.WINDOW):
    """Full-scale response of tap 0 at each delay code, from the delay bench's deck."""
    folder = Path(folder)
    plan = schedule.plan(["delay"] * (delay.CODES - 1), window)
    settings = schedule.overrides(plan, {"dsel0": list(range(delay.CODES)), "code0": 31})
    ngspice.run("benches/delay.sp", folder, "tapchar", settings)
    time, (output, reference, _) = tone.read_columns(folder / delay.WAVE_FILE, 3)
    delays, gains = delay.code_figures(time, output, reference, plan.windows)
    return [response(gain, delay_s) for gain, delay_s in zip(gains, delays)]
