# ---------------------------------------------------------------------------
# tables.py    gm/ID and inverter delay table lookups
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "tables"

GMID_COLUMNS  = ["corner", "L_um", "vgs_v", "id_per_w_ua_um", "gm_id", "gds_id", "gm_gds",
                 "vth_v", "vdsat_v", "cgg_per_w_ff_um", "ft_hz"]
DELAY_COLUMNS = ["corner", "wn_um", "wp_um", "cload_ff", "tplh_ps", "tphl_ps", "rise_ps", "fall_ps"]


def read_csv(path, required):
    """Columns of a generated table as arrays; corner stays text."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no table {path}")

    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows")
    header = lines[0].split(",")
    missing = [name for name in required if name not in header]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")

    cells = [line.split(",") for line in lines[1:]]
    if any(len(row) != len(header) for row in cells):
        raise ValueError(f"{path}: ragged row")
    columns = {}
    for k, name in enumerate(header):
        values = [row[k] for row in cells]
        columns[name] = np.array(values) if name == "corner" else np.array(values, dtype=float)
    return columns


# ---------------------------------------------------------------------------
# gm/ID
# ---------------------------------------------------------------------------


class GmIdTable:
    def __init__(self, path):
        self.columns = read_csv(path, GMID_COLUMNS)

    @classmethod
    def nmos(cls):
        return cls(TABLES / "gmid_nmos.csv")

    @classmethod
    def pmos(cls):
        return cls(TABLES / "gmid_pmos.csv")

    def curve(self, corner, length):
        """Rows of one corner and length from peak gm/ID upward in Vgs."""
        select = (self.columns["corner"] == corner) & np.isclose(self.columns["L_um"], length)
        if not select.any():
            raise KeyError(f"no rows for corner {corner} L {length} um")
        order = np.argsort(self.columns["vgs_v"][select])
        rows = {name: values[select][order] for name, values in self.columns.items()}
        start = int(np.argmax(rows["gm_id"]))
        return {name: values[start:] for name, values in rows.items()}

    def at_gm_id(self, corner, length, gm_id, column):
        rows = self.curve(corner, length)
        gm_ids = rows["gm_id"]
        if not gm_ids.min() <= gm_id <= gm_ids.max():
            raise ValueError(f"gm/ID {gm_id} outside {gm_ids.min():.3g} to {gm_ids.max():.3g}")
        # gm/ID falls with Vgs here: reverse for interpolation
        return float(np.interp(gm_id, gm_ids[::-1], rows[column][::-1]))

    def width_um(self, corner, length, gm_id, current):
        """Width carrying current (A) at the given gm/ID."""
        return current * 1e6 / self.at_gm_id(corner, length, gm_id, "id_per_w_ua_um")

    def vgs(self, corner, length, gm_id):
        return self.at_gm_id(corner, length, gm_id, "vgs_v")


# ---------------------------------------------------------------------------
# Inverter delay
# ---------------------------------------------------------------------------


class DelayTable:
    def __init__(self, path=TABLES / "delay_inv.csv"):
        self.columns = read_csv(path, DELAY_COLUMNS)

    def at_load(self, corner, wn, cload_ff, column):
        select = (self.columns["corner"] == corner) & np.isclose(self.columns["wn_um"], wn)
        if not select.any():
            raise KeyError(f"no rows for corner {corner} Wn {wn} um")
        loads = self.columns["cload_ff"][select]
        order = np.argsort(loads)
        if not loads.min() <= cload_ff <= loads.max():
            raise ValueError(f"load {cload_ff} fF outside {loads.min():g} to {loads.max():g}")
        return float(np.interp(cload_ff, loads[order], self.columns[column][select][order]))

    def worst_delay_ps(self, corner, wn, cload_ff):
        return max(self.at_load(corner, wn, cload_ff, "tplh_ps"),
                   self.at_load(corner, wn, cload_ff, "tphl_ps"))
