# ===========================================================================
# trim_range.py    Trim range of tap 0 from codes 8, 15 and 0
# ===========================================================================

import sys
from pathlib import Path

from fultap import ngspice, tapgain, tone


def main():
    folder = Path(ngspice.environment()["SIGNOFF_DIR"])
    middle, high, low = (abs(gain) for gain in tapgain.run(folder, "trim_range", [8, 15, 0]))
    print(f"gain_trim0 = {low:.5f}")
    print(f"gain_trim8 = {middle:.5f}")
    print(f"gain_trim15 = {high:.5f}")
    print(f"up_pct = {100 * (high / middle - 1):.3f}")
    print(f"down_pct = {100 * (1 - low / middle):.3f}")

    # equal steps give a ratio of 1
    print(f"step_ratio = {((high - middle) / 7) / ((middle - low) / 8):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, tone.MeasureError) as error:
        print(f"trim range: {error}", file=sys.stderr)
        sys.exit(1)
