# ===========================================================================
# model_bench.py    Model bench: cancellation of channels A and B
# ===========================================================================

from pathlib import Path

import numpy as np

from fultap import blocks, model, model_run, ngspice, tone

CHANNELS = {"a": model.CHANNEL_A, "b": model.CHANNEL_B}
BANDS_MHZ = (10, 20)


def prepare(folder):
    """Block runs, the model's parameters and its tap responses at this corner."""
    folder = Path(folder)
    found = blocks.characterise(folder, stages=blocks.TRIM8_STAGES)
    parameters = folder / "model_parameters.txt"
    blocks.write_parameters(parameters, found.gm, found.tia, found.fits)
    responses = model.tap_responses(folder, parameters)
    return found, parameters, responses


def run_channel(folder, found, parameters, responses, channel, band):
    """Codes picked for one channel and band, and the model's cancellation on the grid."""
    paths = model.channel_paths(channel, responses, blocks.transimpedance(*found.tia))
    alone = model.channel_response(folder, parameters, paths)
    picked = model.pick(folder, responses, alone, found.gm, fit_mhz=band)
    return picked, model.cancellation(folder, parameters, paths, picked)


def main():
    folder = Path(ngspice.environment()["SIGNOFF_DIR"])
    found, parameters, responses = prepare(folder)
    print("\n".join(blocks.report(found)))
    gain_fs, latency = model.full_scale(responses)
    print(f"gain_fs = {gain_fs:.5f}")
    print(f"latency_code0_ns = {latency:.4f}")

    worst = {}
    record = [model.GRID_MHZ]
    for band in BANDS_MHZ:
        for name, channel in CHANNELS.items():
            picked, cancelled = run_channel(folder / f"{name}_{band}", found, parameters, responses, channel, band)
            inside = model.GRID_MHZ <= band + 1e-9
            figure = float(np.min(cancelled[inside]))
            print(f"channel_{name}_{band}mhz_codes = {' '.join(f'{d}:{c:+d}' for d, c in zip(picked.delay_codes, picked.weight_codes))}")
            print(f"channel_{name}_{band}mhz_db = {figure:.2f}")
            worst[band] = min(worst.get(band, figure), figure)
            record.append(cancelled)

    np.savetxt(folder / "model_cancellation.txt", np.column_stack(record), fmt="%.4f",
               header="frequency_mhz " + " ".join(f"channel_{n}_{b}mhz_db" for b in BANDS_MHZ for n in CHANNELS))
    print(f"cancel_10mhz_db = {worst[10]:.2f}")
    print(f"cancel_20mhz_db = {worst[20]:.2f}")


if __name__ == "__main__":
    ngspice.command_main(main, "model", tone.MeasureError, blocks.BlockError, model_run.ModelError)
