# ===========================================================================
# trim.py    Production trim of each tap's full-scale gain
# ===========================================================================
"""Reads one tone per tap at trim code 8 and picks the code nearest nominal.

    python3 -m fultap.trim MEASURED.csv [--nominal 1.0]

MEASURED.csv holds one line per tap: tap, tx_amplitude_v, out_amplitude_v.
"""

import argparse
import csv
import math
import sys

# ---------------------------------------------------------------------------
# Trim law
# ---------------------------------------------------------------------------
# Cs(t) = Cs0 + t Cu against K = Cs0 + 15 Cu, Cu = Cs0/45, so the gain is
# proportional to 45 + t and code 8 is the reference.

CODES = range(16)
REFERENCE_CODE = 8
LAW_OFFSET = 45.0


def law(code):
    return (LAW_OFFSET + code) / (LAW_OFFSET + REFERENCE_CODE)


class TrimError(ValueError):
    """A reading the procedure cannot use."""


def pick(gain_at_reference, nominal=1.0):
    """Trim code whose predicted gain is nearest nominal, and that prediction."""
    if not (math.isfinite(gain_at_reference) and gain_at_reference > 0):
        raise TrimError(f"gain {gain_at_reference!r} is no positive number")
    code = min(CODES, key=lambda candidate: abs(gain_at_reference * law(candidate) - nominal))
    return code, gain_at_reference * law(code)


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
    args = parser.parse_args(argv)
    try:
        readings = read(args.measured)
        for tap, gain in readings.items():
            code, predicted = pick(gain, args.nominal)
            print(f"tap {tap} trim {code} gain_at_8 {gain:.5f} predicted {predicted:.5f}")
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
