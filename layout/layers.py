import os
import sys

import klayout.db as db

# GDS layer and datatype of each drawing layer (libs.tech/klayout/tech/sky130A.lyp)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "poly_res": (66, 13),
    "lvtn": (125, 44),
}

# label and pin purposes of the routing layers
LABEL_PURPOSE = {"poly": 5, "li1": 5, "met1": 5, "met2": 5, "met3": 5, "met4": 5, "met5": 5}
PIN_PURPOSE = {"poly": 16, "li1": 16, "met1": 16, "met2": 16, "met3": 16, "met4": 16, "met5": 16}


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def label(layout, cell, name, box, net):
    """Pin shape and text of net on a routing layer. box is a db.DBox in um."""
    number = LAYERS[name][0]
    cell.shapes(layout.layer(number, PIN_PURPOSE[name])).insert(box)
    text = db.DText(net, box.center().x, box.center().y)
    cell.shapes(layout.layer(number, LABEL_PURPOSE[name])).insert(text)


def write_block(draw, path):
    """Draw a block alone into path (its folder made if need be), print its size and list its pins
    where draw returns them beside the cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    drawn = draw(layout)
    cell, pins = drawn if isinstance(drawn, tuple) else (drawn, {})
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = cell.dbbox()
    print(f"{cell.name} {box.width():.2f} x {box.height():.2f} um")
    for net, shapes in sorted(pins.items()):
        print(net, " ".join(f"{name}@({shape.center().x:.2f},{shape.center().y:.2f})" for name, shape in shapes))


def script(draw, usage):
    """Command line of a block's script: the one argument is the GDS to write."""
    if len(sys.argv) != 2:
        sys.exit(usage.strip())
    write_block(draw, sys.argv[1])
