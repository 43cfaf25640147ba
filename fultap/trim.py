# ===========================================================================
# trim.py    Production trim of each tap's full-scale gain
# ===========================================================================
"""Reads one tone per tap at trim code 8 and picks the code nearest nominal.

    python3 -m fultap.trim MEASURED.csv [--nominal 1.0] [--law LAW.txt]

MEASURED.csv holds one line per tap: tap, tx_amplitude_v, out_amplitude_v.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

CODES = range(16)
REFERENCE_CODE = 8
LAW_FILE = Path(__file__).resolve().parent / "trim_law.txt"


class TrimError(ValueError):
    """A reading or law the procedure cannot use."""


# ---------------------------------------------------------------------------
# Trim law
# ---------------------------------------------------------------------------
# Full-scale gain at each code over the gain at code 8, measured at a few
# codes and interpolated between them. The measured codes include both ends
# and both neighbours of 8, since the step at the major carry is the one that
# the segment parasitics move.

def read_law(path=LAW_FILE):
    """Measured points {code: gain ratio to code 8} from a law file."""
    points = {}
    try:
        for line in Path(path).read_text().splitlines():
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            code, ratio = line.split()
            code, ratio = int(code), float(ratio)
            if code not in CODES or code in points or not (math.isfinite(ratio) and ratio > 0):
                raise TrimError(f"{path}: bad or repeated point '{line.strip()}'")
            points[code] = ratio
    except (OSError, ValueError) as error:
        raise TrimError(f"{path}: {error}") from error
    check_law(points, path)
    return points


def check_law(points, source="law"):
    codes = sorted(points)
    if not codes or codes[0] != CODES[0] or codes[-1] != CODES[-1] or REFERENCE_CODE not in points:
        raise TrimError(f"{source}: needs codes {CODES[0]}, {REFERENCE_CODE} and {CODES[-1]}, has {codes}")
    if abs(points[REFERENCE_CODE] - 1) > 1e-9:
        raise TrimError(f"{source}: code {REFERENCE_CODE} must read 1")
    ratios = [points[code] for code in codes]
    if any(later <= earlier for earlier, later in zip(ratios, ratios[1:])):
        raise TrimError(f"{source}: gain does not rise with the code")


def law(code, points):
    """Gain at code over the gain at code 8, linear between measured codes."""
    if code in points:
        return points[code]
    below = max(known for known in points if known < code)
    above = min(known for known in points if known > code)
    share = (code - below) / (above - below)
    return points[below] + share * (points[above] - points[below])


def pick(gain_at_reference, nominal=1.0, points=None):
    """Trim code whose predicted gain is nearest nominal, and that prediction."""
    points = read_law() if points is None else points
    if not (math.isfinite(gain_at_reference) and gain_at_reference > 0):
        raise TrimError(f"gain {gain_at_reference!r} is no positive number")
    code = min(CODES, key=lambda candidate: abs(gain_at_reference * law(candidate, points) - nominal))
    return code, gain_at_reference * law(code, points)


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------

def read(path):
    readings = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.reader(line for line in handle if line.strip() and not line.startswith("#")):
                tap, tx, out = int(row[0]), float(row[1]), float(row[2])
                if tap in readings or tx <= 0:
                    raise TrimError(f"{path}: tap {tap} read twice or with no tone")
                readings[tap] = out / tx
    except (OSError, ValueError, IndexError) as error:
        raise TrimError(f"{path}: {error}") from error
    if sorted(readings) != list(range(len(readings))) or not readings:
        raise TrimError(f"{path}: taps {sorted(readings)} are not 0 to N-1")
    return readings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("measured")
    parser.add_argument("--nominal", type=float, default=1.0)
    parser.add_argument("--law", default=str(LAW_FILE))
    args = parser.parse_args(argv)
    try:
        points = read_law(args.law)
        readings = read(args.measured)
        for tap, gain in readings.items():
            code, predicted = pick(gain, args.nominal, points)
            print(f"tap {tap} trim {code} gain_at_8 {gain:.5f} predicted {predicted:.5f}")
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
