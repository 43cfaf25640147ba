# ---------------------------------------------------------------------------
# make_tables.py    gm/ID and inverter delay tables from ngspice
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT  = ROOT / "tables"

# ---------------------------------------------------------------------------
# Corners and sweeps
# ---------------------------------------------------------------------------

CORNERS = [
    # name      lib       temp   vdd
    ("tt",      "mos_tt",   27,  1.20),
    ("ss_cold", "mos_ss",  -20,  1.08),
    ("ff_hot",  "mos_ff",   85,  1.32),
]

LENGTHS_UM   = [0.13, 0.25, 0.5, 1.0, 2.0]
WIDTH_UM     = 10.0
FINGERS      = 4
VDS          = 0.4
VGS_STEP     = 0.01

INVERTER_NMOS_UM = [0.5, 1.0, 2.0, 4.0, 8.0]
PMOS_RATIO       = 2.0
LOADS_FF         = [5, 20, 50, 100, 200, 500]
INPUT_EDGE_PS    = 50

NMOS_COLUMNS = ["ids", "gm", "gds", "vth", "vdss", "cgg", "cgsol", "cgdol"]

# ---------------------------------------------------------------------------
# Kit paths
# ---------------------------------------------------------------------------


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if (root / "ihp-sg13g2" / "libs.tech").is_dir():
        return root / "ihp-sg13g2"
    if (root / "libs.tech").is_dir():
        return root
    raise SystemExit(f"no IHP SG13G2 kit under PDK_ROOT={root}")


def osdi_lines(kit):
    init = kit / "libs.tech" / "ngspice" / ".spiceinit"
    lines = []
    for line in init.read_text().splitlines():
        line = line.strip()
        if not line.startswith("osdi"):
            continue
        path = line.split(None, 1)[1].strip("'\"")
        path = path.replace("$PDK_ROOT/$PDK", str(kit))
        lines.append(f"pre_osdi {path}")
    if not lines:
        raise SystemExit(f"no osdi lines in {init}")
    return lines


def corner_lib(kit, lib):
    return f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {lib}"


def run_ngspice(deck, workdir):
    path = Path(workdir) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error|fatal", log, re.M | re.I):
        sys.stderr.write(log)
        raise SystemExit(f"ngspice failed in {workdir}")
    return log


# ---------------------------------------------------------------------------
# gm/ID sweep
# ---------------------------------------------------------------------------


def gmid_deck(kit, corner):
    name, lib, temp, _ = corner
    lines = ["gm/ID sweep", corner_lib(kit, lib), f".temp {temp}", ""]

    # NMOS at Vds, PMOS mirrored below ground so one source sweeps both
    for i, length in enumerate(LENGTHS_UM):
        lines.append(f"XN{i} dn g 0 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u ng={FINGERS}")
        lines.append(f"XP{i} dp gp 0 0 sg13_lv_pmos w={WIDTH_UM}u l={length}u ng={FINGERS}")
    lines += [f"vdn dn 0 {VDS}", f"vdp dp 0 {-VDS}", "vg g 0 0", "egp gp 0 g 0 -1", ""]

    vectors = []
    for i in range(len(LENGTHS_UM)):
        for kind, inner in (("n", f"n.xn{i}.nsg13_lv_nmos"), ("p", f"n.xp{i}.nsg13_lv_pmos")):
            vectors += [f"@{inner}[{column}]" for column in NMOS_COLUMNS]

    lines += [".control", *osdi_lines(kit), "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors),
              f"dc vg 0 {max(c[3] for c in CORNERS)} {VGS_STEP}",
              "wrdata gmid.txt " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines), vectors


def gmid_rows(kit, corner):
    deck, vectors = gmid_deck(kit, corner)
    with tempfile.TemporaryDirectory() as workdir:
        run_ngspice(deck, workdir)
        data = np.loadtxt(Path(workdir) / "gmid.txt", skiprows=1)
    vgs = data[:, 0]
    columns = {name: data[:, k + 1] for k, name in enumerate(vectors)}

    rows = {"n": [], "p": []}
    for i, length in enumerate(LENGTHS_UM):
        for kind, inner in (("n", f"n.xn{i}.nsg13_lv_nmos"), ("p", f"n.xp{i}.nsg13_lv_pmos")):
            get = lambda column: columns[f"@{inner}[{column}]"]
            ids  = np.abs(get("ids"))
            gm   = np.abs(get("gm"))
            gds  = np.abs(get("gds"))
            cgg  = np.abs(get("cgg")) + np.abs(get("cgsol")) + np.abs(get("cgdol"))
            keep = ids > 1e-12
            for k in np.nonzero(keep)[0]:
                rows[kind].append((
                    corner[0], length, vgs[k],
                    ids[k] / WIDTH_UM * 1e6,
                    gm[k] / ids[k],
                    gds[k] / ids[k],
                    gm[k] / gds[k],
                    abs(get("vth")[k]),
                    get("vdss")[k],
                    cgg[k] / WIDTH_UM * 1e15,
                    gm[k] / (2 * np.pi * cgg[k]),
                ))
    return rows


GMID_HEADER = "corner,L_um,vgs_v,id_per_w_ua_um,gm_id,gds_id,gm_gds,vth_v,vdsat_v,cgg_per_w_ff_um,ft_hz"


def write_gmid(kit):
    tables = {"n": [], "p": []}
    for corner in CORNERS:
        rows = gmid_rows(kit, corner)
        for kind in tables:
            tables[kind] += rows[kind]

    for kind, device in (("n", "nmos"), ("p", "pmos")):
        path = OUT / f"gmid_{device}.csv"
        with path.open("w") as handle:
            handle.write(f"# generated by tables/make_tables.py from ngspice DC sweeps of "
                         f"sg13_lv_{device}, cornerMOSlv.lib mos_tt/mos_ss/mos_ff, "
                         f"W {WIDTH_UM:g} um ng {FINGERS}, |Vds| {VDS} V, vgs is |Vgs|\n")
            handle.write(GMID_HEADER + "\n")
            for row in tables[kind]:
                handle.write(f"{row[0]},{row[1]:g}," + ",".join(f"{v:.5g}" for v in row[2:]) + "\n")
        print(f"wrote {path} ({len(tables[kind])} rows)")


# ---------------------------------------------------------------------------
# Inverter delay
# ---------------------------------------------------------------------------


def delay_deck(kit, corner):
    name, lib, temp, vdd = corner
    period = 20e-9
    lines = ["inverter delay", corner_lib(kit, lib), f".temp {temp}", "",
             f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 0.2n {INPUT_EDGE_PS}p {INPUT_EDGE_PS}p "
             f"{period / 2 - INPUT_EDGE_PS * 1e-12} {period})", ""]

    measures = []
    for i, wn in enumerate(INVERTER_NMOS_UM):
        wp = wn * PMOS_RATIO
        for j, load in enumerate(LOADS_FF):
            out = f"o{i}_{j}"
            lines.append(f"XN{i}_{j} {out} in 0 0 sg13_lv_nmos w={wn}u l=0.13u")
            lines.append(f"XP{i}_{j} {out} in vdd vdd sg13_lv_pmos w={wp}u l=0.13u")
            lines.append(f"C{i}_{j} {out} 0 {load}f")
            half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
            measures += [
                f"meas tran tphl_{i}_{j} trig v(in) val={half} rise=1 targ v({out}) val={half} fall=1",
                f"meas tran tplh_{i}_{j} trig v(in) val={half} fall=1 targ v({out}) val={half} rise=1",
                f"meas tran fall_{i}_{j} trig v({out}) val={high} fall=1 targ v({out}) val={low} fall=1",
                f"meas tran rise_{i}_{j} trig v({out}) val={low} rise=1 targ v({out}) val={high} rise=1",
            ]
    lines += [".control", *osdi_lines(kit), "set num_threads=1",
              f"tran 2p {period + 0.2e-9}", *measures, ".endc", ".end", ""]
    return "\n".join(lines)


def write_delay(kit):
    path = OUT / "delay_inv.csv"
    rows = []
    for corner in CORNERS:
        with tempfile.TemporaryDirectory() as workdir:
            log = run_ngspice(delay_deck(kit, corner), workdir)
        values = {m.group(1): float(m.group(2))
                  for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
        for i, wn in enumerate(INVERTER_NMOS_UM):
            for j, load in enumerate(LOADS_FF):
                key = f"{i}_{j}"
                try:
                    figures = [values[f"{m}_{key}"] for m in ("tplh", "tphl", "rise", "fall")]
                except KeyError as missing:
                    raise SystemExit(f"{corner[0]}: measure {missing} failed")
                rows.append((corner[0], wn, wn * PMOS_RATIO, load, *[f * 1e12 for f in figures]))

    with path.open("w") as handle:
        handle.write("# generated by tables/make_tables.py from ngspice transients of an "
                     "sg13_lv inverter (L 0.13 um), cornerMOSlv.lib mos_tt/mos_ss/mos_ff, "
                     f"input edges {INPUT_EDGE_PS} ps, slew 20-80 %\n")
        handle.write("corner,wn_um,wp_um,cload_ff,tplh_ps,tphl_ps,rise_ps,fall_ps\n")
        for row in rows:
            handle.write(f"{row[0]},{row[1]:g},{row[2]:g},{row[3]:g},"
                         + ",".join(f"{v:.4g}" for v in row[4:]) + "\n")
    print(f"wrote {path} ({len(rows)} rows)")


def main():
    kit = kit_root()
    write_gmid(kit)
    write_delay(kit)


if __name__ == "__main__":
    main()
