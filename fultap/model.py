# ===========================================================================
# model.py    Tap responses, code picking and cancellation on the model
# ===========================================================================

import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fultap import model_run, parsing

ModelError = model_run.ModelError

# bench channels: (gain in full-scale units, delay after the code-0 latency in ns)
CHANNEL_A = ((0.80, 1.4), (-0.45, 7.9))
CHANNEL_B = ((0.60, 4.4), (0.30, 10.9))

FULL_SCALE = 31
DELAYS = 5
TONE_MHZ = 5.0
GRID_MHZ = np.arange(1, 81) * 0.25

# A Gaussian transmit pulse reaches 20 MHz at 0.93 of its DC density and is
# 1e-7 down at 300 MHz, so no clock image folds into the grid.
PULSE = (0.1, 3.0, 80.0)
PULSE_STOP_NS = 320.0
IDLE = ([0, 1, 2, 3], [0, 0, 0, 0], [8, 8, 8, 8])


@dataclass
class Pick:
    delay_codes: list
    weight_codes: list
    figures: dict


# ---------------------------------------------------------------------------
# Responses from pulse runs
# ---------------------------------------------------------------------------

def spectrum(time, value, grid_mhz=GRID_MHZ):
    """Fourier transform of a finite record at each grid frequency."""
    step = np.diff(time).mean()
    return np.array([np.sum(value * np.exp(-2j * math.pi * f * 1e6 * time)) * step for f in grid_mhz])


def response(time, transmit, out, grid_mhz=GRID_MHZ):
    """OUT over TX on the grid; the record must end with OUT settled."""
    tail = np.abs(out[-200:]).max()
    if tail > 1e-4 * np.abs(out).max():
        raise ModelError(f"pulse response has not settled by the end of the record ({tail:.3g} V)")
    return spectrum(time, out, grid_mhz) / spectrum(time, transmit, grid_mhz)


def tap_responses(folder, parameters):
    """Full-scale response of tap 0 at each delay code, trim 8, on the grid."""
    result = []
    for code in range(DELAYS):
        stage = (0.0, [code, 1, 2, 3], [FULL_SCALE, 0, 0, 0], [8, 8, 8, 8])
        time, transmit, out, _ = model_run.run(folder, f"pulse_code{code}", parameters, [stage], PULSE_STOP_NS,
                                               tones=(), pulse=PULSE)
        result.append(response(time, transmit, out))
    return result


def full_scale(responses, grid_mhz=GRID_MHZ):
    """G_FS and the code-0 latency in ns at the 5 MHz point."""
    index = int(np.argmin(np.abs(grid_mhz - TONE_MHZ)))
    h = responses[0][index]
    latency = -cmath.phase(h) / (2 * math.pi * grid_mhz[index] * 1e-3)
    if h.real <= 0 or not 0 < latency < 50:
        raise ModelError(f"code-0 tap response {h:.4g}: inverted or without latency")
    return abs(h), latency


def channel_paths(channel, responses, transimpedance):
    """Injection transconductance and line delay of each path, so that at OUT each
    path is gain x G_FS, delayed by its delay after the code-0 latency at 5 MHz."""
    gain_fs, latency_ns = full_scale(responses)
    z = transimpedance(TONE_MHZ * 1e6)
    paths = []
    for number, (gain, delay_ns) in enumerate(channel, 1):
        line_ns = latency_ns + delay_ns + cmath.phase(z) / (2 * math.pi * TONE_MHZ * 1e6) * 1e9
        if line_ns <= 0:
            raise ModelError(f"path {number}: line delay {line_ns:.3f} ns is not positive")
        paths.append((gain * gain_fs / abs(z), line_ns))
    return paths


# ---------------------------------------------------------------------------
# Picking
# ---------------------------------------------------------------------------

def write_responses(path, responses, channel, gm, fit_mhz, grid_mhz=GRID_MHZ):
    lines = [f"point {n} {f:.4f} {h.real:.10e} {h.imag:.10e}" for n, (f, h) in enumerate(zip(grid_mhz, channel))]
    for code, values in enumerate(responses):
        lines += [f"tap {code} {n} {h.real:.10e} {h.imag:.10e}" for n, h in enumerate(values)]
    lines += [f"gm {code} {gm[code] / gm[FULL_SCALE]:.10f}" for code in range(-FULL_SCALE, FULL_SCALE + 1)]
    lines.append(f"fit {fit_mhz:g}")
    Path(path).write_text("\n".join(lines) + "\n")


def parse(text, returncode=0):
    delays, weights = {}, {}
    for line in text.splitlines():
        if match := re.fullmatch(r"tap (\d) dsel (-?\d+) code (-?\d+)", line.strip()):
            delays[int(match[1])], weights[int(match[1])] = int(match[2]), int(match[3])
    figures = parsing.figures(text)
    if returncode or sorted(delays) != [0, 1, 2, 3] or "cancel_fit_db" not in figures:
        raise ModelError(f"picker gave no complete answer:\n{text}")
    return Pick([delays[t] for t in range(4)], [weights[t] for t in range(4)], figures)


def pick(folder, responses, channel, gm, fit_mhz=10.0):
    """Delay and weight codes of the four taps by least squares on the model's tap responses."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = model_run.build_picker(folder)
    path = folder / f"responses_{fit_mhz:g}.txt"
    write_responses(path, responses, channel, gm, fit_mhz)
    run = model_run.run_vvp(program, plusargs=[f"+responses={path}"], dump=False)
    return parse(run.stdout, run.returncode)


# ---------------------------------------------------------------------------
# Channel and cancellation on the model
# ---------------------------------------------------------------------------

def channel_response(folder, parameters, paths, name="channel"):
    stage = (0.0, *IDLE)
    time, transmit, _, reference = model_run.run(folder, name, parameters, [stage], PULSE_STOP_NS, tones=(),
                                                 pulse=PULSE, paths=paths)
    return response(time, transmit, reference)


def cancellation(folder, parameters, paths, picked, name="cancel"):
    """Cancellation in dB on the grid: the channel alone over channel and canceller, both through the model TIA."""
    stage = (0.0, picked.delay_codes, picked.weight_codes, [8, 8, 8, 8])
    time, transmit, out, reference = model_run.run(folder, name, parameters, [stage], PULSE_STOP_NS, tones=(),
                                                   pulse=PULSE, paths=paths)
    residual = response(time, transmit, out)
    alone = response(time, transmit, reference)
    return 20 * np.log10(np.abs(alone) / np.abs(residual))
