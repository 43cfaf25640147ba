# ---------------------------------------------------------------------------
# flop_tcq.py    Phase generator clock-to-output bracket from Liberty
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

CELL = "sg13g2_dfrbp_1"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
FAST = "fast_1p32V_m40C"
SLOW = "slow_1p08V_125C"

# phase bit load: one NAND2 and one NAND3 input and about 5 fF of wire
LOAD_PF = (0.008, 0.020)
# CKL edge, from a 2/4 um inverter on 20 fF
SLEW_NS = (0.02, 0.10)


def tables(text, cell=CELL, pin="Q", related="CLK"):
    """cell_rise and cell_fall tables of pin from related, as (index_1, index_2, values)."""
    start = text.index(f"cell ({cell})")
    body = text[start:text.index("\n  cell (", start + 1)]
    body = body[body.index(f"pin ({pin})"):]
    found = {}
    for timing in re.split(r"\btiming \(\)", body)[1:]:
        if f'related_pin : "{related}"' not in timing:
            continue
        for kind in ("cell_rise", "cell_fall"):
            match = re.search(kind + r" \(\w+\) \{(.*?)\}", timing, re.S)
            if match and kind not in found:
                block = match[1]
                index_1 = [float(x) for x in re.search(r'index_1 \("([^"]+)"\)', block)[1].split(",")]
                index_2 = [float(x) for x in re.search(r'index_2 \("([^"]+)"\)', block)[1].split(",")]
                rows = re.findall(r'"([-\d.,\s]+)"', block[block.index("values"):])
                found[kind] = (index_1, index_2, np.array([[float(x) for x in row.split(",")] for row in rows]))
    if set(found) != {"cell_rise", "cell_fall"}:
        raise ValueError(f"{cell}: no rise and fall delay from {related} to {pin}")
    return found


def lookup(table, slew, load):
    """Bilinear interpolation inside the table's grid."""
    index_1, index_2, values = table
    if not (index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]):
        raise ValueError(f"slew {slew} ns or load {load} pF lies outside the table")
    by_load = [np.interp(load, index_2, row) for row in values]
    return float(np.interp(slew, index_1, by_load))


def bracket(root):
    """Shortest and longest clock-to-output over the fast and slow libraries."""
    delays = {}
    for name in (FAST, SLOW):
        text = (Path(root) / LIBERTY.format(name)).read_text()
        found = tables(text)
        delays[name] = [lookup(found[kind], slew, load) for kind in found for slew in SLEW_NS for load in LOAD_PF]
    return min(delays[FAST]), max(delays[SLOW])


def main():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shortest, longest = bracket(root)
    print(f"{CELL} clock-to-output, {LOAD_PF[0]*1e3:g} to {LOAD_PF[1]*1e3:g} fF, {SLEW_NS[0]} to {SLEW_NS[1]} ns clock slew")
    print(f"shortest {shortest:.3f} ns ({FAST})")
    print(f"longest  {longest:.3f} ns ({SLOW})")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"flop_tcq: {error}", file=sys.stderr)
        sys.exit(1)
