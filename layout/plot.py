# ===========================================================================
# plot.py    Picture of a drawn cell for the documents
# ===========================================================================
"""Runs under KLayout's Python ($PYTHON_EXE).

    $PYTHON_EXE layout/plot.py build/gds/fultap_delay.gds doc/fultap_delay_layout.png
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LAYER_PROPERTIES = KIT / "libs.tech/klayout/tech/sg13g2.lyp"

# Fill and implant layers hide the wiring at this scale.
HIDDEN = {(7, 0), (14, 0), (40, 0), (51, 0), (63, 0), (129, 0)}


def plot(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and ((info.layer, info.datatype) in HIDDEN or info.datatype != 0):
            node.visible = False
    box = view.cellview(0).cell.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot.py CELL.gds OUT.png")
    plot(argv[1], argv[2])


if __name__ == "__main__":
    main(sys.argv)
