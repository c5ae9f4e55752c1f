#!/usr/bin/env python3
"""Picture of a GDS cell with the kit's layer colours.

usage: plot.py LAYOUT.gds CELL OUT.png [WIDTH]
"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                                "tech", "sky130A.lyp")


def main(gds, cell, out, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if not os.path.isfile(LAYER_PROPERTIES):
        raise OSError(f"no layer properties at {LAYER_PROPERTIES}")
    view.load_layer_props(LAYER_PROPERTIES)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        raise ValueError(f"{gds} has no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(out, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__.strip())
    main(*sys.argv[1:4], *(int(value) for value in sys.argv[4:]))
