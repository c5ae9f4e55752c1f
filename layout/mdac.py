#!/usr/bin/env python3
"""Draw the MDAC stage of cells/mdac.spice.

usage: mdac.py OUT.gds
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import capacitors  # noqa: E402
import devices  # noqa: E402
import ota  # noqa: E402
import switches  # noqa: E402
from layers import LABEL_PURPOSE, LAYERS, label, layer, script  # noqa: E402

# FLOORPLAN
# From the bottom: the OTA with its CMFB switches, channel 1, the switch row, channel 2, the array.
# The switch row and the array share their left edge and sit centred on the OTA's axis.
CHANNEL_1 = 9.0        # above the port band
CHANNEL_2 = 7.5
SUPPLY_STRAP = 1.2      # met3, outside the blocks: vss on the left, vdd on the right
STRAP_GAP = 1.0

# PORT BAND
# Every port runs out on a met4 row to the left edge, in a band at the bottom of channel 1, so that
# the core reaches the stage from outside. The analog rows lie next to the OTA and the control rows
# above them. vss rows part the outputs, the inputs from the other stage, the rest and the controls.
BAND_ROWS = ["outp", "outn", "vss", "inp", "inn", "vss", "auxp", "auxn", "vrefp", "vrefn", "vcm", "vtop",
             "ibias", "vss", "ps", "psd", "selin", "selaux", "zero", "dacp", "dacn", "vss"]
BAND_PITCH = 0.8
BAND_ROW = 0.4
BAND_START = 0.8        # first row over the OTA's top edge
BAND = BAND_START + len(BAND_ROWS) * BAND_PITCH
OTA_SIDE = ["outp", "outn", "vcm", "ps", "ibias"]    # reached on their risers from the OTA

# sp and sn leave channel 2 on met4 rows, as offsets from the switch row's top edge
SENSE_ROWS = {"sp": 3.55, "sn": 5.25}

# CHANNEL 1
# met3 tracks from the OTA's pins to the switch row's, as offsets from the OTA's top edge
TRACKS_1 = {"vcm": BAND + 1.0, "ps": BAND + 2.0, "outp": BAND + 3.0}
INPUT_JOG = BAND + 4.8  # met4 from the top-plate columns to the OTA's inputs
CMFB_JOG = BAND + 7.0   # met4 from the cmfb column to the OTA's cmfb pin

# CHANNEL 2
# offsets from the switch row's top edge
TOPN_JOG = 1.2          # met4 from the topn column to the top-plate switch
TOPP_JOG = 2.7
OUTPUT_TRACK = 4.5      # met3 from the sense units to the feedback gates
VSS_TRACK = 6.0         # met3 from the dummies' vss to the vss strap
DIRECT = ["sp", "sn", "fp", "fn"]

# top plates and cmfb come down on met5 columns; the OTA's inputs are topn (inp) and topp (inn)
COLUMN_X = {"topn": -10.72, "topp": 10.72}
OTA_INPUT = {"topn": "inp", "topp": "inn"}

TRACK = 0.4
JOG = 0.8
COLUMN = 1.6
SHIELD = 3.6            # met4 under each top-plate column over the switch row

PORTS = ["vdd", "vss", "inp", "inn", "auxp", "auxn", "outp", "outn", "sp", "sn", "vrefp", "vrefn", "vcm",
         "vtop", "ibias", "ps", "psd", "selin", "selaux", "zero", "dacp", "dacn"]
PROBED_INSIDE_OTA = ["gcasp", "gcasn", "grep", "vcasp", "vfref", "foldp", "foldn", "tail"]


class Stage:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("mdac")
        self.labels = {}

    def box(self, name, left, bottom, right, top):
        box = db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(layer(self.layout, name)).insert(box)
        return box

    def stack(self, x, y, bottom, top, size):
        return devices.via_stack(self.layout, self.cell, db.DBox(x - size / 2, y - size / 2, x + size / 2,
                                                                  y + size / 2), bottom, top)

    def mark(self, net, name, box):
        """Port or probed net: one label in the top cell."""
        if net not in self.labels:
            label(self.layout, self.cell, name, box, net)
            self.labels[net] = (name, box)

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    @staticmethod
    def moved(pins, dx, dy):
        return {net: [(name, box.moved(db.DVector(dx, dy))) for name, box in shapes] for net, shapes in pins.items()}

    @staticmethod
    def pick(pins, net, name="met2", near=None, edge=None):
        """The pin of net on layer name nearest x = near, on the bottom or top edge if asked."""
        shapes = [box for layer_name, box in pins[net] if layer_name == name]
        if edge is not None:
            extreme = min if edge == "bottom" else max
            level = extreme(box.center().y for box in shapes)
            shapes = [box for box in shapes if abs(box.center().y - level) < 0.01]
        if not shapes:
            raise ValueError(f"no {name} pin of {net} on the {edge} edge")
        return min(shapes, key=lambda box: abs(box.center().x - (near or 0.0)))

    def riser(self, pin, y):
        """met2 from a pin stub to height y."""
        return self.box("met2", pin.left, min(pin.bottom, y - TRACK / 2), pin.right, max(pin.top, y + TRACK / 2))

    def track(self, name, xs, y):
        return self.box(name, min(xs) - 0.4, y - TRACK / 2, max(xs) + 0.4, y + TRACK / 2)

    def draw(self):
        layout = self.layout

        # BLOCKS
        amp, amp_pins = ota.draw(layout)
        row, row_pins = switches.draw(layout)
        caps, cap_pins = capacitors.draw(layout)
        amp_box, row_box, cap_box = amp.dbbox(), row.dbbox(), caps.dbbox()
        row_x = -row_box.width() / 2
        row_y = amp_box.top + BAND + CHANNEL_1
        cap_y = row_y + row_box.height() + CHANNEL_2
        self.place(amp, 0, 0)
        self.place(row, row_x, row_y)
        self.place(caps, row_x, cap_y)
        amp_pins = self.moved(amp_pins, 0, 0)
        row_pins = self.moved(row_pins, row_x, row_y)
        cap_pins = self.moved(cap_pins, row_x, cap_y)
        amp_top, row_bottom, row_top, cap_bottom = amp_box.top, row_y, row_y + row_box.height(), cap_y

        # PORT BAND
        # The vss strap's outer edge is the stage's left edge.
        edge = min(amp_box.left, row_x) - STRAP_GAP - SUPPLY_STRAP
        for index, net in enumerate(BAND_ROWS):
            y = amp_top + BAND_START + index * BAND_PITCH
            if net == "vss":
                self.box("met4", edge, y - BAND_ROW / 2, amp_box.right - 1.0, y + BAND_ROW / 2)
                self.stack(edge + SUPPLY_STRAP / 2, y, "met3", "met4", BAND_ROW)
                continue
            pins = amp_pins if net in OTA_SIDE else row_pins
            pin = self.pick(pins, net, edge="top" if net in OTA_SIDE else "bottom")
            x = pin.center().x
            self.riser(pin, y)
            self.stack(x, y, "met2", "met4", BAND_ROW)
            self.box("met4", edge, y - BAND_ROW / 2, x + BAND_ROW / 2, y + BAND_ROW / 2)
            self.mark(net, "met4", db.DBox(edge, y - BAND_ROW / 2, edge + 2 * BAND_ROW, y + BAND_ROW / 2))

        # CHANNEL 1
        for net, offset in TRACKS_1.items():
            y = amp_top + offset
            low = self.pick(amp_pins, net, edge="top")
            high = self.pick(row_pins, net, edge="bottom")
            self.riser(low, y)
            self.riser(high, y)
            for pin in (low, high):
                self.stack(pin.center().x, y, "met2", "met3", TRACK)
            self.mark(net, "met3", self.track("met3", [low.center().x, high.center().x], y))
        low = self.pick(amp_pins, "outn", edge="top")
        high = self.pick(row_pins, "outn", edge="bottom")
        self.mark("outn", "met2", self.box("met2", min(low.left, high.left), low.bottom, max(low.right, high.right),
                                           high.top))

        for net in ("topn", "topp"):
            pin = self.pick(amp_pins, OTA_INPUT[net], edge="top")
            y = amp_top + INPUT_JOG
            self.riser(pin, y)
            self.stack(pin.center().x, y, "met2", "met4", JOG)
            self.stack(COLUMN_X[net], y, "met4", "met5", COLUMN)
            self.box("met4", pin.center().x, y - JOG / 2, COLUMN_X[net], y + JOG / 2)

        cmfb_x = self.pick(cap_pins, "cmfb", "met5").center().x
        pin = self.pick(amp_pins, "cmfb", edge="top")
        y = amp_top + CMFB_JOG
        self.riser(pin, y)
        self.stack(pin.center().x, y, "met2", "met4", JOG)
        self.stack(cmfb_x, y, "met4", "met5", COLUMN)
        self.box("met4", pin.center().x, y - JOG / 2, cmfb_x, y + JOG / 2)
        self.mark("cmfb", "met5", self.box("met5", cmfb_x - COLUMN / 2, y - COLUMN / 2, cmfb_x + COLUMN / 2,
                                           cap_bottom + 1.0))

        # TOP-PLATE COLUMNS
        for net in ("topn", "topp"):
            x = self.pick(cap_pins, net, "met5", near=COLUMN_X[net]).center().x
            if abs(x - COLUMN_X[net]) > 0.01:
                raise ValueError(f"the array has no {net} strap at x = {COLUMN_X[net]}")
            self.mark(net, "met5", self.box("met5", x - COLUMN / 2, amp_top + INPUT_JOG - COLUMN / 2,
                                            x + COLUMN / 2, cap_bottom + 1.0))

        # CHANNEL 2
        wires = {}
        for net in DIRECT:
            high = self.pick(row_pins, net, edge="top")
            low = self.pick(cap_pins, net, near=high.center().x)
            wires[net] = self.box("met2", min(low.left, high.left), high.bottom, max(low.right, high.right), low.top)
            if net not in SENSE_ROWS:
                self.mark(net, "met2", wires[net])

        for net, offset in SENSE_ROWS.items():
            x, y = wires[net].center().x, row_top + offset
            self.stack(x, y, "met2", "met4", BAND_ROW)
            self.box("met4", edge, y - BAND_ROW / 2, x + BAND_ROW / 2, y + BAND_ROW / 2)
            self.mark(net, "met4", db.DBox(edge, y - BAND_ROW / 2, edge + 2 * BAND_ROW, y + BAND_ROW / 2))

        for net, offset in (("topn", TOPN_JOG), ("topp", TOPP_JOG)):
            pin = self.pick(row_pins, net, edge="top")
            y = row_top + offset
            self.riser(pin, y)
            self.stack(pin.center().x, y, "met2", "met4", JOG)
            self.stack(COLUMN_X[net], y, "met4", "met5", COLUMN)
            self.box("met4", pin.center().x, y - JOG / 2, COLUMN_X[net], y + JOG / 2)

        for net in ("outp", "outn"):
            y = row_top + OUTPUT_TRACK
            low = self.pick(row_pins, net, edge="top")
            high = self.pick(cap_pins, net)
            for pin in (low, high):
                self.riser(pin, y)
                self.stack(pin.center().x, y, "met2", "met3", TRACK)
            self.track("met3", [low.center().x, high.center().x], y)

        # SUPPLIES
        # Each block's rails run out on met1 to a met3 strap beside the blocks.
        left = min(amp_box.left, row_x) - STRAP_GAP - SUPPLY_STRAP
        right = max(amp_box.right, -row_x) + STRAP_GAP + SUPPLY_STRAP
        top = cap_bottom + VSS_TRACK - CHANNEL_2 + TRACK
        straps = {"vss": (left, left + SUPPLY_STRAP), "vdd": (right - SUPPLY_STRAP, right)}
        for net, (low_x, high_x) in straps.items():
            self.mark(net, "met3", self.box("met3", low_x, 0, high_x, top + 0.5 * TRACK))
        for net, pins in (("vss", amp_pins), ("vdd", amp_pins), ("vss", row_pins), ("vdd", row_pins)):
            low_x, high_x = straps[net]
            for name, rail in pins[net]:
                if name != "met1":
                    continue
                reach = (low_x, rail.left) if net == "vss" else (rail.right, high_x)
                self.box("met1", reach[0], rail.bottom, reach[1], rail.top)
                height = min(rail.height(), SUPPLY_STRAP)
                self.stack((low_x + high_x) / 2, rail.center().y, "met1", "met3", height)

        # SHIELDS
        # The top-plate columns cross every track of the switch row, the aux inputs among them, and
        # the input moves while the stage amplifies. A met4 sheet on vss under each column stops it.
        low, high = row_bottom + 0.6, row_top - 0.6
        for net in ("topn", "topp"):
            x = COLUMN_X[net]
            self.box("met4", x - SHIELD / 2, low, x + SHIELD / 2, high)
        self.box("met4", straps["vss"][0], low, COLUMN_X["topp"] + SHIELD / 2, low + SUPPLY_STRAP)
        self.stack(sum(straps["vss"]) / 2, low + SUPPLY_STRAP / 2, "met3", "met4", SUPPLY_STRAP)

        pin = self.pick(cap_pins, "vss")
        y = cap_bottom - CHANNEL_2 + VSS_TRACK
        self.riser(pin, y)
        self.stack(pin.center().x, y, "met2", "met3", TRACK)
        self.box("met3", straps["vss"][0], y - TRACK / 2, pin.center().x + 0.4, y + TRACK / 2)

        # LABELS
        for net in ("ibias", "vbias"):
            self.mark(net, "met2", self.pick(amp_pins, net, edge="top"))
        for net in PORTS:
            if net not in self.labels and net in row_pins:
                self.mark(net, "met2", self.pick(row_pins, net, edge="bottom"))
        for net in ("fp", "fn"):
            if net not in self.labels:
                raise ValueError(f"{net} has no label")
        self.copy_labels(layout.cell("ota"), PROBED_INSIDE_OTA)
        missing = [net for net in PORTS if net not in self.labels]
        if missing:
            raise ValueError(f"ports without a label: {', '.join(missing)}")
        return self.cell

    def copy_labels(self, cell, nets):
        """Labels of inner nets of a block placed at the origin, again in the top cell."""
        for name, purpose in LABEL_PURPOSE.items():
            texts = cell.begin_shapes_rec(self.layout.layer(LAYERS[name][0], purpose))
            while not texts.at_end():
                shape = texts.shape()
                if shape.is_text() and shape.text_string in nets:
                    point = shape.dtext.trans.disp
                    point = texts.dtrans() * db.DPoint(point.x, point.y)
                    self.mark(shape.text_string, name, db.DBox(point.x - 0.05, point.y - 0.05, point.x + 0.05,
                                                               point.y + 0.05))
                texts.next()


def draw(layout):
    return Stage(layout).draw()


if __name__ == "__main__":
    script(draw, __doc__)
