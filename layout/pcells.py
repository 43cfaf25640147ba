# ===========================================================================
# pcells.py    Kit device cells from the IHP SG13G2 PCells
# ===========================================================================
"""Runs under KLayout's Python ($PYTHON_EXE), which holds the kit's PCells.

    $PYTHON_EXE layout/pcells.py DEVICES.json OUT.gds

DEVICES.json maps a cell name to {"pcell": "nmos", "params": {"w": "1u", ...}}.
Each device is written flat under its own name, one PCell at a time.
"""

import atexit
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PYCELLS = KIT / "libs.tech/klayout/python"
LIBRARY = "SG13_dev"


def load_library():
    """The kit's PCell library, registered once."""
    for path in (PYCELLS, PYCELLS / "pycell4klayout-api/source/python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import pya
    if pya.Library.library_by_name(LIBRARY) is None:
        # The kit writes each preprocessed PCell module to <temp>/<name>_pre.py
        # and deletes it after loading, so two drawings at once (the layout
        # faults build both cells side by side) delete each other's modules.
        # Each run gets a temp folder of its own.
        private = tempfile.mkdtemp(prefix="fultap-pcells-")
        atexit.register(shutil.rmtree, private, True)
        tempfile.tempdir = private
        import sg13g2_pycell_lib  # noqa: F401  registers the library
    return pya


def place(layout, pcell, params, name):
    """Draw one kit PCell with the given parameters as a flat cell called name."""
    load_library()
    variant = layout.create_cell(pcell, LIBRARY, params)
    if variant is None:
        raise ValueError(f"no PCell {pcell} in {LIBRARY}")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    cell.flatten(True)
    if cell.bbox().empty():
        raise ValueError(f"PCell {pcell} drew nothing for {params}")
    layout.delete_cell(variant.cell_index())
    return cell


def write_devices(devices, out):
    """Write every device of {name: {"pcell", "params"}} to the GDS file out."""
    pya = load_library()
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, device in devices.items():
        place(layout, device["pcell"], device["params"], name)
    for index in list(layout.each_top_cell()):
        if layout.cell(index).name not in devices:
            layout.delete_cell(index)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: pcells.py DEVICES.json OUT.gds")
    write_devices(json.loads(Path(argv[1]).read_text()), argv[2])


if __name__ == "__main__":
    main(sys.argv)
