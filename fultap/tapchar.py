# ===========================================================================
# tapchar.py    Tap response at each delay code, for the model
# ===========================================================================

import math
from pathlib import Path

from fultap import delay, ngspice, tone

# a latency past a quarter period means an inverted tap, not a long delay
LONGEST_NS = 50.0


def response(gain, delay_s):
    """Magnitude and latency in ns, refusing an inverted or silent tap."""
    latency_ns = delay_s * 1e9
    if not (gain > 0 and math.isfinite(latency_ns) and -5.0 < latency_ns < LONGEST_NS):
        raise tone.MeasureError(f"tap response {gain:.4g} at {latency_ns:.2f} ns: wrong sign or no signal")
    return gain, latency_ns


def characterise(folder):
    """Full-scale response of tap 0 at each delay code, from the delay bench's run."""
    folder = Path(folder)
    ngspice.run("benches/delay.sp", folder, "tapchar")
    time, (output, reference, _) = tone.read_columns(folder / delay.WAVE_FILE, 3)
    delays, gains = delay.code_figures(time, output, reference)
    return [response(gain, delay_s) for gain, delay_s in zip(gains, delays)]
