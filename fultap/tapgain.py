# ===========================================================================
# tapgain.py    Full-scale tap gain from one tone
# ===========================================================================

from pathlib import Path

from fultap import ngspice, tone

TONE_HZ = 5e6
STOP = 260e-9


def measure(path, stop=STOP):
    """|OUT| over |TX| at the tone, over the last whole period."""
    time, (transmit, out) = tone.read_columns(path, 2)
    start = stop - 1 / TONE_HZ
    reference = tone.component(time, transmit, TONE_HZ, start)
    response = tone.component(time, out, TONE_HZ, start)
    if abs(reference) == 0:
        raise tone.MeasureError(f"{path}: no transmit tone")
    return response / reference


def run(folder, trim, name):
    folder = Path(folder)
    ngspice.run("benches/tapgain.sp", folder, name, [("trim0", str(trim))])
    target = folder / f"{name}.txt"
    (folder / "tapgain.txt").replace(target)
    return measure(target)
