# ===========================================================================
# blocks.py    Block runs that set the real-number model's parameters
# ===========================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fultap import ngspice, tone

PERIOD = 3.125e-9
FIRST_EDGE = 1.025e-9      # clock pulse: 1 ns delay, 50 ps edges
FULL_SCALE = 31

# delay block stages: (delay code, trim code); trims at code 0 first. The
# benches that run every tap at trim 8 leave the trim stages out.
DELAY_STAGES = ((0, 8), (0, 0), (0, 15), (1, 8), (2, 8), (3, 8), (4, 8))
TRIM8_STAGES = ((0, 8), (1, 8), (2, 8), (3, 8), (4, 8))
HALF = 5                   # TX holds each level for one ring turn
STEP_AT = 0.75             # TX steps in the middle of a CK-low half
STEP_V = 0.045             # per side, about the full-scale swing
STEP_EDGE = 50e-12

# A 5 MHz tone comes first, at code 0 and trim 8, over three ring turns once
# reset, synchroniser and hold node have settled. The charge-sharing gain at
# the tone is what the taps use; the levels of the steps read up to 2 % apart
# from it (ff_hot), so their gains are scaled to it.
TONE_HZ = 5e6
TONE_V = 0.05
TONE_FIT = 8               # first edge of the tone's window
TONE_FRAMES = 3
FIRST_STEP = 5             # the steps begin after the tone's window

# A DSEL change just after a step passes the synchroniser and loads on entry
# to phase 0 within the next TX level, which is not measured. A trim change
# at code 0 just before a step finds no sample held, so it needs no wait.
DSEL_AFTER_STEP = 0.1
TRIM_BEFORE_STEP = 0.15

# The hold value is read late in the CK-low half, after the release has
# settled and before a TX step couples onto the hold node, and again just
# after the rising edge, before the next release opens: the second reading
# holds whatever a TX step has coupled onto the hold node meanwhile.
READ_AT = 0.7
PRIOR_AT = 0.05
FEED_AT = 0.99

# the release step is timed before the falling edge disturbs the hold node
STEP_END = 1.45e-9


class BlockError(RuntimeError):
    """A block run that gave no usable parameter."""


# ---------------------------------------------------------------------------
# DAC and TIA
# ---------------------------------------------------------------------------

def read_dac(text):
    """gm per code and input capacitance from the DAC run's printout."""
    gm = {}
    cin = None
    for line in text.splitlines():
        words = line.split()
        try:
            if len(words) == 3 and words[0] == "gm_code":
                gm[int(words[1])] = float(words[2])
            elif len(words) == 2 and words[0] == "cin_f":
                cin = float(words[1])
        except ValueError as error:
            raise BlockError(f"DAC run printed '{line.strip()}'") from error
    if sorted(gm) != list(range(-FULL_SCALE, FULL_SCALE + 1)) or cin is None:
        raise BlockError(f"DAC run printed {len(gm)} of 63 codes and {'no' if cin is None else 'its'} input capacitance")
    if not (gm[FULL_SCALE] > 0 > gm[-FULL_SCALE]) or not 0 < cin < 5e-12:
        raise BlockError(f"DAC run: gm(+31) {gm[FULL_SCALE]:.4g} S, gm(-31) {gm[-FULL_SCALE]:.4g} S, Cin {cin:.4g} F")
    return gm, cin


def fit_tia(frequency, z):
    """Transimpedance R, natural frequency f0 and damping of Z = R / (1 + 2 zeta s/w0 + (s/w0)^2).

    The closed loop is second order: over the band its magnitude stays within
    1 % while its phase falls like a delay, which one pole cannot follow.
    1/Z = (1 - (w/w0)^2)/R + j 2 zeta (w/w0)/R is linear in 1/R, 1/(R w0^2)
    and 2 zeta/(R w0)."""
    scale = 1e8
    omega = 2 * math.pi * np.asarray(frequency, float) / scale
    admittance = 1 / np.asarray(z, complex)
    (inverse, curvature), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(omega), -omega ** 2]),
                                               admittance.real, rcond=None)
    slope = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    if inverse <= 0 or curvature <= 0 or slope <= 0:
        raise BlockError("TIA: 1/Z does not fit a second-order low-pass transimpedance")
    resistance = 1 / inverse
    omega0 = math.sqrt(inverse / curvature) * scale
    zeta = slope * resistance * omega0 / scale / 2
    worst = float(np.max(np.abs(transimpedance(resistance, omega0 / (2 * math.pi), zeta)(np.asarray(frequency))
                                / np.asarray(z) - 1)))
    return resistance, omega0 / (2 * math.pi), zeta, worst


def transimpedance(resistance, natural, zeta):
    """Z of the fitted TIA at frequencies in Hz."""
    return lambda frequency: resistance / (1 + 2j * zeta * frequency / natural - (frequency / natural) ** 2)


# ---------------------------------------------------------------------------
# Delay cell
# ---------------------------------------------------------------------------

@dataclass
class DelayStage:
    code: int
    trim: int
    switch: float          # settings change here
    steps: list            # TX steps whose two levels the stage measures


def step_time(number):
    return FIRST_EDGE + (number * HALF + STEP_AT) * PERIOD


def edge_time(n):
    return FIRST_EDGE + n * PERIOD


def delay_plan(stages=DELAY_STAGES):
    """Each stage measures two TX levels, after the wait its change needs."""
    plan, step = [], FIRST_STEP
    previous = None
    for code, trim in stages:
        switch = 0.0
        if previous is not None and code != previous[0]:
            switch = step_time(step) + DSEL_AFTER_STEP * PERIOD
            step += 1
        elif previous is not None:
            if code != 0:
                raise BlockError("trim changes are timed for delay code 0")
            switch = step_time(step) - TRIM_BEFORE_STEP * PERIOD
        plan.append(DelayStage(code, trim, switch, [step, step + 1]))
        step += 2
        previous = (code, trim)
    return plan


def step_points(stop):
    """Differential TX steps over time, halved: zero until the first step, then the two levels."""
    points = [(0.0, 0.0)]
    level, step = STEP_V, FIRST_STEP
    while step_time(step) < stop:
        points.append((step_time(step), -level if step > FIRST_STEP else 0.0))
        points.append((step_time(step) + STEP_EDGE, level))
        level, step = -level, step + 1
    points.append((stop, -level))
    return points


def tone_gate(time):
    """Share of the tone in TX: 1 until the first step, 0 from its edge's end."""
    first = step_time(FIRST_STEP)
    return np.clip((first + STEP_EDGE - np.asarray(time)) / STEP_EDGE, 0.0, 1.0)


def transmit_points(stop, spacing=0.1e-9):
    """Differential TX over time, halved, as the sources make it: the tone on
    a grid until the first step, which fades it out over its edge, then the
    corners of the levels."""
    first = step_time(FIRST_STEP)
    tone_times = np.arange(0, first - spacing / 2, spacing)
    corners = np.asarray([point for point in step_points(stop) if point[0] >= first])
    time = np.concatenate([tone_times, corners[:, 0]])
    value = TONE_V * np.sin(2 * math.pi * TONE_HZ * time) * tone_gate(time) + np.append(0 * tone_times, corners[:, 1])
    return list(zip(time.tolist(), value.tolist()))


def transmit_sources(stop, common=0.15):
    """VGENP and VGENN, the deck's transmit replica.

    The tone is a sine of simulated time, which sets no breakpoint; a PWL of
    0.1 ns points would set one every 0.1 ns, and each cuts the next time
    step to a tenth. The gate and the steps are short PWLs."""
    first = step_time(FIRST_STEP)
    pairs = [f"{t * 1e9:.4f}n {v:.6f}" for t, v in step_points(stop)]
    rows = [" ".join(pairs[n:n + 16]) for n in range(0, len(pairs), 16)]
    lines = [f"VGENSTEP genstep 0 PWL({rows[0]}"] + [f"+ {row}" for row in rows[1:]]
    lines[-1] += ")"
    lines.append(f"VGENGATE gengate 0 PWL(0 1 {first * 1e9:.4f}n 1 {(first + STEP_EDGE) * 1e9:.4f}n 0)")
    for name, sign in (("P", "+"), ("N", "-")):
        lines.append(f"BGEN{name} gen{name.lower()} 0 V = {common} {sign} ({TONE_V} * sin({2 * math.pi * TONE_HZ:.9e}"
                     f" * time) * v(gengate) + v(genstep))")
    return lines


def bit_sources(plan, stop):
    """PWL sources for DSEL and TRIM of tap 0, one level per stage."""
    lines = []
    for name, width, pick in (("dsel0", 3, lambda stage: stage.code), ("trim0", 4, lambda stage: stage.trim)):
        for bit in range(width):
            points = []
            for number, stage in enumerate(plan):
                level = f"{{vddd*{(pick(stage) >> bit) & 1}}}"
                if number == 0:
                    points.append(f"0 {level}")
                else:
                    points.append(f"{stage.switch * 1e9:.4f}n {{vddd*{(pick(plan[number - 1]) >> bit) & 1}}}")
                    points.append(f"{stage.switch * 1e9 + 0.1:.4f}n {level}")
            points.append(f"{stop * 1e9:.4f}n {{vddd*{(pick(plan[-1]) >> bit) & 1}}}")
            lines.append(f"V{name}_{bit} {name}_{bit} 0 PWL({' '.join(points)})")
    return lines


@dataclass
class DelayFit:
    code: int
    trim: int
    gain: float            # DC gain a = Cs / K
    beta: float            # share of the old hold charge kept
    lag: float             # sampling instant before the rising edge, s
    opening: float         # release start after the rising edge, s
    tau: float             # release time constant, s
    feed: float            # hold-node step over the TX step that couples through the off switches
    step_scale: float = 1.0  # tone gain over step gain at code 0, trim 8


@dataclass
class Level:
    transmit: float        # TX at the source
    releases: list         # hold value after each release of a sample of this level, the old level's first
    priors: list           # hold value just before each of those releases
    first: int             # edge of the first such release
    clean: int             # releases before the next TX step, which couples onto held samples


def level_releases(time, transmit, hold, step, code):
    """Hold values of the releases whose samples were taken on this TX level."""
    start, stop = step_time(step), step_time(step + 1)
    first = int(math.ceil((start - FIRST_EDGE) / PERIOD)) + code
    last = int(math.floor((stop - FIRST_EDGE) / PERIOD)) + code
    edges = np.arange(first - 1, last + 1)
    if edge_time(edges[-1]) + PERIOD > time[-1]:
        raise BlockError(f"delay run ends before the TX level from {start * 1e9:.2f} ns")
    values = np.interp(edge_time(edges) + READ_AT * PERIOD, time, hold)
    priors = np.interp(edge_time(edges) + PRIOR_AT * PERIOD, time, hold)
    level = float(np.interp((start + stop) / 2, time, transmit))
    clean = int(np.sum(edge_time(edges[1:]) < stop))
    return Level(level, list(values), list(priors), first, clean)


def pole(levels):
    """beta from y[n] = c + beta p[n] over the releases of each level, c one constant a level.

    p[n] is the hold value just before release n, so the charge that a TX step
    couples onto the hold node between releases is part of it."""
    rows, targets = [], []
    for number, level in enumerate(levels):
        for value, prior in zip(level.releases[1:], level.priors[1:]):
            rows.append([prior] + [1.0 if other == number else 0.0 for other in range(len(levels))])
            targets.append(value)
    (beta, *_), *_ = np.linalg.lstsq(np.asarray(rows), np.asarray(targets), rcond=None)
    if not 0 <= beta < 0.9:
        raise BlockError(f"hold pole {beta:.4g} from the step responses is not a charge-sharing hold")
    return float(beta)


def settled(level, beta):
    """The level the hold node approaches: every release gives it as (y[n] - beta p[n]) / (1 - beta).

    Only samples released before the next TX step count: a step couples onto
    the floating top plates of the samples still held, which a tone does by
    its slope and not in one step."""
    if level.clean < 1:
        raise BlockError(f"no release of the TX level before {edge_time(level.first) * 1e9:.2f} ns is free of the next step")
    values = np.asarray(level.releases[1:1 + level.clean])
    priors = np.asarray(level.priors[1:1 + level.clean])
    return float(np.mean((values - beta * priors) / (1 - beta)))


def sampling_lag(time, gate):
    """Sampling instant before the rising edge, from the bottom-plate gate's falling crossings."""
    middle = (gate.max() + gate.min()) / 2
    high = gate > middle
    falling = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(falling) < 3:
        raise BlockError("the bottom-plate gate does not switch")
    crossings = time[falling] + (middle - gate[falling]) * (time[falling + 1] - time[falling]) \
        / (gate[falling + 1] - gate[falling])
    offsets = (crossings - FIRST_EDGE) % PERIOD
    offsets = np.where(offsets > PERIOD / 2, offsets - PERIOD, offsets)
    return -float(np.median(offsets[1:]))


def feedthrough(time, transmit, hold, step):
    """Hold-node change across a TX step in the CK-low half, over the step."""
    before = edge_time(int(math.floor((step_time(step) - FIRST_EDGE) / PERIOD)))
    moved = np.interp(before + FEED_AT * PERIOD, time, hold) - np.interp(before + READ_AT * PERIOD, time, hold)
    stepped = np.interp(before + FEED_AT * PERIOD, time, transmit) - np.interp(before + READ_AT * PERIOD, time, transmit)
    if abs(stepped) < 1e-3:
        raise BlockError(f"no TX step at {step_time(step) * 1e9:.2f} ns")
    return moved / stepped


def fit_stage(time, transmit, hold, stage, beta, lag):
    low, high = (level_releases(time, transmit, hold, step, stage.code) for step in stage.steps)
    feed = float(np.mean([feedthrough(time, transmit, hold, step) for step in stage.steps]))
    span = high.transmit - low.transmit
    if abs(span) < 1e-3:
        raise BlockError(f"code {stage.code}, trim {stage.trim}: TX did not step")
    gain = (settled(high, beta) - settled(low, beta)) / span
    if gain <= 0:
        raise BlockError(f"code {stage.code}, trim {stage.trim}: the hold node does not follow TX")
    opening, tau = release_shape(time, hold, [(level.first, level.releases[0], level.releases[-1]) for level in (low, high)])
    return DelayFit(stage.code, stage.trim, gain, beta, lag, opening, tau, feed)


def release_shape(time, hold, steps):
    """Start and time constant of the release steps, from their 20 and 80 % points."""
    openings, taus = [], []
    for edge, old, final in steps:
        start = edge_time(edge)
        new = np.interp(start + STEP_END, time, hold)
        if abs(new - old) < 0.3 * abs(final - old):
            raise BlockError(f"release at {start * 1e9:.3f} ns moves the hold node too little to time")
        window = (time >= start) & (time <= start + STEP_END)
        t, v = time[window], (hold[window] - old) / (new - old)
        crossings = []
        for level in (0.2, 0.8):
            above = np.nonzero(v >= level)[0]
            if len(above) == 0 or above[0] == 0:
                raise BlockError(f"release at {start * 1e9:.3f} ns does not cross {level:.0%} of its step")
            i = above[0]
            crossings.append(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
        tau = (crossings[1] - crossings[0]) / math.log(4)
        taus.append(tau)
        openings.append(crossings[0] - tau * math.log(1.25) - start)
    return float(np.median(openings)), float(np.median(taus))


def run_delay(folder, cdac, stages=DELAY_STAGES):
    plan = delay_plan(stages)
    stop = step_time(plan[-1].steps[-1] + 1) + (plan[-1].code + 2) * PERIOD
    ngspice.run("benches/delay_block.sp", folder, "delay_block",
                overrides=[("tstop", f"{stop * 1e9:.4f}n"), ("cdac", f"{cdac:.5e}")],
                extra=transmit_sources(stop) + bit_sources(plan, stop))
    time, (transmit, hold, gate) = tone.read_columns(Path(folder) / "delay_block.txt", 3)
    return fit_delay(np.asarray(time), np.asarray(transmit), np.asarray(hold), np.asarray(gate), plan)


def tone_gain(time, transmit, hold, beta):
    """Charge-sharing gain that gives the hold node's 5 MHz response:
    H = a (1 - beta) / (1 - beta exp(-j w T))."""
    start = edge_time(TONE_FIT)
    window = TONE_FRAMES * 5 * PERIOD
    if start + window > step_time(FIRST_STEP):
        raise BlockError("the tone's window runs into the steps")
    response = tone.fit(time, hold, TONE_HZ, start, window, 5 * PERIOD) \
        / tone.fit(time, transmit, TONE_HZ, start, window, 5 * PERIOD)
    shape = (1 - beta) / abs(1 - beta * np.exp(-2j * math.pi * TONE_HZ * PERIOD))
    return float(abs(response) / shape)


def fit_delay(time, transmit, hold, gate, plan):
    lag = sampling_lag(time, gate)
    first = plan[0]
    if first.code != 0 or first.trim != 8:
        raise BlockError("the first stage must be code 0 and trim 8, the tone's setting")
    beta = pole([level_releases(time, transmit, hold, step, first.code) for step in first.steps])
    fits = [fit_stage(time, transmit, hold, stage, beta, lag) for stage in plan]
    scale = tone_gain(time, transmit, hold, beta) / fits[0].gain
    if not 0.9 < scale < 1.1:
        raise BlockError(f"the tone and the steps give charge-sharing gains {scale:.4f} apart")
    for fit in fits:
        fit.gain *= scale
        fit.step_scale = scale
    return fits


# ---------------------------------------------------------------------------
# Parameter set
# ---------------------------------------------------------------------------

def trim_law(fits):
    """a(t) / a(8) from a straight line through the measured trims at code 0; trim 8 alone if no other was run."""
    points = sorted((fit.trim, fit.gain) for fit in fits if fit.code == 0)
    trims = [trim for trim, _ in points]
    if 8 not in trims:
        raise BlockError(f"the trim law needs trim 8 at code 0, got {trims}")
    if len(set(trims)) < 2:
        return {8: 1.0}
    slope, intercept = np.polyfit(trims, [gain for _, gain in points], 1)
    return {trim: (intercept + slope * trim) / (intercept + slope * 8) for trim in range(16)}


def per_code(fits):
    """The trim-8 fit of each delay code 0 to 4."""
    table = {fit.code: fit for fit in fits if fit.trim == 8}
    if sorted(table) != [0, 1, 2, 3, 4]:
        raise BlockError(f"delay codes at trim 8: {sorted(table)}")
    return [table[code] for code in range(5)]


def write_parameters(path, gm, tia, fits):
    resistance, natural, zeta = tia
    lines = [f"gm {code} {gm[code]:.8e}" for code in range(-FULL_SCALE, FULL_SCALE + 1)]
    lines.append(f"tia {resistance:.6f} {natural * 1e-6:.6f} {zeta:.6f}")
    for fit in per_code(fits):
        if fit.opening <= -fit.lag:
            raise BlockError(f"code {fit.code}: the release opens {fit.opening * 1e9:.3f} ns after the edge, "
                             f"before the sample at {-fit.lag * 1e9:.3f} ns")
        lines.append(f"delay {fit.code} {fit.gain:.8f} {fit.beta:.8f} {fit.lag * 1e9:.6f} "
                     f"{fit.opening * 1e9:.6f} {fit.tau * 1e9:.6f} {fit.feed:.8f}")
    lines += [f"trim {trim} {factor:.8f}" for trim, factor in sorted(trim_law(fits).items())]
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass
class Blocks:
    gm: dict
    cin: float
    tia: tuple
    tia_error: float
    fits: list


def characterise(folder, stages=DELAY_STAGES):
    """DAC, TIA and delay cell runs at the corner of the sign-off environment."""
    folder = Path(folder)
    gm, cin = read_dac(ngspice.run("benches/dac_block.sp", folder, "dac_block"))
    ngspice.run("benches/tia_ac.sp", folder, "tia_ac")
    frequency, real, imaginary = tone.read_complex(folder / "tia_ac.txt")
    resistance, natural, zeta, error = fit_tia(frequency, np.asarray(real) + 1j * np.asarray(imaginary))
    fits = run_delay(folder, cin, stages)
    return Blocks(gm, cin, (resistance, natural, zeta), error, fits)


def report(blocks):
    """Figure lines of the block parameters."""
    resistance, natural, zeta = blocks.tia
    lines = [f"gm_fs_us = {blocks.gm[FULL_SCALE] * 1e6:.3f}",
             f"dac_cin_ff = {blocks.cin * 1e15:.2f}",
             f"tia_r_ohm = {resistance:.2f}",
             f"tia_natural_mhz = {natural * 1e-6:.2f}",
             f"tia_damping = {zeta:.4f}",
             f"tia_fit_error = {blocks.tia_error:.5f}"]
    for fit in blocks.fits:
        name = f"code{fit.code}_trim{fit.trim}"
        lines += [f"hold_gain_{name} = {fit.gain:.5f}", f"hold_beta_{name} = {fit.beta:.4f}",
                  f"sample_lag_{name}_ns = {fit.lag * 1e9:.4f}", f"release_open_{name}_ns = {fit.opening * 1e9:.4f}",
                  f"release_tau_{name}_ns = {fit.tau * 1e9:.4f}", f"feedthrough_{name} = {fit.feed:.5f}"]
    lines.append(f"tone_over_step_gain = {blocks.fits[0].step_scale:.5f}")
    return lines
