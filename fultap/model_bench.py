# ===========================================================================
# model_bench.py    Model bench: cancellation of channels A and B
# ===========================================================================

from pathlib import Path

from fultap import model, ngspice, schedule, tapchar, tone

CHANNELS = {"a": model.CHANNEL_A, "b": model.CHANNEL_B}


def main():
    folder = Path(ngspice.environment()["SIGNOFF_DIR"])
    taps = tapchar.characterise(folder, schedule.SHORT_WINDOW)

    worst = {}
    for band in (10, 20):
        for name, channel in CHANNELS.items():
            result = model.pick(folder / f"model_{name}_{band}", taps, channel, fit_mhz=band)
            figure = result.figures[f"cancel_{band}mhz_db"]
            print(f"channel_{name}_{band}mhz_db = {figure:.2f}")
            worst[band] = min(worst.get(band, figure), figure)

    print(f"cancel_10mhz_db = {worst[10]:.2f}")
    print(f"cancel_20mhz_db = {worst[20]:.2f}")


if __name__ == "__main__":
    ngspice.command_main(main, "model", tone.MeasureError, model.ModelError)
