import sys

import klayout.db as db

import devices
from layers import label, layer, write_block

KINDS = {"n": "nfet_01v8", "nl": "nfet_01v8_lvt", "p": "pfet_01v8"}

# DEVICES
# name: kind, w, l, fingers, drain, gate, source, body
OTA = {
    "XMPB": ("p", 15, 1, 3, "ibias", "ibias", "vdd", "vdd"),
    "XMPR": ("p", 7.5, 1, 2, "vbias", "ibias", "vdd", "vdd"),
    "XMPF": ("p", 3.75, 1, 1, "vfref", "ibias", "vdd", "vdd"),
    "XMNP": ("n", 6.75, 0.5, 2, "vcasp", "vbias", "vss", "vss"),
    "XMPD": ("p", 1.5, 1, 1, "vcasp", "vcasp", "vdd", "vdd"),
    "XMNRC": ("nl", 5.5, 0.5, 1, "vbias", "grep", "rrep", "vss"),
    "XMNRS": ("n", 7.5, 0.5, 2, "rrep", "vbias", "vss", "vss"),
    "XMPTa": ("p", 60, 1, 12, "tail", "ibias", "vdd", "vdd"),      # half of XMPT
    "XMPTb": ("p", 60, 1, 12, "tail", "ibias", "vdd", "vdd"),
    "XMPIPa": ("p", 30, 0.2, 6, "foldn", "inp", "tail", "tail"),   # half of XMPIP
    "XMPIPb": ("p", 30, 0.2, 6, "foldn", "inp", "tail", "tail"),
    "XMPINa": ("p", 30, 0.2, 6, "foldp", "inn", "tail", "tail"),   # half of XMPIN
    "XMPINb": ("p", 30, 0.2, 6, "foldp", "inn", "tail", "tail"),
    "XMBTr": ("p", 3.75, 1, 1, "btr", "ibias", "vdd", "vdd"),
    "XMBFr": ("p", 8, 1, 2, "grep", "rrep", "btr", "btr"),
    "XMBRr": ("p", 8, 1, 2, "bdr", "vfref", "btr", "btr"),
    "XMBDr": ("n", 4, 2, 1, "bdr", "bdr", "vss", "vss"),
    "XMBMr": ("n", 4, 2, 1, "grep", "bdr", "vss", "vss"),
}
for side in ("p", "n"):
    OTA.update({
        f"XMPS{side}": ("p", 60, 1, 12, f"src{side}", "ibias", "vdd", "vdd"),
        f"XMPC{side}": ("p", 80, 0.5, 16, f"out{side}", "vcasp", f"src{side}", "vdd"),
        f"XMNC{side}": ("nl", 40, 0.5, 8, f"out{side}", f"gcas{side}", f"fold{side}", "vss"),
        f"XMNSA{side}": ("n", 72, 0.5, 12, f"fold{side}", "vbias", "vss", "vss"),
        f"XMNSB{side}": ("n", 36, 0.5, 6, f"fold{side}", "cmfb", "vss", "vss"),
        f"XMBT{side}": ("p", 3.75, 1, 1, f"bt{side}", "ibias", "vdd", "vdd"),
        f"XMBF{side}": ("p", 8, 1, 2, f"gcas{side}", f"fold{side}", f"bt{side}", f"bt{side}"),
        f"XMBR{side}": ("p", 8, 1, 2, f"bd{side}", "vfref", f"bt{side}", f"bt{side}"),
        f"XMBD{side}": ("n", 4, 2, 1, f"bd{side}", f"bd{side}", "vss", "vss"),
        f"XMBM{side}": ("n", 4, 2, 1, f"gcas{side}", f"bd{side}", "vss", "vss"),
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

# channel of each net's track, counted from the one above the bottom row
CHANNELS = {
    "foldp": 0, "foldn": 0, "vbias": 0, "cmfb": 0, "rrep": 0, "bdr": 0,
    "outp": 1, "outn": 1, "gcasp": 1, "gcasn": 1, "bdp": 1, "bdn": 1, "vcasp": 1, "grep": 1,
    "srcp": 2, "srcn": 2,
    "tail": 3,
    "ibias": 4, "vfref": 4, "inp": 4, "inn": 4, "btp": 4, "btn": 4, "btr": 4,
}
MIN_CHANNEL = {3: 1500}  # nwell spacing between the vdd and tail wells

# pin centres on the top edge, as fractions of the block width from the axis
PINS = {"outp": -0.42, "cmfb": -0.25, "ibias": -0.12, "inp": -0.03, "inn": 0.03, "vbias": 0.2, "outn": 0.42}
PROBED = ["gcasp", "gcasn", "grep", "vcasp", "vfref", "foldp", "foldn", "tail"]
RAILS = ("vdd", "vss")

# BOOSTER COMPENSATION
# MIM units as net: [(column, row)], columns counted out from the axis on the net's own side, rows up
# from the one just above the gcas and grep tracks. All of grep sits on the right, so no top plate
# has to cross the lane above inp and inn.
MIM_SIDE = 3.52
MIM_UNITS = {
    "gcasp": [(4, 0), (4, 1)],
    "gcasn": [(4, 0), (4, 1)],
    "grep": [(column, row) for row in range(3) for column in range(4) if (column, row) != (3, 2)],
}
MIM_SIDES = {"gcasp": -1, "gcasn": 1, "grep": 1}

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
VIA_MARGIN = 160        # via centre to the end of a met1 landing
PIN_SLACK = 1500
PIN_LENGTH = 800
MIM_PITCH = 5360        # Magic wants met3 of another plate 1.34 um from capm
CAPM_CLEARANCE = 1400   # capm to met3 of another net
LANE = 2100             # half width of the lane above inp and inn, free of met3 and met4
STRAP = 800             # met4 joining top plates
DROP_PAD = 500          # met3 of a top plate drop
DROP_RISER = 480        # met2 of a top plate drop, along the riser
SHEET_CLOSE = 500       # closes the gaps between neighbouring bottom plates


def nm(value):
    return int(round(value * 1000))


def box_nm(box):
    return db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))


def box_um(box):
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def trans_nm(trans):
    return db.Trans(trans.rot, trans.is_mirror(), db.Vector(nm(trans.disp.x), nm(trans.disp.y)))


def placement(x, y, width, flip):
    """A cell with its lower left corner at (x, y) nm, flipped about its vertical axis if asked."""
    if flip:
        return db.DTrans(db.DTrans.M90, db.DVector((x + width) / 1000, y / 1000))
    return db.DTrans(db.DVector(x / 1000, y / 1000))


def gate_pads(terms, trans):
    """Both gate pads, the one nearer the axis first."""
    pads = [box_nm(terms[key].transformed(trans)) for key in ("g", "g_right")]
    return sorted(pads, key=lambda box: abs(box.center().x))


def mirror_name(name):
    swap = {"p": "n", "n": "p"}
    return name[:-1] + swap[name[-1]] if name[-1] in swap else name


class Router:
    """Met1 tracks in the channels between rows, joined to the terminals by met2 risers."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.risers = []        # (net, box)
        self.tracks = {}        # channel -> [[(net, left, right)]]
        self.plan = {}          # net -> (channel, index)
        self.track_y = {}       # channel -> [centre]

    def reserve(self, net, channel, left, right):
        """Give net the lowest track of channel that is free from left to right."""
        rows = self.tracks.setdefault(channel, [])
        for index, row in enumerate(rows):
            if all(right + TRACK_PITCH < start or left > end + TRACK_PITCH for _, start, end in row):
                row.append((net, left, right))
                self.plan[net] = (channel, index)
                return
        rows.append([(net, left, right)])
        self.plan[net] = (channel, len(rows) - 1)

    def height(self, channel):
        return 2 * TRACK_MARGIN + max(0, len(self.tracks.get(channel, [])) - 1) * TRACK_PITCH

    def place(self, channel, bottom):
        count = len(self.tracks.get(channel, []))
        self.track_y[channel] = [bottom + TRACK_MARGIN + index * TRACK_PITCH for index in range(count)]

    def add_riser(self, net, box):
        self.risers.append((net, box))
        self.cell.shapes(layer(self.layout, "met2")).insert(box)

    def riser(self, net, low, high, y_from, y_to, prefer):
        """A riser at the free x in [low, high] nearest prefer, between two via centres. Returns x."""
        bottom, top = min(y_from, y_to) - VIA_END, max(y_from, y_to) + VIA_END
        prefer = min(max(prefer, low), high)
        for step in range(0, (high - low) // 10 + 2):
            for x in (prefer + step * 10, prefer - step * 10):
                x = x // 5 * 5
                box = db.Box(x - WIRE // 2, bottom, x + WIRE // 2, top)
                grown = box.enlarged(WIRE_SPACE, WIRE_SPACE)
                if low <= x <= high and not any(grown.overlaps(other) for _, other in self.risers):
                    self.add_riser(net, box)
                    return x
        raise RuntimeError(f"no room for a riser of {net} between x {low} and {high}, y {bottom} to {top}")

    def via(self, x, y):
        half = VIA // 2
        self.cell.shapes(layer(self.layout, "via")).insert(db.Box(x - half, y - half, x + half, y + half))

    def route(self, terminals, pins, top):
        """Join every net's terminals and top-edge pins over its track.

        terminals: {net: [(layer, box or [alternative boxes])]} in nm, met1 landings or met2 stubs
        that the riser continues. pins: {net: [(x low, x high)]}. Risers of the narrowest landings
        are placed first. Returns {net: (pin stubs, track)} as boxes in nm.
        """
        xs = {net: [] for net in self.plan}
        jobs = []
        for net, entries in terminals.items():
            for name, box in entries:
                choices = box if isinstance(box, list) else [box]
                jobs.append((max(choice.width() for choice in choices), net, name, choices))
        for _, net, name, choices in sorted(jobs, key=lambda job: job[0]):
            channel, index = self.plan[net]
            track = self.track_y[channel][index]
            if name == "met2":
                box = choices[0]
                x = box.center().x
                self.add_riser(net, db.Box(x - WIRE // 2, min(box.bottom, track - VIA_END), x + WIRE // 2,
                                           max(box.top, track + VIA_END)))
            else:
                for attempt, box in enumerate(choices):
                    try:
                        x = self.riser(net, box.left + VIA_MARGIN, box.right - VIA_MARGIN, box.center().y, track,
                                       box.center().x)
                        break
                    except RuntimeError:
                        if attempt == len(choices) - 1:
                            raise
                self.via(x, box.center().y)
            self.via(x, track)
            xs[net].append(x)

        result = {}
        for net, (channel, index) in self.plan.items():
            track = self.track_y[channel][index]
            stubs = []
            for low, high in pins.get(net, []):
                x = self.riser(net, low, high, track, top - VIA_END, (low + high) // 2)
                self.via(x, track)
                xs[net].append(x)
                stubs.append(db.Box(x - WIRE // 2, top - PIN_LENGTH, x + WIRE // 2, top))
            left, right = min(xs[net]) - VIA_END - 40, max(xs[net]) + VIA_END + 40
            _, start, end = [entry for entry in self.tracks[channel][index] if entry[0] == net][0]
            if left < start or right > end:
                raise RuntimeError(f"the track of {net} runs past its plan")
            wire = db.Box(left, track - TRACK // 2, right, track + TRACK // 2)
            self.cell.shapes(layer(self.layout, "met1")).insert(wire)
            result[net] = (stubs, wire)
        return result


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
        self.router = Router(layout, self.cell)
        self.terminals = {}     # net -> [(layer, box or [boxes])]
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

    def transform(self, item, y=None):
        return placement(item["x"], item["y"] if y is None else y, item["width"], item["flip"])

    def item_terminals(self, item, y=None):
        """[(net, box or [boxes])] routed on tracks; bodies and tied sources go by the rails."""
        trans = self.transform(item, y)
        terms = item["terms"]
        if item["name"] == "XRF":
            return [("vfref", box_nm(terms["vfref"].transformed(trans)))]
        drain, gate, source, body = OTA[item["name"]][4:]
        result = [(drain, box_nm(terms["d"].transformed(trans))), (gate, gate_pads(terms, trans))]
        if source != body:
            result.append((source, box_nm(terms["s"].transformed(trans))))
        return result

    def draw(self):
        layout, cell, router = self.layout, self.cell, self.router
        rows = self.build_rows()
        self.left = min(item["x"] for _, items in rows for item in items) - EDGE
        self.right = max(item["x"] + item["width"] for _, items in rows for item in items) + EDGE

        # TRACK PLAN
        # The extent of a track depends on x alone, so tracks are planned before the rows get their y.
        spans = {}
        for _, items in rows:
            for item in items:
                for net, box in self.item_terminals(item, y=0):
                    spans.setdefault(net, []).extend(box if isinstance(box, list) else [box])
                if item["body"] not in RAILS:
                    spans.setdefault(item["body"], []).append(box_nm(item["terms"]["b"].transformed(self.transform(item, 0))))
        for net, channel in CHANNELS.items():
            low, high = min(box.left for box in spans[net]), max(box.right for box in spans[net])
            if net in PINS:
                pin_low, pin_high = self.pin_range(net)
                low, high = min(low, pin_low), max(high, pin_high)
            router.reserve(net, channel, low - 200, high + 200)

        # ROWS AND CHANNELS
        y = 600
        for index, (tap_side, items) in enumerate(rows):
            height = max(item["height"] for item in items)
            for item in items:
                item["y"] = y if tap_side == "low" else y + height - item["height"]
                if item["name"] == "XRF":
                    item["y"] = y + 1000
                cell.insert(db.DCellInstArray(item["cell"].cell_index(), self.transform(item)))
                for net, box in self.item_terminals(item):
                    self.terminals.setdefault(net, []).append(("met1", box))
            router.place(index, y + height)
            top_row = y + height
            y += height + max(MIN_CHANNEL.get(index, 0), router.height(index))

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
        routes = router.route(self.terminals, {net: [self.pin_range(net)] for net in PINS}, self.top)
        for net, (stubs, wire) in routes.items():
            if net in PROBED:
                label(layout, cell, "met1", box_um(wire), net)
            for stub in stubs:
                label(layout, cell, "met2", box_um(stub), net)
                pins.setdefault(net, []).append(("met2", box_um(stub)))
        for net, band in self.bands.items():
            label(layout, cell, "met1", box_um(band), net)
            pins[net] = [("met1", box_um(band))]
        self.compensation({net: wire for net, (_, wire) in routes.items()})
        self.wells(rows)
        return pins

    def compensation(self, tracks):
        """MIM units over the PMOS rows. The bottom plates merge into a met3 sheet on each side that
        reaches the vss riser, and the top plates of each net join on met4 and drop to its track."""
        layout, cell = self.layout, self.cell
        unit, plates = devices.mim(layout, MIM_SIDE)
        side = nm(MIM_SIDE)

        # DROPS
        drops = {}
        for nets in (("gcasn", "gcasp"), ("grep",)):
            x = self.drop_x(nets, tracks)
            for net in nets:
                drops[net] = (x * MIM_SIDES[net], tracks[net].center().y)
                self.drop(*drops[net])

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
        riser = max((box for net, box in self.router.risers if net == "vss"), key=lambda box: box.center().x)
        edge = sheet.bbox().right
        outer = [plate.bbox() for plate in sheet.each() if plate.bbox().right == edge]
        low, high = min(box.bottom for box in outer), max(box.top for box in outer)
        sheet.insert(db.Box(edge, low, riser.right, high))
        sheet = sheet.merged().sized(SHEET_CLOSE).sized(-SHEET_CLOSE)
        for trans in (db.Trans(), db.Trans(db.Trans.M90)):
            cell.shapes(layer(layout, "met3")).insert(sheet.transformed(trans))
            landing = db.Box(riser.left, low, riser.right, high).transformed(trans)
            devices.via_stack(layout, cell, box_um(landing), "met2", "met3")

    def drop_x(self, nets, tracks):
        """Distance from the axis of the spot nearest the outer end of the tracks where every net of nets
        can drop to its own track, at its own side."""
        low, high = 0, self.right
        for net in nets:
            track = tracks[net]
            ends = sorted(abs(x) for x in (track.left + VIA_MARGIN, track.right - VIA_MARGIN))
            low, high = max(low, ends[0]), min(high, ends[1])
        for x in range(high // 10 * 10, low, -10):
            if all(self.drop_free(x * MIM_SIDES[net], tracks[net].center().y) for net in nets):
                return x
        raise RuntimeError(f"no room to drop {', '.join(nets)} to their tracks")

    def drop_free(self, x, y):
        pad = db.Box(x - WIRE // 2, y - DROP_RISER // 2, x + WIRE // 2, y + DROP_RISER // 2)
        grown = pad.enlarged(WIRE_SPACE, WIRE_SPACE)
        return not any(grown.overlaps(other) for _, other in self.router.risers)

    def drop(self, x, y):
        """Via stack from a met1 track at (x, y) up to met4, one cut on each level."""
        layout, cell = self.layout, self.cell
        self.router.via(x, y)
        self.router.add_riser("drop", db.Box(x - WIRE // 2, y - DROP_RISER // 2, x + WIRE // 2, y + DROP_RISER // 2))
        cell.shapes(layer(layout, "met3")).insert(db.Box(x - DROP_PAD // 2, y - DROP_PAD // 2, x + DROP_PAD // 2, y + DROP_PAD // 2))
        for pair in (("met2", "met3"), ("met3", "met4")):
            name, size = devices.CUTS[pair][:2]
            cell.shapes(layer(layout, name)).insert(db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))

    def pin_range(self, net):
        centre = int(PINS[net] * (self.right - self.left))
        return centre - PIN_SLACK, centre + PIN_SLACK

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
                    self.terminals.setdefault(net, []).append(("met1", rail))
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
                self.router.add_riser(net, riser)
                for box in boxes:
                    if box.left <= riser.left and box.right >= riser.right:
                        landing = db.Box(riser.left, box.bottom, riser.right, box.top)
                        devices.via_stack(layout, cell, box_um(landing), "met1", "met2")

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
    PINS = {"vcm": -0.33, "ps": 0.33}

    def __init__(self, layout, ota, ota_pins):
        self.layout, self.ota, self.ota_pins = layout, ota, ota_pins
        self.cell = layout.create_cell("ota_cmfb")
        self.router = Router(layout, self.cell)

    def stub(self, net):
        return box_nm(self.ota_pins[net][0][1])

    def draw(self):
        layout, cell, router, ota = self.layout, self.cell, self.router, self.ota
        cell.insert(db.DCellInstArray(ota.cell.cell_index(), db.DTrans()))
        base = ota.top + 600

        # SWITCH ROW
        terminals = {}
        row_top = base
        for name, (anchor, offset) in self.PLACES.items():
            kind, w, l, fingers, drain, gate, source, body = SWITCHES[name]
            device, terms = devices.mosfet(layout, KINDS[kind], w, l, fingers, gate="top")
            width = nm(device.dbbox().width())
            x = (self.stub(anchor).center().x + offset - width // 2) // 5 * 5
            trans = placement(x, base, width, name == "XMON")
            cell.insert(db.DCellInstArray(device.cell_index(), trans))
            row_top = max(row_top, base + nm(device.dbbox().height()))
            terminals.setdefault(drain, []).append(("met1", box_nm(terms["d"].transformed(trans))))
            terminals.setdefault(source, []).append(("met1", box_nm(terms["s"].transformed(trans))))
            terminals.setdefault(gate, []).append(("met1", gate_pads(terms, trans)))
            tap = box_nm(terms["b"].transformed(trans))
        rail = db.Box(ota.left, tap.bottom, ota.right, tap.top)
        cell.shapes(layer(layout, "met1")).insert(rail)
        for net in self.JOINED:
            terminals[net].append(("met2", self.stub(net)))

        # RAIL AND THROUGH WIRES
        for left in (ota.left + 400, ota.right - 400 - RAIL_WIRE):
            riser = db.Box(left, ota.top - 1000, left + RAIL_WIRE, rail.top)
            router.add_riser("vss", riser)
            devices.via_stack(layout, cell, box_um(db.Box(riser.left, rail.bottom, riser.right, rail.top)), "met1", "met2")

        # CHANNEL
        ranges = {net: [(self.stub(net).center().x - PIN_SLACK, self.stub(net).center().x + PIN_SLACK)] for net in self.JOINED}
        for net, where in self.PINS.items():
            centre = int(where * (ota.right - ota.left))
            ranges[net] = [(centre - PIN_SLACK, centre + PIN_SLACK)]
        for net, entries in terminals.items():
            boxes = [choice for _, box in entries for choice in (box if isinstance(box, list) else [box])]
            low = min([box.left for box in boxes] + [low for low, _ in ranges[net]])
            high = max([box.right for box in boxes] + [high for _, high in ranges[net]])
            router.reserve(net, 0, low - 200, high + 200)
        router.place(0, row_top)
        self.top = row_top + router.height(0) + 600
        for net in self.THROUGH:
            stub = self.stub(net)
            router.add_riser(net, db.Box(stub.left, stub.bottom, stub.right, self.top))
        routes = router.route(terminals, ranges, self.top)

        # PINS
        pins = {}
        for net, (stubs, _) in routes.items():
            for stub in stubs:
                label(layout, cell, "met2", box_um(stub), net)
                pins.setdefault(net, []).append(("met2", box_um(stub)))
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
