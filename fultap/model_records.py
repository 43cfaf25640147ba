# ===========================================================================
# model_records.py    Long records on the model: trim, DAC, cancellation
# ===========================================================================

from pathlib import Path

import numpy as np

from fultap import blocks, model, model_bench, model_run, ngspice, tone

ALL_TRIMS = ((0, 8),) + tuple((0, trim) for trim in range(16) if trim != 8) + tuple((code, 8) for code in range(1, 5))


def main():
    folder = Path(ngspice.environment()["SIGNOFF_DIR"])
    found = blocks.characterise(folder, stages=ALL_TRIMS)
    print("\n".join(blocks.report(found)))
    parameters = folder / "model_parameters.txt"
    blocks.write_parameters(parameters, found.gm, found.tia, found.fits)
    responses = model.tap_responses(folder, parameters)
    gain_fs, latency = model.full_scale(responses)
    print(f"gain_fs = {gain_fs:.5f}")
    print(f"latency_code0_ns = {latency:.4f}")

    # trim law: measured charge-sharing gain against the straight line the model uses
    measured = {fit.trim: fit.gain for fit in found.fits if fit.code == 0}
    law = blocks.trim_law(found.fits)
    rows = []
    for trim in range(16):
        ratio = measured[trim] / measured[8]
        rows.append((trim, ratio, law[trim]))
        print(f"trim{trim}_gain_ratio = {ratio:.5f}")
        print(f"trim{trim}_law_error_pct = {100 * (law[trim] / ratio - 1):.3f}")
    np.savetxt(folder / "trim_law_model.txt", rows, fmt=["%d", "%.6f", "%.6f"], header="trim measured_over_trim8 model_law")

    # DAC transfer: tap gain at 5 MHz per code, and its steps in LSB of the full-scale line
    codes = np.arange(-31, 32)
    gains = np.array([found.gm[code] / found.gm[31] * gain_fs for code in codes])
    lsb = gain_fs / 31
    steps = np.diff(gains) / lsb
    print(f"dac_dnl_max_lsb = {np.max(np.abs(steps - 1)):.3f}")
    print(f"dac_inl_max_lsb = {np.max(np.abs(gains / lsb - codes)):.3f}")
    np.savetxt(folder / "dac_transfer_model.txt", np.column_stack([codes, gains]), fmt=["%d", "%.6f"],
               header="code tap_gain_5mhz")

    # cancellation against frequency for both channels, codes fitted to 10 and 20 MHz
    record = [model.GRID_MHZ]
    for band in model_bench.BANDS_MHZ:
        for name, channel in model_bench.CHANNELS.items():
            picked, cancelled = model_bench.run_channel(folder / f"{name}_{band}", found, parameters, responses,
                                                        channel, band)
            record.append(cancelled)
            print(f"channel_{name}_{band}mhz_db = {np.min(cancelled[model.GRID_MHZ <= band + 1e-9]):.2f}")
    np.savetxt(folder / "cancellation_model.txt", np.column_stack(record), fmt="%.4f",
               header="frequency_mhz " + " ".join(f"channel_{n}_{b}mhz_db" for b in model_bench.BANDS_MHZ
                                                  for n in model_bench.CHANNELS))


if __name__ == "__main__":
    ngspice.command_main(main, "model_records", tone.MeasureError, blocks.BlockError, model_run.ModelError)
