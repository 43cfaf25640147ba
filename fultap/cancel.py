# ===========================================================================
# cancel.py    Cancel bench: model codes on the transistor canceller
# ===========================================================================

import cmath
import math
from pathlib import Path

from fultap import blocks, model, model_bench, model_run, ngspice, schedule, tone

TONE_HZ = 5e6
FULL_SCALE = 31

# canceller off in the first window, on in the second; three-frame windows
# keep the whole-macro run, the longest of the sign-off, to 180 ns
PLAN = schedule.plan(["code"], schedule.SHORT_WINDOW)


# ---------------------------------------------------------------------------
# Summing-node transimpedance
# ---------------------------------------------------------------------------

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

def channel_settings(channel, full_scale, latency_ns, z):
    """Injection transconductance and line delay for each path, so that at OUT
    each path is gain x G_FS, delayed by its delay after the code-0 latency."""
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
    return schedule.settings(PLAN, values)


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

    # the model's own tap responses set the channel and pick the codes
    found, parameters, responses = model_bench.prepare(folder)
    print("\n".join(blocks.report(found)))
    gain_fs, latency_ns = model.full_scale(responses)
    print(f"model_gain_fs = {gain_fs:.5f}")
    print(f"model_latency_code0_ns = {latency_ns:.4f}")
    picked, cancelled = model_bench.run_channel(folder / "model", found, parameters, responses, model.CHANNEL_A, 10)
    for tap, (delay, code) in enumerate(zip(picked.delay_codes, picked.weight_codes)):
        print(f"tap{tap}_dsel = {delay}")
        print(f"tap{tap}_code = {code}")
    index = int(abs(model.GRID_MHZ - TONE_HZ / 1e6).argmin())
    print(f"model_cancel_5mhz_db = {cancelled[index]:.2f}")

    # the transistor TIA's transimpedance from the block run places the channel at OUT
    z = read_transimpedance(folder / "tia_ac.txt", TONE_HZ)
    print(f"channel_z_ohm = {abs(z):.2f}")
    print(f"channel_z_deg = {math.degrees(cmath.phase(z)):.3f}")

    overrides, sources = code_settings(picked)
    overrides += channel_settings(model.CHANNEL_A, gain_fs, latency_ns, z)
    ngspice.run("benches/canceller.sp", folder, "canceller", overrides, extra=sources)
    off, on = cancellation(folder / "canceller.txt")
    print(f"off_gain = {abs(off):.5f}")
    print(f"on_gain = {abs(on):.6f}")
    print(f"cancel_db = {20 * math.log10(abs(off) / abs(on)):.2f}")


if __name__ == "__main__":
    ngspice.command_main(main, "cancel", tone.MeasureError, blocks.BlockError, model_run.ModelError, ValueError)
