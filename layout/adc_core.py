#!/usr/bin/env python3
"""Draw the analog core of cells/adc_core.spice.

usage: adc_core.py OUT.gds
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bias  # noqa: E402
import comparator  # noqa: E402
import ctrl  # noqa: E402
import devices  # noqa: E402
import mdac  # noqa: E402
from layers import LAYERS, layer, script  # noqa: E402

# FLOORPLAN
# Stage A (mirrored) and stage B face each other across the gap with their port edges. The gap
# holds ctrl under the port bands, the bias over them and each comparator beside its stage's sense
# rows. The decoupling sits above, one block a net. The analog inputs enter on the left edge under
# stage A, the references on the top edge and the logic's pins on the bottom edge.
BOTTOM = 16.0           # channel under the stages
TOP_CHANNEL = 8.0       # between the stages and the decoupling
GAP_MARGIN = 17.0       # between a stage and a comparator

# PORT ROWS
# The stage's port rows continue into the gap on met4. Each net turns onto a met3 column there:
# stage A's columns count from its edge rightwards, stage B's leftwards.
COLUMN_START = 1.5
COLUMN_PITCH = 1.0
ROW = 0.4
COLUMNS = {"auxp": 0, "auxn": 1, "outp": 2, "outn": 3, "inp": 4, "inn": 5, "selaux": 6}
SENSE_COLUMN = 9.5      # sp, then sn, from the stage's edge
SHARED = ["vrefp", "vrefn", "vcm", "vtop"]      # one met4 line across the gap joins both stages

# The outputs cross to the other stage's inputs under the bands, one met4 track each (stage y).
CROSSINGS = [("outp", "a", 82.6), ("outp", "b", 81.6), ("outn", "a", 80.6), ("outn", "b", 79.6)]
OTHER_INPUT = {"outp": "inp", "outn": "inn"}

# CONTROLS
# ctrl's pins to the stages and comparators on its top edge, as stage port names
CONTROLS = {"ps": "ps", "psd": "psd", "selin": "selin", "selaux": "selaux", "zero": "zero_sw", "dacp": "dacp",
            "dacn": "dacn"}
CTRL_TOP = 77.0         # ctrl's top edge, stage y, under the crossing tracks
LOGIC_PINS = ["p1", "p2", "sel_in", "zero_a", "zero_b", "force_a", "force_b", "force_val", "dbq", "pd"]

# DECOUPLING
# 50 um MIM units, top plate on the net and bottom plate on vss, joined by a met5 sheet
DECAP = 50.0
DECAP_PITCH = 52.0
DECAPS = [("vrefp", 2, 2), ("vcm", 2, 2), ("vtop", 1, 2), ("vrefn", 2, 2)]   # net, columns, rows
DECAP_SPACE = 4.0
PLATE = 0.5             # bottom plate past capm (devices.mim)
VIA4 = 0.8
VIA4_PITCH = 4.0
FEED = 1.6              # met5 from a block down the gap

# SUPPLIES
BUS = 4.0               # met5 buses in the bottom channel and over the comparators
BUS_SPACE = 2.0
TRUNK = 2.0             # met3 from the bottom buses up the gap's sides
TRUNK_OFFSET = 13.0     # from the stage's edge, clear of the row and sense columns
INPUT_TRACKS = {"vinp": 12.6, "vinn": 14.0}     # met4 under stage A, core y


def on_grid(value):
    return round(value / 0.005) * 0.005


def decap_block(layout, net, columns, rows):
    """MIM units of DECAP um under one met5 sheet. Returns (cell, pins) with pins "top" (the met5
    sheet) and "vss" (met2 lines under the bottom plates), lower left corner of capm at the origin."""
    cell = layout.create_cell(f"decap_{net}")
    unit, _ = devices.mim(layout, DECAP)
    lines = []
    for column in range(columns):
        for row in range(rows):
            x, y = column * DECAP_PITCH, row * DECAP_PITCH
            cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))
            # Each via4 is centred on a via3 of the unit (1 um pitch from 0.4 um), as Magic splits a
            # via3 that a via4 covers only in part.
            for i in range(3, int(DECAP) - 3, int(VIA4_PITCH)):
                for j in range(3, int(DECAP) - 3, int(VIA4_PITCH)):
                    left, bottom = on_grid(x + i + 0.1), on_grid(y + j + 0.1)
                    cell.shapes(layer(layout, "via4")).insert(db.DBox(left, bottom, left + VIA4, bottom + VIA4))
    span = (columns - 1) * DECAP_PITCH + DECAP
    height = (rows - 1) * DECAP_PITCH + DECAP
    sheet = db.DBox(-PLATE, -PLATE, span + PLATE, height + PLATE)   # as far as the bottom plates
    cell.shapes(layer(layout, "met5")).insert(sheet)

    # bottom plates: via2 in each plate's margin under capm, on a met2 line a unit row
    for row in range(rows):
        y = row * DECAP_PITCH - 0.25
        line = db.DBox(-1.2, y - 0.2, span, y + 0.2)
        cell.shapes(layer(layout, "met2")).insert(line)
        lines.append(line)
        for column in range(columns):
            for i in range(int(DECAP / 2.0)):
                left = on_grid(column * DECAP_PITCH + 1.0 + i * 2.0)
                cell.shapes(layer(layout, "via2")).insert(db.DBox(left, y - 0.1, left + 0.2, y + 0.1))
    cell.shapes(layer(layout, "met2")).insert(db.DBox(-1.2, lines[0].bottom, -0.8, lines[-1].top))
    return cell, {"top": sheet, "vss": lines}


def stage_ports(layout):
    """Port name -> (layer, x, y) of the labels in the stage's top cell."""
    cell = layout.cell("mdac")
    ports = {}
    for name in ("met3", "met4"):
        number = LAYERS[name][0]
        for shape in cell.shapes(layout.layer(number, 5)).each():
            if shape.is_text():
                ports[shape.text_string] = (name, shape.dtext.x, shape.dtext.y)
    return ports


class Core(mdac.Stage):
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("adc_core")
        self.labels = {}
        self.columns_used = []                  # x of every met3 column, so the feeds keep clear

    def hline(self, name, y, x0, x1, width=ROW):
        y, x0, x1 = on_grid(y), on_grid(min(x0, x1)), on_grid(max(x0, x1))
        return self.box(name, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)

    def vline(self, name, x, y0, y1, width=ROW):
        x, y0, y1 = on_grid(x), on_grid(min(y0, y1)), on_grid(max(y0, y1))
        if name in ("met2", "met3"):
            self.columns_used.append(x)
        return self.box(name, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)

    def via(self, x, y, bottom="met3", top="met4", size=ROW):
        return self.stack(on_grid(x), on_grid(y), bottom, top, size)

    def stack_box(self, x, y, width, height, bottom, top):
        x, y = on_grid(x), on_grid(y)
        box = db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        return devices.via_stack(self.layout, self.cell, box, bottom, top)

    def place_cell(self, cell, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(on_grid(x), on_grid(y)))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    @staticmethod
    def placed(pins, trans):
        return {net: [(name, box.transformed(trans)) for name, box in shapes] for net, shapes in pins.items()}

    def draw(self):
        layout = self.layout

        # BLOCKS
        stage = mdac.draw(layout)
        amp_ports = stage_ports(layout)
        comp, comp_pins = comparator.draw(layout)
        core_bias, bias_pins = bias.draw(layout)
        control, control_pins = ctrl.draw(layout)
        stage_box, comp_box = stage.dbbox(), comp.dbbox()
        bias_box, control_box = core_bias.dbbox(), control.dbbox()

        gap = max(control_box.width(), bias_box.width() + 2 * comp_box.width() + 4 * FEED + 8.0,
                  sum(columns for _, columns, _ in DECAPS) * DECAP_PITCH + (len(DECAPS) - 1) * DECAP_SPACE
                  - 2 * stage_box.width()) + 2 * GAP_MARGIN
        gap = on_grid(gap)
        left_edge = stage_box.width()
        right_edge = left_edge + gap
        width = right_edge + stage_box.width()
        base = BOTTOM
        self.edges = {"a": left_edge, "b": right_edge}

        # STAGES
        # Stage A is mirrored, so its port edge (the stage's left edge) faces right.
        self.place_cell(stage, -stage_box.left, base, mirror=True)
        self.place_cell(stage, right_edge - stage_box.left, base)
        rows = {net: y for net, (name, _, y) in amp_ports.items() if name == "met4"}

        def column(side, net):
            offset = COLUMN_START + COLUMNS[net] * COLUMN_PITCH
            return left_edge + offset if side == "a" else right_edge - offset

        def row_to(side, net, x):
            self.hline("met4", base + rows[net], self.edges[side], x)

        def drop(x, y_from, y_to, via_from=True, via_to=True, width=ROW):
            self.vline("met3", x, y_from, y_to, width)
            if via_from:
                self.via(x, y_from)
            if via_to:
                self.via(x, y_to)

        # SHARED LINES
        for net in SHARED:
            self.hline("met4", base + rows[net], left_edge, right_edge)

        # CROSSINGS
        for net, side, track in CROSSINGS:
            other = "b" if side == "a" else "a"
            start, end = column(side, net), column(other, OTHER_INPUT[net])
            row_to(side, net, start)
            row_to(other, OTHER_INPUT[net], end)
            for x, y in ((start, rows[net]), (end, rows[OTHER_INPUT[net]])):
                drop(x, base + y, base + track)
            self.hline("met4", base + track, start, end)

        # STAGE B'S UNUSED INPUTS
        # Its aux inputs rest on vcm and its aux select on vss.
        for net in ("auxp", "auxn"):
            x = column("b", net)
            row_to("b", net, x)
            drop(x, base + rows[net], base + rows["vcm"])
        x = column("b", "selaux")
        row_to("b", "selaux", x)
        vss_row = rows["dacn"] + mdac.BAND_PITCH          # the stage's vss row over its controls
        self.hline("met4", base + vss_row, right_edge, x)
        drop(x, base + rows["selaux"], base + vss_row)

        # GAP BLOCKS
        middle = (left_edge + right_edge) / 2
        control_x = middle - control_box.width() / 2
        control_y = base + CTRL_TOP - control_box.height()
        trans = self.place_cell(control, control_x, control_y)
        control_pins = self.placed(control_pins, trans)

        # The comparators stand over the bands with their sense pins down; three tracks under each
        # bring sp, sn and vcm to them and three over each bring ps, d and ibias.
        band_top = base + rows["dacn"] + mdac.BAND_PITCH + ROW / 2
        under = {net: band_top + 0.9 + index * 0.8 for index, net in enumerate(("sp", "sn", "vcm"))}
        comp_y = band_top + 3.7
        comp_top = comp_y + comp_box.height()
        over = {net: comp_top + 1.0 + index * 0.8 for index, net in enumerate(("ps", "d", "ibias"))}
        comp_pins_of = {}
        comp_x = {"a": left_edge + GAP_MARGIN, "b": right_edge - GAP_MARGIN}
        for side, mirror in (("a", False), ("b", True)):
            trans = self.place_cell(comp, comp_x[side], comp_y, mirror)
            comp_pins_of[side] = self.placed(comp_pins, trans)
        comp_a_right = left_edge + GAP_MARGIN + comp_box.width()
        comp_b_left = right_edge - GAP_MARGIN - comp_box.width()
        inner = {"a": comp_a_right, "b": comp_b_left}

        bias_x = middle - bias_box.width() / 2
        bias_y = band_top + 6.0
        trans = self.place_cell(core_bias, bias_x, bias_y)
        bias_pins = self.placed(bias_pins, trans)
        bias_top = bias_y + bias_box.height()

        def pin(pins, net, name="met2"):
            return self.pick(pins, net, name)

        def to_stub(stub, y):
            """A met2 stub on a block's edge continued outside the block to height y, where it meets
            a met4 wire, so that its vias keep clear of the block's own."""
            x = stub.center().x
            self.vline("met2", x, stub.center().y, y, stub.width())
            self.via(x, y, "met2", "met4")

        def free_x(start, step):
            spot = start
            while any(abs(spot - other) < 1.0 for other in self.columns_used):
                spot += step * 0.5
            self.columns_used.append(spot)
            return on_grid(spot)

        # Every pin's vertical is known before the columns are chosen.
        for pins in (control_pins, bias_pins, comp_pins_of["a"], comp_pins_of["b"]):
            for shapes in pins.values():
                self.columns_used += [box.center().x for name, box in shapes if name == "met2"]
        for side, sign in (("a", 1), ("b", -1)):
            centre = self.edges[side] + sign * TRUNK_OFFSET
            self.columns_used += [centre - TRUNK / 2, centre, centre + TRUNK / 2]

        # CONTROLS
        for side, suffix in (("a", "_a"), ("b", "_b")):
            for port, net in CONTROLS.items():
                if side == "b" and port == "selaux":
                    continue
                stub = pin(control_pins, net + suffix)
                row_to(side, port, stub.center().x)
                to_stub(stub, base + rows[port])

        # COMPARATORS
        # Their sense rows leave the stage over the bands, drop beside it and run under the comparator.
        for side in ("a", "b"):
            pins = comp_pins_of[side]
            sign = 1 if side == "a" else -1
            for index, net in enumerate(("sp", "sn")):
                x = self.edges[side] + sign * (SENSE_COLUMN + index * COLUMN_PITCH)
                stub = pin(pins, net)
                row_to(side, net, x)
                drop(x, base + rows[net], under[net])
                self.hline("met4", under[net], x, stub.center().x)
                to_stub(stub, under[net])

        # ps climbs beside the comparator from the stage's ps row
        columns = {}
        for side in ("a", "b"):
            sign = 1 if side == "a" else -1
            columns[side] = {net: free_x(inner[side] + sign * 1.5, sign) for net in ("ps", "d")}
            x = columns[side]["ps"]
            stub = pin(comp_pins_of[side], "ps")
            self.hline("met4", base + rows["ps"], self.edges[side], x)
            drop(x, base + rows["ps"], over["ps"])
            self.hline("met4", over["ps"], x, stub.center().x)
            to_stub(stub, over["ps"])

        # DECISIONS
        # da and db leave the comparators' tops, come down beside them and reach ctrl's top edge
        # over a track each above it.
        decision_track = base + 78.0
        for side, net in (("a", "da"), ("b", "db")):
            source = pin(comp_pins_of[side], "d")
            target = pin(control_pins, net)
            x = columns[side]["d"]
            to_stub(source, over["d"])
            self.hline("met4", over["d"], source.center().x, x)
            drop(x, over["d"], decision_track)
            self.hline("met4", decision_track, x, target.center().x)
            to_stub(target, decision_track)

        # BIAS
        # iota runs round the bias to the stage's ibias row, icmp over the comparator to its top.
        above_bias = bias_top + 2.0
        for side in ("a", "b"):
            outer = free_x(bias_x - 2.5, -1) if side == "a" else free_x(bias_x + bias_box.width() + 2.5, 1)
            stub = pin(bias_pins, "iota_" + side)
            to_stub(stub, above_bias)
            self.hline("met4", above_bias, stub.center().x, outer)
            drop(outer, above_bias, base + rows["ibias"])
            row_to(side, "ibias", outer)

            stub = pin(bias_pins, "icmp_" + side)
            target = pin(comp_pins_of[side], "ibias")
            to_stub(stub, over["ibias"])
            self.hline("met4", over["ibias"], stub.center().x, target.center().x)
            to_stub(target, over["ibias"])

        stub = pin(bias_pins, "vtop")
        to_stub(stub, base + rows["vtop"])

        # POWER-DOWN
        # pd leaves the bias downwards, runs over ctrl on its own track and joins ctrl's pd pin
        # under ctrl, whose vertical is the core's pin.
        stub = pin(bias_pins, "pd")
        pd_track = base + 78.8
        beyond = free_x(control_x + control_box.width() + 3.0, 1)
        under_control = control_y - 3.0
        target = pin(control_pins, "pd")
        to_stub(stub, pd_track)
        self.hline("met4", pd_track, stub.center().x, beyond)
        drop(beyond, pd_track, under_control)
        self.hline("met4", under_control, beyond, target.center().x)
        self.via(target.center().x, under_control)

        # LOGIC PINS
        # Each of ctrl's bottom pins runs straight down to the bottom edge; da joins them from its track.
        for net in LOGIC_PINS:
            stub = pin(control_pins, net)
            x = stub.center().x
            self.vline("met3", x, ROW / 2, stub.center().y)
            self.via(x, stub.center().y, "met2", "met3")
            self.mark(net, "met3", db.DBox(on_grid(x) - ROW / 2, 0.0, on_grid(x) + ROW / 2, 2 * ROW))
        da_x = free_x(control_x - 3.0, -1)
        self.hline("met4", decision_track, columns["a"]["d"], da_x)
        drop(da_x, decision_track, ROW / 2, via_to=False)
        self.mark("da", "met3", db.DBox(on_grid(da_x) - ROW / 2, 0.0, on_grid(da_x) + ROW / 2, 2 * ROW))

        # ANALOG INPUTS
        for net, y in INPUT_TRACKS.items():
            x = column("a", "aux" + net[-1])
            self.hline("met4", y, ROW / 2, x)
            drop(x, y, base + rows["aux" + net[-1]])
            row_to("a", "aux" + net[-1], x)
            self.mark(net, "met4", db.DBox(0.0, y - ROW / 2, 2 * ROW, y + ROW / 2))

        # DECOUPLING
        # One block a net above the stages, spread over the width. Each feeds its line in the gap
        # with a met4 jog in the top channel and a met3 drop beside the comparators.
        decap_y = base + stage_box.height() + TOP_CHANNEL
        blocks = [decap_block(layout, net, columns, block_rows) for net, columns, block_rows in DECAPS]
        spare = width - sum(cell.dbbox().width() for cell, _ in blocks)
        space = spare / (len(blocks) - 1)
        x = 0.0
        taken = [x for x in self.columns_used]
        feeds = {}
        for net, start, step in (("vrefp", comp_a_right + 3.0, 1), ("vcm", comp_a_right + 3.0, 1),
                                 ("vrefn", comp_b_left - 3.0, -1), ("vtop", comp_b_left - 3.0, -1)):
            spot = start
            while any(abs(spot - other) < 1.6 for other in taken):
                spot += step * 0.5
            feeds[net] = on_grid(spot)
            taken.append(spot)
        bottom_plates = []
        for index, ((net, _, _), (cell, block_pins)) in enumerate(zip(DECAPS, blocks)):
            trans = self.place_cell(cell, x - cell.dbbox().left, decap_y)
            sheet = block_pins["top"].transformed(trans)
            bottom_plates += [box.transformed(trans) for box in block_pins["vss"]]
            jog_y = base + stage_box.height() + 1.0 + index * 1.2
            tab_x = on_grid(min(max(feeds[net], sheet.left + 2.0), sheet.right - 2.0))
            self.box("met5", tab_x - FEED / 2, jog_y - FEED / 2, tab_x + FEED / 2, sheet.bottom + FEED)
            self.stack_box(tab_x, jog_y, FEED, 2 * FEED, "met4", "met5")
            self.hline("met4", jog_y, tab_x, feeds[net], 0.8)
            self.via(feeds[net], jog_y, "met3", "met4", 0.8)
            self.vline("met3", feeds[net], jog_y, base + rows[net], 0.8)
            self.via(feeds[net], base + rows[net])
            if net != "vtop":
                self.mark(net, "met5", db.DBox(sheet.left, sheet.top - FEED, sheet.left + 2 * FEED, sheet.top))
            x += cell.dbbox().width() + space

        # vcm of the comparators, from its drop under them
        stubs = [pin(comp_pins_of[side], "vcm") for side in ("a", "b")]
        self.hline("met4", under["vcm"], stubs[0].center().x, stubs[1].center().x)
        self.via(feeds["vcm"], under["vcm"])
        for stub in stubs:
            to_stub(stub, under["vcm"])

        # SUPPLIES
        # met5 buses in the bottom channel and over the comparators, met3 trunks at the gap's sides
        buses = {"vss": (1.0, 1.0 + BUS), "vdd": (1.0 + BUS + BUS_SPACE, 1.0 + 2 * BUS + BUS_SPACE)}
        for net, (low, high) in buses.items():
            self.box("met5", 0.0, low, width, high)
            self.mark(net, "met5", db.DBox(0.0, low, 2 * FEED, high))
        gap_low = over["ibias"] + 3.0
        gap_buses = {"vss": (gap_low, gap_low + BUS), "vdd": (gap_low + BUS + BUS_SPACE, gap_low + 2 * BUS + BUS_SPACE)}
        for net, (low, high) in gap_buses.items():
            self.box("met5", left_edge, low, right_edge, high)
        trunks = {"vss": left_edge + TRUNK_OFFSET, "vdd": right_edge - TRUNK_OFFSET}
        top_of = {"vss": decap_y - 3.0, "vdd": gap_buses["vdd"][1]}
        for net, x in trunks.items():
            self.vline("met3", x, sum(buses[net]) / 2, top_of[net], TRUNK)
            for low, high in (buses[net], gap_buses[net]):
                self.via(x, (low + high) / 2, "met3", "met5", TRUNK)

        # every block's straps to the buses: ctrl down, the others up
        def straps(pins, reach):
            for net in ("vss", "vdd"):
                for name, strap in pins[net]:
                    if name != "met3":
                        continue
                    x = strap.center().x
                    low, high = (buses if reach == "down" else gap_buses)[net]
                    y = (low + high) / 2
                    self.box("met3", strap.left, min(strap.bottom, y), strap.right, max(strap.top, y))
                    self.via(x, y, "met3", "met5", strap.width())

        straps(control_pins, "down")
        straps(bias_pins, "up")
        for side in ("a", "b"):
            straps(comp_pins_of[side], "up")

        # The stages' straps run down to the bottom buses. A via4 is wider than a strap, so the
        # stacks under the outer straps move inwards to keep inside the core's edge.
        for net, (name, x, y) in amp_ports.items():
            if name != "met3":
                continue
            for side in ("a", "b"):
                centre = (-stage_box.left - x if side == "a" else right_edge - stage_box.left + x)
                low, high = buses[net]
                self.box("met3", centre - mdac.SUPPLY_STRAP / 2, (low + high) / 2, centre + mdac.SUPPLY_STRAP / 2, base + 1.0)
                inwards = {"a": 1, "b": -1}[side] * 0.3 if net == "vdd" else 0.0
                self.stack_box(centre + inwards, (low + high) / 2, 1.6, BUS - 0.4, "met3", "met5")

        # the decoupling's bottom plates to the vss trunk, which stops clear of the plates
        line_y = min(box.center().y for box in bottom_plates)
        self.hline("met2", line_y, trunks["vss"], max(box.right for box in bottom_plates), ROW)
        self.vline("met2", trunks["vss"], line_y, top_of["vss"])
        self.via(trunks["vss"], top_of["vss"], "met2", "met3", TRUNK)

        # PROBES
        # The stage outputs, for the benches, as plain labels
        for net, side, track in CROSSINGS:
            text = db.DText(f"{net}_{side}", on_grid((left_edge + right_edge) / 2), on_grid(track + base))
            self.cell.shapes(self.layout.layer(LAYERS["met4"][0], 5)).insert(text)

        return self.cell


def draw(layout):
    return Core(layout).draw()


if __name__ == "__main__":
    script(draw, __doc__)
