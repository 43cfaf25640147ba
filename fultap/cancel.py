# ===========================================================================
# cancel.py    Cancel bench: model codes on the transistor canceller
# ===========================================================================

import cmath
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from fultap import blocks, model, model_bench, model_run, ngspice, schedule, tone

TONE_HZ = 5e6
FULL_SCALE = 31

# The canceller is off for the four interleaving frames before the weight
# step, and on after it for one whole tone period plus the ring turn the fits
# average over, so the averaged points span exactly one period.
#
# The on stage waits schedule.AFTER_WEIGHTS, three ring turns. After the step
# the ring-turn average of OUT, less the tone and constant fitted over the on
# window, stays within a tenth of the residual tone from 25.1 ns at tt and
# 31.7 ns at ss_cold (on_settle_ns, measured in every run), so even the window
# moved back one ring turn takes no averaged point before that: its first is
# centred at AFTER_WEIGHTS - FRAME / 2 = 39.1 ns (on_settle_margin_ns).
#
# The off stage's tone is 30 to 40 dB larger, and a 20-period fit reads it to
# 0.1 % from one ring turn before schedule.START on: at tt and ss_cold the off
# gain moved 0.04 % and 0.02 % with the window one turn earlier still and 0.02 %
# and 0.01 % with a drift term. Three frames were too few: the drift term,
# nearly a copy of the tone over 0.16 of its period, moved the tt gain 0.13 %.
# The switch stays where a three-frame off stage from schedule.START put it,
# and the run is 374.375 ns (doc/notes/cancel_settling.md).
OFF_WINDOW = schedule.WINDOW
OFF_START = schedule.START - schedule.FRAME
ON_WINDOW = schedule.TONE_PERIOD + schedule.FRAME
PLAN = schedule.plan([("weights", ON_WINDOW)], first=OFF_WINDOW, start=OFF_START)

# settling checks: each window one ring turn earlier, and a drift term in the
# fit of OUT; the on figure may move by 1 dB, the off gain by 0.1 %
SHIFT = schedule.FRAME
ON_MOVE_DB = 1.0
OFF_MOVE_PCT = 0.1

# OUT has settled after the weight step once its ring-turn average keeps within
# this fraction of the residual tone of the tone and constant it settles to
SETTLE_FRACTION = 0.1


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

@dataclass
class Cancellation:
    """OUT over TX at the tone in each stage, and the settling checks."""
    off: complex
    on: complex
    off_shifted: complex
    off_drift: complex
    on_shifted: complex
    on_drift: complex
    on_settle: float
    on_start: float

    def settle_margin(self):
        """Time from the measured settling to the first averaged point of the
        on window moved back one ring turn; negative if that window takes
        unsettled points."""
        return self.on_start - SHIFT + schedule.FRAME / 2 - self.on_settle

    def db(self, off, on):
        return 20 * math.log10(abs(off) / abs(on))

    def lines(self):
        def move(other):
            return 100 * (abs(other) / abs(self.off) - 1)
        return [f"off_gain = {abs(self.off):.5f}",
                f"off_shifted_pct = {move(self.off_shifted):+.4f}",
                f"off_drift_pct = {move(self.off_drift):+.4f}",
                f"on_gain = {abs(self.on):.6f}",
                f"on_settle_ns = {self.on_settle * 1e9:.2f}",
                f"on_settle_margin_ns = {self.settle_margin() * 1e9:.2f}",
                f"cancel_shifted_db = {self.db(self.off_shifted, self.on_shifted):.2f}",
                f"cancel_drift_db = {self.db(self.off_drift, self.on_drift):.2f}",
                f"cancel_db = {self.db(self.off, self.on):.2f}"]

    def unsettled(self):
        """The checks that failed, in words; empty when the figure is settled."""
        failed = []
        if self.settle_margin() < 0:
            failed.append(f"the on window one ring turn earlier opens {-self.settle_margin() * 1e9:.2f} ns before OUT settles")
        for name, other in (("shifted", self.off_shifted), ("drift", self.off_drift)):
            if abs(abs(other) / abs(self.off) - 1) * 100 >= OFF_MOVE_PCT:
                failed.append(f"off gain moves {100 * (abs(other) / abs(self.off) - 1):+.3f} % {name}")
        base = self.db(self.off, self.on)
        for name, moved in (("shifted", self.db(self.off_shifted, self.on_shifted)),
                            ("drift", self.db(self.off_drift, self.on_drift))):
            if abs(moved - base) >= ON_MOVE_DB:
                failed.append(f"cancellation moves {moved - base:+.2f} dB {name}")
        return failed


def cancellation(path, plan=PLAN):
    """Tone at OUT over TX with the canceller off (first window) and on (second).

    Each stage also gives its ratio with the window one ring turn earlier and
    with a drift term in OUT's fit; the on stage's settling time is measured
    from the ring-turn average of OUT after the weight step."""
    time, (transmit, out) = tone.read_columns(path, 2)
    (off_window, on_window), switch = plan.windows, plan.switches[0]
    if on_window[1] - on_window[0] < schedule.TONE_PERIOD + schedule.FRAME - 1e-12:
        raise tone.MeasureError("the on stage holds less than one tone period of averaged points")
    off = tone.settling_checks(time, out, transmit, TONE_HZ, *off_window, schedule.FRAME, SHIFT)
    on = tone.settling_checks(time, out, transmit, TONE_HZ, *on_window, schedule.FRAME, SHIFT)
    if min(abs(ratio) for ratio in off + on) == 0:
        raise tone.MeasureError(f"{path}: no tone at OUT")
    settle, _, _ = tone.settling_time(time, out, TONE_HZ, switch, *on_window, schedule.FRAME, SETTLE_FRACTION)
    return Cancellation(off[0], on[0], off[1], off[2], on[1], on[2], settle, on_window[0] - switch)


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
    ngspice.run("benches/canceller.sp", folder, "canceller", overrides, minutes=130, extra=sources)
    print(f"canceller_stop_ns = {PLAN.stop * 1e9:.3f}")
    measured = cancellation(folder / "canceller.txt")
    print("\n".join(measured.lines()))
    for failure in measured.unsettled():
        print(f"cancel: not settled: {failure}", file=sys.stderr)


if __name__ == "__main__":
    ngspice.command_main(main, "cancel", tone.MeasureError, blocks.BlockError, model_run.ModelError, ValueError)
