# ===========================================================================
# cancel.py    Cancel bench: characterise, pick codes, run the canceller
# ===========================================================================

import cmath
import math
from pathlib import Path

from fultap import model, ngspice, schedule, tapchar, tone

TONE_HZ = 5e6
FULL_SCALE = 31

# canceller off in the first window, on in the second; three-frame windows
# keep the whole-macro run, the longest of the sign-off, to 180 ns
PLAN = schedule.plan(["code"], schedule.SHORT_WINDOW)


# ---------------------------------------------------------------------------
# Summing-node transimpedance
# ---------------------------------------------------------------------------

def transimpedance(folder):
    """OUT over the differential current of the channel's injection at 5 MHz."""
    ngspice.run("benches/tia_ac.sp", folder, "tia_ac")
    return read_transimpedance(Path(folder) / "tia_ac.txt", TONE_HZ)


def read_transimpedance(path, frequency):
    frequency_column, real, imaginary = tone.read_complex(path)
    index = min(range(len(frequency_column)), key=lambda n: abs(frequency_column[n] - frequency))
    if abs(frequency_column[index] - frequency) > 1e3:
        raise tone.MeasureError(f"{path}: no point at {frequency:g} Hz")
    z = complex(real[index], imaginary[index])
    if z.real <= 0:
        raise tone.MeasureError(f"{path}: transimpedance {z:.4g} has the wrong sign for OUTP - OUTN = Rf (ISUMP - ISUMN)")
    return z


# ---------------------------------------------------------------------------
# Channel and codes
# ---------------------------------------------------------------------------

def channel_settings(channel, taps, z):
    """Injection transconductance and line delay for each path, so that at OUT
    each path is gain x G_FS, delayed by its delay after the code-0 latency."""
    full_scale, latency_ns = taps[0]
    settings = []
    for number, (gain, delay_ns) in enumerate(channel, 1):
        line_ns = latency_ns + delay_ns + cmath.phase(z) / (2 * math.pi * TONE_HZ) * 1e9
        if line_ns <= 0:
            raise ValueError(f"path {number}: line delay {line_ns:.3f} ns is not positive")
        settings += [(f"gpath{number}", f"{gain * full_scale / (2 * abs(z)):.6e}"), (f"tpath{number}", f"{line_ns:.5f}n")]
    return settings


def code_settings(pick):
    """Every tap at code 0 in stage a and at its picked code after the switch."""
    values = {}
    for tap, (delay, code) in enumerate(zip(pick.delay_codes, pick.weight_codes)):
        values[f"dsel{tap}"] = delay
        values[f"code{tap}"] = [0, code]
    return schedule.overrides(PLAN, values)


# ---------------------------------------------------------------------------
# Cancellation
# ---------------------------------------------------------------------------

def cancellation(path, windows=PLAN.windows):
    """Tone at OUT over TX with the canceller off (first window) and on (second)."""
    time, (transmit, out) = tone.read_columns(path, 2)
    (off, on) = [tone.fit(time, out, TONE_HZ, start, stop - start, schedule.FRAME)
                 / tone.fit(time, transmit, TONE_HZ, start, stop - start, schedule.FRAME)
                 for start, stop in windows]
    if abs(off) == 0 or abs(on) == 0:
        raise tone.MeasureError(f"{path}: no tone at OUT")
    return off, on


def main():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])

    taps = tapchar.characterise(folder, schedule.SHORT_WINDOW)
    for code, (gain, delay_ns) in enumerate(taps):
        print(f"tap_gain_code{code} = {gain:.5f}")
        print(f"tap_latency_code{code}_ns = {delay_ns:.4f}")

    z = transimpedance(folder)
    print(f"channel_z_ohm = {abs(z):.2f}")
    print(f"channel_z_deg = {math.degrees(cmath.phase(z)):.3f}")

    picked = model.pick(folder / "model", taps, model.CHANNEL_A)
    for tap, (delay, code) in enumerate(zip(picked.delay_codes, picked.weight_codes)):
        print(f"tap{tap}_dsel = {delay}")
        print(f"tap{tap}_code = {code}")
    print(f"model_cancel_5mhz_db = {picked.figures['cancel_5mhz_db']:.2f}")

    overrides = code_settings(picked) + channel_settings(model.CHANNEL_A, taps, z)
    ngspice.run("benches/canceller.sp", folder, "canceller", overrides)
    off, on = cancellation(folder / "canceller.txt")
    print(f"off_gain = {abs(off):.5f}")
    print(f"on_gain = {abs(on):.6f}")
    print(f"cancel_db = {20 * math.log10(abs(off) / abs(on)):.2f}")


if __name__ == "__main__":
    ngspice.command_main(main, "cancel", tone.MeasureError, model.ModelError, ValueError)
