# ===========================================================================
# trim_bench.py    Trim bench: one mismatch sample through production trim
# ===========================================================================

from pathlib import Path

from fultap import ngspice, tapgain, tone, trim

NOMINAL = 1.0
TOLERANCE = 0.02


def main():
    folder = Path(ngspice.environment()["SIGNOFF_DIR"])

    reading = tapgain.run(folder, "gain_trim8", [trim.REFERENCE_CODE])[0]
    before = abs(reading.gain)
    code, predicted = trim.pick(before, NOMINAL)

    # A part that keeps code 8 is left as it was read, so that reading stands.
    if code == trim.REFERENCE_CODE:
        after = before
    else:
        after = abs(tapgain.run(folder, "gain_trimmed", [code])[0].gain)
    error = after / NOMINAL - 1

    print(f"gain_trim8 = {before:.5f}")
    print(f"offset_mv = {1e3 * reading.offset_v:.3f}")
    print(f"trim_code = {code}")
    print(f"gain_predicted = {predicted:.5f}")
    print(f"gain_trimmed = {after:.5f}")
    print(f"error_pct = {100 * error:.3f}")
    print(f"within_2pct = {int(abs(error) <= TOLERANCE)}")


if __name__ == "__main__":
    ngspice.command_main(main, "trim", tone.MeasureError, trim.TrimError)
