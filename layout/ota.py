import sys

import klayout.db as db

import devices
from devices import box_nm, nm, um as box_um
from layers import label, layer, write_block

KINDS = {"n": "nfet_01v8", "nl": "nfet_01v8_lvt", "p": "pfet_01v8"}

# DEVICES
# name: kind, w, l, fingers, drain, gate, source, body
OTA = {
    "XMPB": ("p", 15, 1, 3, "ibias", "ibias", "vdd", "vdd"),
    "XMPR": ("p", 7.5, 1, 2, "vbias", "ibias", "vdd", "vdd"),
    "XMPF": ("p", 5.625, 1, 1, "vfref", "ibias", "vdd", "vdd"),
    "XMNP": ("n", 6.75, 0.5, 2, "vcasp", "vbias", "vss", "vss"),
    "XMPD": ("p", 1.5, 1, 1, "vcasp", "vcasp", "vdd", "vdd"),
    "XMNRC": ("nl", 5.5, 0.5, 1, "vbias", "grep", "rrep", "vss"),
    "XMNRS": ("n", 7.5, 0.75, 1, "rrep", "vbias", "vss", "vss"),
    "XMPTa": ("p", 97.5, 1, 12, "tail", "ibias", "vdd", "vdd"),      # half of XMPT
    "XMPTb": ("p", 97.5, 1, 12, "tail", "ibias", "vdd", "vdd"),
    "XMPIPa": ("p", 48.75, 0.2, 6, "foldn", "inp", "tail", "tail"),   # half of XMPIP
    "XMPIPb": ("p", 48.75, 0.2, 6, "foldn", "inp", "tail", "tail"),
    "XMPINa": ("p", 48.75, 0.2, 6, "foldp", "inn", "tail", "tail"),   # half of XMPIN
    "XMPINb": ("p", 48.75, 0.2, 6, "foldp", "inn", "tail", "tail"),
    "XMBTr": ("p", 3.75, 1, 1, "btr", "ibias", "vdd", "vdd"),
    "XMBFr": ("p", 8, 1, 2, "grep", "rrep", "btr", "btr"),
    "XMBRr": ("p", 8, 1, 2, "bdr", "vfref", "btr", "btr"),
    "XMBDr": ("n", 4, 2, 1, "bdr", "bdr", "vss", "vss"),
    "XMBMr": ("n", 4, 2, 1, "grep", "bdr", "vss", "vss"),
}
for side in ("p", "n"):
    OTA.update({
        f"XMPS{side}": ("p", 22.5, 1, 12, f"src{side}", "ibias", "vdd", "vdd"),
        f"XMPC{side}": ("p", 30, 0.5, 16, f"out{side}", "vcasp", f"src{side}", "vdd"),
        f"XMNC{side}": ("nl", 40, 0.5, 8, f"out{side}", f"gcas{side}", f"fold{side}", "vss"),
        f"XMNSA{side}": ("n", 72, 0.75, 8, f"fold{side}", "vbias", "vss", "vss"),
        f"XMNSB{side}": ("n", 36, 0.75, 4, f"fold{side}", "cmfb", "vss", "vss"),
        f"XMBT{side}": ("p", 15, 1, 2, f"bt{side}", "ibias", "vdd", "vdd"),
        f"XMBF{side}": ("p", 16, 0.5, 4, f"gcas{side}", f"fold{side}", f"bt{side}", f"bt{side}"),
        f"XMBR{side}": ("p", 16, 0.5, 4, f"bd{side}", "vfref", f"bt{side}", f"bt{side}"),
        f"XMBD{side}": ("n", 2, 2, 1, f"bd{side}", f"bd{side}", "vss", "vss"),
        f"XMBM{side}": ("n", 2, 2, 1, f"gcas{side}", f"bd{side}", "vss", "vss"),
    })
QUAD = {"XMPIPa", "XMPIPb", "XMPINa", "XMPINb"}

SWITCHES = {
    "XMOP": ("nl", 4, 0.15, 1, "outp", "ps", "vcm", "vss"),
    "XMON": ("nl", 4, 0.15, 1, "outn", "ps", "vcm", "vss"),
    "XMB": ("nl", 0.84, 0.15, 1, "cmfb", "ps", "vbias", "vss"),
}

# FLOORPLAN
# Rows from the bottom as (tap side, left, centre, right). A right side of None mirrors the left one
# with p and n exchanged and the cells flipped, so the two halves of the folded cascode match.
# The input quad is XMPIPa and XMPINa over XMPINb and XMPIPb, each half with dummy end fingers.
ROWS = [
    ("low", ["XMNSBp", "XMNSAp"], ["XMNP", "XMNRS", "XMBDr", "XMBMr"], None),
    ("low", ["XMBDp", "XMBMp", "XMNCp"], ["XRF", "XMNRC"], None),
    ("high", ["XMPCp"], ["XMPTa"], None),
    ("high", ["XMPSp"], ["XMPTb"], None),
    ("low", ["XMBTp", "XMBFp", "XMBRp"], ["XMPIPa", "XMPINa"], None),
    ("high", ["XMPB", "XMPR", "XMPF"], ["XMPINb", "XMPIPb"], ["XMBFr", "XMBRr", "XMBTr", "XMPD"]),
]

# ROUTES
# Track of each net as (channel, index), channels counted from the one above the bottom row and
# tracks from the bottom of their channel.
TRACKS = {
    "foldp": (0, 0), "foldn": (0, 1), "vbias": (0, 2), "cmfb": (0, 3), "rrep": (0, 4), "bdr": (0, 5),
    "outp": (1, 0), "outn": (1, 0), "gcasp": (1, 1), "gcasn": (1, 1), "bdp": (1, 2), "bdn": (1, 2),
    "vcasp": (1, 3), "grep": (1, 4),
    "srcp": (2, 0), "srcn": (2, 0),
    "tail": (3, 0),
    "ibias": (4, 0), "vfref": (4, 1), "inp": (4, 2), "btp": (4, 2), "btn": (4, 2), "inn": (4, 3), "btr": (4, 3),
}
MIN_CHANNEL = {3: 1500}  # nwell spacing between the vdd and tail wells

# pin centres on the top edge, nm from the axis
PINS = {"outp": -26950, "cmfb": -16190, "ibias": -7940, "inp": -1925, "inn": 1920, "vbias": 12410, "outn": 26945}
PROBED = ["gcasp", "gcasn", "grep", "vcasp", "vfref", "foldp", "foldn", "tail"]
RAILS = ("vdd", "vss")

# Every riser is centred on its terminal, plus the x offset (nm) given here where it would meet
# another riser. A gate rises from the pad nearer the axis unless the device is in OUTER_GATES.
OFFSETS = {
    "XMNRC.s": 420, "XMPB.d": -230,
    "XMNCp.d": 620, "XMNCp.s": 620, "XMNCn.d": -620, "XMNCn.s": -620,
    "XMBFp.d": 400, "XMBFn.d": -400, "XMBRp.d": -440, "XMBRn.d": 440,
    "XMPIPa.d": 420, "XMPIPb.d": 850, "XMPINa.d": -420,
    "XMOP.s": -420, "XMON.s": 420, "XMB.s": -420,
    "btp rail": 1000, "XMNSAp.d": -200, "XMNSAn.d": 200, "XMBRn.g": 10,
}
OUTER_GATES = {"XMPTb", "XMPF", "XMBTr", "XMBTn", "XMBRp", "XMBRn", "XMPIPa", "XMPINa"}

# BOOSTER COMPENSATION
# MIM units as net: [(column, row)], columns counted out from the axis on the net's own side, rows up
# from the one just above the gcas and grep tracks. All of grep sits on the right, so no top plate
# has to cross the lane above inp and inn.
MIM_SIDE = 3.52
MIM_UNITS = {
    "gcasp": [(column, row) for column in (3, 4) for row in range(4)],
    "gcasn": [(column, row) for column in (3, 4) for row in range(4)],
    "grep": [(column, row) for row in range(4) for column in range(3) if (column, row) != (2, 3)],
}
MIM_SIDES = {"gcasp": -1, "gcasn": 1, "grep": 1}
DROPS = {"gcasp": -20720, "gcasn": 20720, "grep": 10000}    # x of each net's drop from its track to met4

# WIRING (nm)
GAP = 600               # cell to cell in a row
WELL_GAP = 1600         # between PMOS of different bodies
EDGE = 2400             # outermost cell to the side of the block
RAIL_WIRE = 600         # met2 joining the rails at each side
WIRE = 280              # met2 riser
WIRE_SPACE = 140
TRACK = 300             # met1 track
TRACK_PITCH = 500
TRACK_MARGIN = 400
VIA = 150
VIA_END = 160           # via centre to the end of a riser
RISER_PITCH = WIRE + WIRE_SPACE
PIN_LENGTH = 800
MIM_PITCH = 5360        # Magic wants met3 of another plate 1.34 um from capm
CAPM_CLEARANCE = 1400   # capm to met3 of another net
LANE = 2100             # half width of the lane above inp and inn, free of met3 and met4
STRAP = 800             # met4 joining top plates
DROP_PAD = 500          # met3 of a top plate drop
DROP_RISER = 480        # met2 of a top plate drop, along the riser
SHEET_CLOSE = 500       # closes the gaps between neighbouring bottom plates


def trans_nm(trans):
    return db.Trans(trans.rot, trans.is_mirror(), db.Vector(nm(trans.disp.x), nm(trans.disp.y)))


def placement(x, y, width, flip):
    """A cell with its lower left corner at (x, y) nm, flipped about its vertical axis if asked."""
    if flip:
        return db.DTrans(db.DTrans.M90, db.DVector((x + width) / 1000, y / 1000))
    return db.DTrans(db.DVector(x / 1000, y / 1000))


def device_terminals(name, nets, terms, trans):
    """[(key, net, box nm)] of the drain, the gate pad that is routed and, unless tied to the body,
    the source. nets: drain, gate, source, body."""
    drain, gate, source, body = nets
    pads = [box_nm(terms[key].transformed(trans)) for key in ("g", "g_right")]
    pads.sort(key=lambda box: abs(box.center().x))
    result = [(f"{name}.d", drain, box_nm(terms["d"].transformed(trans))),
              (f"{name}.g", gate, pads[1] if name in OUTER_GATES else pads[0])]
    if source != body:
        result.append((f"{name}.s", source, box_nm(terms["s"].transformed(trans))))
    return result


def mirror_name(name):
    swap = {"p": "n", "n": "p"}
    return name[:-1] + swap[name[-1]] if name[-1] in swap else name


class Routes:
    """Met1 tracks in the channels between rows, joined to the terminals by met2 risers."""

    def __init__(self, layout, cell, tracks):
        self.layout, self.cell, self.tracks = layout, cell, tracks
        self.bottom = {}        # channel -> centre of its lowest track
        self.xs = {}            # net -> [riser x]

    def height(self, channel):
        count = max([index + 1 for number, index in self.tracks.values() if number == channel], default=0)
        return 2 * TRACK_MARGIN + max(0, count - 1) * TRACK_PITCH

    def place(self, channel, bottom):
        self.bottom[channel] = bottom + TRACK_MARGIN

    def track_y(self, net):
        channel, index = self.tracks[net]
        return self.bottom[channel] + index * TRACK_PITCH

    def via(self, x, y):
        half = VIA // 2
        self.cell.shapes(layer(self.layout, "via")).insert(db.Box(x - half, y - half, x + half, y + half))

    def riser(self, net, x, y):
        """met2 at x from height y to the net's track, with a via onto the track."""
        track = self.track_y(net)
        box = db.Box(x - WIRE // 2, min(y, track) - VIA_END, x + WIRE // 2, max(y, track) + VIA_END)
        self.cell.shapes(layer(self.layout, "met2")).insert(box)
        self.via(x, track)
        self.xs.setdefault(net, []).append(x)

    def land(self, key, net, box):
        """A riser from a met1 landing, centred on it and moved by the key's offset."""
        x = box.center().x // 5 * 5 + OFFSETS.get(key, 0)
        self.riser(net, x, box.center().y)
        self.via(x, box.center().y)

    def pin(self, net, x, top):
        """A riser from the track to the top edge. Returns the pin stub."""
        self.riser(net, x, top - VIA_END)
        return db.Box(x - WIRE // 2, top - PIN_LENGTH, x + WIRE // 2, top)

    def draw_tracks(self):
        """Each track from its outermost risers. Returns {net: track box}."""
        wires = {}
        for net, xs in self.xs.items():
            y = self.track_y(net)
            wires[net] = db.Box(min(xs) - VIA_END - 40, y - TRACK // 2, max(xs) + VIA_END + 40, y + TRACK // 2)
            self.cell.shapes(layer(self.layout, "met1")).insert(wires[net])
        return wires


def make_device(layout, name, tap_side):
    kind, w, l, fingers, drain, gate, source, body = OTA[name]
    return devices.mosfet(layout, KINDS[kind], w, l, fingers, gate="top" if tap_side == "low" else "bottom",
                          dummies=name in QUAD, tie=source == body)


def resistor_pair(layout):
    """XRF as two 10 um halves in series, lying one above the other. Returns (cell, {"vfref", "vss"} pads)."""
    segment, pads = devices.res_high_po_0p35(layout, 10)
    cell = layout.create_cell("xrf")
    length, width = segment.dbbox().height(), segment.dbbox().width()
    lower = db.DTrans(db.DTrans.R90, db.DVector(length, 0))
    upper = db.DTrans(db.DTrans.R90, db.DVector(length, width + 0.84))  # rpm spacing
    for trans in (lower, upper):
        cell.insert(db.DCellInstArray(segment.cell_index(), trans))
    joint, top_joint = pads["a"].transformed(lower), pads["a"].transformed(upper)
    cell.shapes(layer(layout, "met1")).insert(db.DBox(joint.left, joint.bottom, joint.right, top_joint.top))
    return cell, {"vss": pads["b"].transformed(lower), "vfref": pads["b"].transformed(upper)}


class Ota:
    """The cell "ota": rows of devices with channels between them, vss band below and vdd band above."""

    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("ota")
        self.routes = Routes(layout, self.cell, TRACKS)
        self.terminals = []     # (key, net, met1 box)
        self.rails = []         # (row, net, box)

    def build_rows(self):
        """The items of every row packed in x about the axis: [(tap side, [item])]."""
        rows = []
        for tap_side, left, centre, right in ROWS:
            mirrored = right is None
            if mirrored:
                right = [mirror_name(name) for name in reversed(left)]
            items = []
            for group, names in (("left", left), ("centre", centre), ("right", right)):
                for name in names:
                    if name == "XRF":
                        cell, terms = resistor_pair(self.layout)
                        kind, body = "r", "vss"
                    else:
                        cell, terms = make_device(self.layout, name, tap_side)
                        kind, body = OTA[name][0], OTA[name][7]
                    items.append({"name": name, "cell": cell, "terms": terms, "kind": kind, "body": body,
                                  "group": group, "flip": group == "right" and mirrored,
                                  "width": nm(cell.dbbox().width()), "height": nm(cell.dbbox().height())})
            self.pack(items)
            rows.append((tap_side, items))
        return rows

    @staticmethod
    def pack(items):
        def gap(a, b):
            return WELL_GAP if a["kind"] == b["kind"] == "p" and a["body"] != b["body"] else GAP

        centre = [item for item in items if item["group"] == "centre"]
        width = sum(item["width"] for item in centre) + sum(gap(a, b) for a, b in zip(centre, centre[1:]))
        x = -(width // 2) // 5 * 5
        for index, item in enumerate(centre):
            x += gap(centre[index - 1], item) if index else 0
            item["x"] = x
            x += item["width"]
        edge = x

        # Both sides start from the same distance to the axis, so mirrored cells sit exactly opposite.
        x, previous = -edge, centre[0]
        for item in reversed([item for item in items if item["group"] == "left"]):
            x -= gap(item, previous) + item["width"]
            item["x"] = x
            previous = item
        x, previous = edge, centre[-1]
        for item in [item for item in items if item["group"] == "right"]:
            x += gap(previous, item)
            item["x"] = x
            x += item["width"]
            previous = item

    def transform(self, item):
        return placement(item["x"], item["y"], item["width"], item["flip"])

    def item_terminals(self, item):
        """[(key, net, box)] routed on tracks; bodies and tied sources go by the rails."""
        trans = self.transform(item)
        if item["name"] == "XRF":
            return [("XRF.vfref", "vfref", box_nm(item["terms"]["vfref"].transformed(trans)))]
        return device_terminals(item["name"], OTA[item["name"]][4:], item["terms"], trans)

    def draw(self):
        layout, cell, routes = self.layout, self.cell, self.routes
        rows = self.build_rows()
        self.left = min(item["x"] for _, items in rows for item in items) - EDGE
        self.right = max(item["x"] + item["width"] for _, items in rows for item in items) + EDGE

        # ROWS AND CHANNELS
        y = 600
        for index, (tap_side, items) in enumerate(rows):
            height = max(item["height"] for item in items)
            for item in items:
                item["y"] = y if tap_side == "low" else y + height - item["height"]
                if item["name"] == "XRF":
                    item["y"] = y + 1000
                cell.insert(db.DCellInstArray(item["cell"].cell_index(), self.transform(item)))
                self.terminals.extend(self.item_terminals(item))
            routes.place(index, y + height)
            top_row = y + height
            y += height + max(MIN_CHANNEL.get(index, 0), routes.height(index))

        # RAILS
        self.draw_rails(rows)
        vss_band = db.Box(self.left, 0, self.right, self.rails[0][2].top)
        vdd_band = db.Box(self.left, top_row + 300, self.right, top_row + 1300)
        for band in (vss_band, vdd_band):
            cell.shapes(layer(layout, "met1")).insert(band)
        self.bands = {"vss": vss_band, "vdd": vdd_band}
        self.top = vdd_band.top + 600
        self.join_rails()

        # NETS
        pins = {}
        for key, net, box in self.terminals:
            routes.land(key, net, box)
        for net, x in PINS.items():
            stub = box_um(routes.pin(net, x, self.top))
            label(layout, cell, "met2", stub, net)
            pins[net] = [("met2", stub)]
        tracks = routes.draw_tracks()
        for net in PROBED:
            label(layout, cell, "met1", box_um(tracks[net]), net)
        for net, band in self.bands.items():
            label(layout, cell, "met1", box_um(band), net)
            pins[net] = [("met1", box_um(band))]
        self.compensation(tracks)
        self.wells(rows)
        return pins

    def compensation(self, tracks):
        """MIM units over the PMOS rows. The bottom plates merge into a met3 sheet on each side that
        reaches the vss riser, and the top plates of each net join on met4 and drop to its track."""
        layout, cell = self.layout, self.cell
        unit, plates = devices.mim(layout, MIM_SIDE)
        side = nm(MIM_SIDE)

        # DROPS
        drops = {net: (x, tracks[net].center().y) for net, x in DROPS.items()}
        for x, y in drops.values():
            self.drop(x, y)

        # UNITS
        first = devices.snap_up(max(y for _, y in drops.values()) + DROP_PAD // 2 + CAPM_CLEARANCE)
        sheet = db.Region()     # bottom plates of both sides, folded onto the right
        columns = {}            # (net, column) -> [capm]
        for net, units in MIM_UNITS.items():
            sign = MIM_SIDES[net]
            for column, row in units:
                inner = LANE + CAPM_CLEARANCE + column * MIM_PITCH
                x = inner if sign > 0 else -inner - side
                y = first + row * MIM_PITCH
                cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x / 1000, y / 1000))))
                sheet.insert(box_nm(plates["bottom"]).moved(inner, y))
                columns.setdefault((net, column), []).append(db.Box(x, y, x + side, y + side))

        # TOP PLATES
        met4 = layer(layout, "met4")
        for net in MIM_UNITS:
            x_drop, y_drop = drops[net]
            centres = [x_drop]
            for (name, _), boxes in columns.items():
                if name != net:
                    continue
                centre = boxes[0].center().x
                top = max(box.top for box in boxes) - devices.MIM_INSET
                cell.shapes(met4).insert(db.Box(centre - STRAP // 2, y_drop - STRAP // 2, centre + STRAP // 2, top))
                centres.append(centre)
            cell.shapes(met4).insert(db.Box(min(centres) - STRAP // 2, y_drop - STRAP // 2,
                                            max(centres) + STRAP // 2, y_drop + STRAP // 2))

        # BOTTOM PLATES
        # The left sheet is drawn as the mirror image of the right one, although grep has no units
        # there, so that gcasp, gcasn and the wiring under both halves see the same vss plate.
        riser = self.vss_riser
        edge = sheet.bbox().right
        outer = [plate.bbox() for plate in sheet.each() if plate.bbox().right == edge]
        low, high = min(box.bottom for box in outer), max(box.top for box in outer)
        sheet.insert(db.Box(edge, low, riser.right, high))
        sheet = sheet.merged().sized(SHEET_CLOSE).sized(-SHEET_CLOSE)
        for trans in (db.Trans(), db.Trans(db.Trans.M90)):
            cell.shapes(layer(layout, "met3")).insert(sheet.transformed(trans))
            landing = db.Box(riser.left, low, riser.right, high).transformed(trans)
            devices.via_stack(layout, cell, box_um(landing), "met2", "met3")

    def drop(self, x, y):
        """Via stack from a met1 track at (x, y) up to met4, one cut on each level."""
        layout, cell = self.layout, self.cell
        self.routes.via(x, y)
        cell.shapes(layer(layout, "met2")).insert(db.Box(x - WIRE // 2, y - DROP_RISER // 2, x + WIRE // 2, y + DROP_RISER // 2))
        cell.shapes(layer(layout, "met3")).insert(db.Box(x - DROP_PAD // 2, y - DROP_PAD // 2, x + DROP_PAD // 2, y + DROP_PAD // 2))
        for pair in (("met2", "met3"), ("met3", "met4")):
            name, size = devices.CUTS[pair][:2]
            cell.shapes(layer(layout, name)).insert(db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))

    def draw_rails(self, rows):
        """Join the body taps of neighbouring cells with one body net. vdd and vss runs at a side reach it."""
        layout, cell = self.layout, self.cell
        for row, (_, items) in enumerate(rows):
            runs = []
            for item in sorted((item for item in items if item["name"] != "XRF"), key=lambda item: item["x"]):
                box = box_nm(item["terms"]["b"].transformed(self.transform(item)))
                if runs and runs[-1][0] == item["body"]:
                    runs[-1][1].append(box)
                else:
                    runs.append((item["body"], [box]))
            for index, (net, boxes) in enumerate(runs):
                if len({(box.bottom, box.top) for box in boxes}) != 1:
                    raise RuntimeError(f"the taps of row {row} are not in line")
                rail = db.Box(min(box.left for box in boxes), boxes[0].bottom, max(box.right for box in boxes), boxes[0].top)
                if net in RAILS and index == 0:
                    rail.left = self.left
                if net in RAILS and index == len(runs) - 1:
                    rail.right = self.right
                cell.shapes(layer(layout, "met1")).insert(rail)
                self.rails.append((row, net, rail))
                if net not in RAILS:
                    self.terminals.append((f"{net} rail", net, rail))
            for item in items:
                if item["name"] == "XRF":
                    pad = box_nm(item["terms"]["vss"].transformed(self.transform(item)))
                    rail = [box for number, net, box in self.rails if number == row and net == "vss"][0]
                    cell.shapes(layer(layout, "met1")).insert(db.Box(pad.left, rail.bottom, pad.right, pad.top))

    def join_rails(self):
        """Risers at both sides over every rail and band of vss and vdd, vss outermost."""
        layout, cell = self.layout, self.cell
        for net, offset in (("vss", 400), ("vdd", 400 + RAIL_WIRE + WIRE_SPACE + 100)):
            merged = db.Region([box for _, rail_net, box in self.rails if rail_net == net] + [self.bands[net]]).merged()
            boxes = [polygon.bbox() for polygon in merged.each()]
            bottom = min(box.bottom for box in boxes)
            for left in (self.left + offset, self.right - offset - RAIL_WIRE):
                riser = db.Box(left, bottom, left + RAIL_WIRE, self.top)
                cell.shapes(layer(layout, "met2")).insert(riser)
                for box in boxes:
                    if box.left <= riser.left and box.right >= riser.right:
                        landing = db.Box(riser.left, box.bottom, riser.right, box.top)
                        devices.via_stack(layout, cell, box_um(landing), "met1", "met2")
            if net == "vss":
                self.vss_riser = riser      # the right one

    def wells(self, rows):
        """Close the gaps under 1.28 um between nwells of one body net."""
        well = layer(self.layout, "nwell")
        regions = {}
        for _, items in rows:
            for item in items:
                if item["kind"] == "p":
                    shapes = db.Region(item["cell"].begin_shapes_rec(well)).transformed(trans_nm(self.transform(item)))
                    regions.setdefault(item["body"], db.Region()).insert(shapes)
        for region in regions.values():
            region.merge()
            self.cell.shapes(well).insert(region.sized(640).sized(-640) - region)


class Switches:
    """The ota with the refresh switches of its CMFB in a row above it, in the cell "ota_cmfb"."""

    THROUGH = ["ibias", "inp", "inn"]
    JOINED = ["outp", "outn", "cmfb", "vbias"]
    PLACES = {"XMOP": ("outp", 2000), "XMB": ("cmfb", 3000), "XMON": ("outn", -2000)}
    TRACKS = {"outp": (0, 0), "cmfb": (0, 0), "outn": (0, 0), "vcm": (0, 1), "ps": (0, 2), "vbias": (0, 3)}
    PINS = {"vcm": -21175, "ps": 21170}

    def __init__(self, layout, ota, ota_pins):
        self.layout, self.ota, self.ota_pins = layout, ota, ota_pins
        self.cell = layout.create_cell("ota_cmfb")
        self.routes = Routes(layout, self.cell, self.TRACKS)

    def stub(self, net):
        return box_nm(self.ota_pins[net][0][1])

    def draw(self):
        layout, cell, routes, ota = self.layout, self.cell, self.routes, self.ota
        met2 = layer(layout, "met2")
        cell.insert(db.DCellInstArray(ota.cell.cell_index(), db.DTrans()))
        base = ota.top + 600

        # SWITCH ROW
        terminals = []
        row_top = base
        for name, (anchor, offset) in self.PLACES.items():
            kind, w, l, fingers, drain, gate, source, body = SWITCHES[name]
            device, terms = devices.mosfet(layout, KINDS[kind], w, l, fingers, gate="top")
            width = nm(device.dbbox().width())
            x = (self.stub(anchor).center().x + offset - width // 2) // 5 * 5
            trans = placement(x, base, width, name == "XMON")
            cell.insert(db.DCellInstArray(device.cell_index(), trans))
            row_top = max(row_top, base + nm(device.dbbox().height()))
            terminals.extend(device_terminals(name, (drain, gate, source, body), terms, trans))
            tap = box_nm(terms["b"].transformed(trans))
        rail = db.Box(ota.left, tap.bottom, ota.right, tap.top)
        cell.shapes(layer(layout, "met1")).insert(rail)

        # RAIL AND THROUGH WIRES
        for left in (ota.left + 400, ota.right - 400 - RAIL_WIRE):
            riser = db.Box(left, ota.top - 1000, left + RAIL_WIRE, rail.top)
            cell.shapes(met2).insert(riser)
            devices.via_stack(layout, cell, box_um(db.Box(riser.left, rail.bottom, riser.right, rail.top)), "met1", "met2")
        routes.place(0, row_top)
        self.top = row_top + routes.height(0) + 600
        for net in self.THROUGH:
            stub = self.stub(net)
            cell.shapes(met2).insert(db.Box(stub.left, stub.bottom, stub.right, self.top))

        # CHANNEL
        # The pin of a joined net sits one riser pitch right of the riser from the ota's own pin.
        for key, net, box in terminals:
            routes.land(key, net, box)
        pin_xs = dict(self.PINS)
        for net in self.JOINED:
            stub = self.stub(net)
            routes.riser(net, stub.center().x, stub.bottom + VIA_END)
            pin_xs[net] = stub.center().x + RISER_PITCH

        # PINS
        pins = {}
        for net, x in pin_xs.items():
            stub = box_um(routes.pin(net, x, self.top))
            label(layout, cell, "met2", stub, net)
            pins[net] = [("met2", stub)]
        routes.draw_tracks()
        for net in self.THROUGH:
            stub = self.stub(net)
            box = db.Box(stub.left, self.top - PIN_LENGTH, stub.right, self.top)
            label(layout, cell, "met2", box_um(box), net)
            pins[net] = [("met2", box_um(box))]
        for net, band in ota.bands.items():
            label(layout, cell, "met1", box_um(band), net)
            pins[net] = [("met1", box_um(band))]
        pins["vss"].append(("met1", box_um(rail)))
        return pins


def draw_ota(layout):
    """Draw the cell "ota" alone in layout (dbu 0.001). Returns (cell, pins) as draw does."""
    ota = Ota(layout)
    return ota.cell, ota.draw()


def draw(layout):
    """Draw the OTA and the three MOSFETs of the CMFB in layout (dbu 0.001).

    Returns (cell, pins). The cell "ota_cmfb" holds the cell "ota" (every device of cells/ota.spice)
    and, in a row above it, XMOP, XMON and XMB of cells/cmfb.spice. Both cells share coordinates,
    with the axis at x = 0 and the bottom at y = 0. pins: net -> [(layer, db.DBox um)], met2 stubs on
    the top edge and the vdd and vss rails on met1.
    """
    ota = Ota(layout)
    switches = Switches(layout, ota, ota.draw())
    return switches.cell, switches.draw()


if __name__ == "__main__":
    write_block(draw, sys.argv[1] if len(sys.argv) > 1 else "ota_cmfb.gds")
