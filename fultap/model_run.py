# ===========================================================================
# model_run.py    Icarus build and run, and the real-number model
# ===========================================================================

import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# the model's sources, the phase generator's own RTL first, and the picker's;
# every build of the model, and make model, compiles these lists
SOURCES = [ROOT / "rtl/fultap_phase.sv"] + [ROOT / f"model/{name}.sv" for name in (
    "fultap_delay_model", "fultap_dac_model", "fultap_tia_model", "fultap_canceller_model", "fultap_model_bench")]
PICKER_SOURCES = [ROOT / "model/fultap_pick.sv", ROOT / "model/fultap_pick_run.sv"]

TAPS = 4
RESET_NS = 5.05      # the decks release RSTN with a ramp from 5 to 5.1 ns
TONE_AMPLITUDE = 0.1  # differential, the decks' 50 mV per side

# the model's time step, ns; the model-step record halves it
STEP_NS = 0.01


class ModelError(RuntimeError):
    """The model did not build, run or answer."""


def compile_vvp(sources, target, parameters=(), top=None, log=None, minutes=10):
    """Icarus build of sources into target; parameters are NAME=VALUE overrides (-P).

    top names the root module when the sources hold more than one, and log,
    when given, receives the compiler's output.
    """
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", *(["-s", top] if top else []), *(f"-P{parameter}" for parameter in parameters),
               "-o", str(target), *map(str, sources)]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError as error:
        raise ModelError("iverilog is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"iverilog ran past {minutes} minutes") from error
    if log:
        Path(log).write_text(run.stdout + run.stderr)
    if run.returncode:
        raise ModelError(f"iverilog: {run.stderr.strip()}")
    return target


def run_vvp(program, folder=None, plusargs=(), minutes=30, dump=True):
    """One vvp run of program in folder, returned as the finished process.

    Icarus reports some run-time errors and still exits with 0, so every
    caller checks the output itself. dump False turns off waveform dumping.
    """
    environment = None if dump else {**os.environ, "IVERILOG_DUMPER": "none"}
    try:
        return subprocess.run(["vvp", "-n", str(Path(program).resolve()), *plusargs], cwd=folder,
                              capture_output=True, text=True, timeout=minutes * 60, env=environment)
    except FileNotFoundError as error:
        raise ModelError("vvp is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"vvp ran past {minutes} minutes") from error


def build(folder):
    """The model bench at STEP_NS, in folder."""
    return compile_vvp(SOURCES, Path(folder) / "fultap_model.vvp", [f"fultap_model_bench.STEP_NS={STEP_NS!r}"])


def build_picker(folder):
    return compile_vvp(PICKER_SOURCES, Path(folder) / "fultap_pick.vvp")


def stage_line(start_ns, delays, codes, trims):
    if not (len(delays) == len(codes) == len(trims) == TAPS):
        raise ModelError("a stage sets four delays, codes and trims")
    return "stage " + " ".join(f"{value}" for value in [f"{start_ns:.4f}", *delays, *codes, *trims])


def run(folder, name, parameters, stages, stop_ns, tones=((TONE_AMPLITUDE, 5.0),), pulse=None, paths=(),
        record_ns=0.05):
    """One model run; stages are (start_ns, delays, codes, trims). Returns time in s and TX, OUT, REFERENCE."""
    folder = Path(folder)
    program = build(folder)
    setup = [f"stop {stop_ns:.4f}", f"record {record_ns:g}", f"reset {RESET_NS:g}"]
    setup += [f"tone {amplitude:.6g} {mhz:.6g}" for amplitude, mhz in tones]
    if pulse:
        setup.append("pulse {:.6g} {:.6g} {:.6g}".format(*pulse))
    setup += [f"path {gm:.8e} {delay_ns:.6f}" for gm, delay_ns in paths]
    setup += [stage_line(*stage) for stage in stages]
    (folder / f"{name}_setup.txt").write_text("\n".join(setup) + "\n")
    target = folder / f"{name}.txt"
    result = run_vvp(program, plusargs=[f"+params={parameters}", f"+setup={folder / f'{name}_setup.txt'}",
                                        f"+out={target}"], minutes=30, dump=False)
    if result.returncode or "model bench:" not in result.stdout or "error" in (result.stdout + result.stderr).lower():
        raise ModelError(f"{name}: {(result.stdout + result.stderr).strip()[-600:]}")
    try:
        data = np.loadtxt(target, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{target}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] < 8 or not np.all(np.isfinite(data)):
        raise ModelError(f"{target}: expected time, TX, OUT and reference columns")
    return data[:, 0] * 1e-9, data[:, 1], data[:, 2], data[:, 3]


if __name__ == "__main__":
    # make model: the model and the picker compile
    import sys
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/model")
    try:
        print(build(folder))
        print(build_picker(folder))
    except ModelError as error:
        sys.exit(f"model: {error}")
