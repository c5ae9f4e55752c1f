#!/usr/bin/env python3
"""Draw the comparator of cells/comparator.spice.

usage: comparator.py OUT.gds
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices  # noqa: E402
from layers import label, layer, script  # noqa: E402

KINDS = {"n": "nfet_01v8", "nl": "nfet_01v8_lvt", "p": "pfet_01v8"}

# DEVICES
# name: kind, w, l, fingers, drain, gate, source, body
DEVICES = {
    # bias
    "xpd": ("p", 8, 0.5, 4, "ibias", "ibias", "vdd", "vdd"),
    "xpm": ("p", 8, 0.5, 4, "nbias", "ibias", "vdd", "vdd"),
    "xnd": ("n", 2, 1, 1, "nbias", "nbias", "vss", "vss"),
    "xnt": ("n", 8, 1, 4, "tail", "nbias", "vss", "vss"),
    # input switches
    "xgate_p.xn": ("nl", 0.42, 0.5, 1, "plate_p", "sample", "sp", "vss"),
    "xgate_p.xp": ("p", 0.42, 0.15, 1, "plate_p", "sample_b", "sp", "vdd"),
    "xgate_n.xn": ("nl", 0.42, 0.5, 1, "plate_n", "sample", "sn", "vss"),
    "xgate_n.xp": ("p", 0.42, 0.15, 1, "plate_n", "sample_b", "sn", "vdd"),
    "xzp": ("nl", 0.42, 0.5, 1, "plate_p", "park", "vcm", "vss"),
    "xzn": ("nl", 0.42, 0.5, 1, "plate_n", "park", "vcm", "vss"),
    # preamplifier, each input device in two halves
    "xa1a": ("n", 6, 0.5, 2, "out_n", "gate_p", "tail", "vss"),
    "xa1b": ("n", 6, 0.5, 2, "out_n", "gate_p", "tail", "vss"),
    "xa2a": ("n", 6, 0.5, 2, "out_p", "gate_n", "tail", "vss"),
    "xa2b": ("n", 6, 0.5, 2, "out_p", "gate_n", "tail", "vss"),
    "xzap": ("p", 0.42, 0.15, 1, "gate_p", "track", "out_n", "vdd"),
    "xzan": ("p", 0.42, 0.15, 1, "gate_n", "track", "out_p", "vdd"),
    # regenerative latch
    "xlt": ("n", 1, 0.15, 1, "latch_tail", "strobe", "vss", "vss"),
    "xli1": ("n", 4, 0.5, 2, "node_p", "out_p", "latch_tail", "vss"),
    "xli2": ("n", 4, 0.5, 2, "node_n", "out_n", "latch_tail", "vss"),
    "xln1": ("n", 1, 0.5, 1, "set_b", "reset_b", "node_p", "vss"),
    "xln2": ("n", 1, 0.5, 1, "reset_b", "set_b", "node_n", "vss"),
    "xlp1": ("p", 2, 0.15, 1, "set_b", "reset_b", "vdd", "vdd"),
    "xlp2": ("p", 2, 0.15, 1, "reset_b", "set_b", "vdd", "vdd"),
    "xlr1": ("p", 0.5, 0.15, 1, "set_b", "strobe", "vdd", "vdd"),
    "xlr2": ("p", 0.5, 0.15, 1, "reset_b", "strobe", "vdd", "vdd"),
    "xlr3": ("p", 0.5, 0.15, 1, "node_p", "strobe", "vdd", "vdd"),
    "xlr4": ("p", 0.5, 0.15, 1, "node_n", "strobe", "vdd", "vdd"),
    # SR latch and output inverters
    "xbs_n": ("nl", 1, 0.5, 1, "set", "set_b", "vss", "vss"),
    "xbs_p": ("p", 0.42, 0.5, 1, "set", "set_b", "vdd", "vdd"),
    "xbr_n": ("nl", 1, 0.5, 1, "reset", "reset_b", "vss", "vss"),
    "xbr_p": ("p", 0.42, 0.5, 1, "reset", "reset_b", "vdd", "vdd"),
    "xsd_p1": ("p", 2, 0.15, 1, "d_mid", "reset", "vdd", "vdd"),
    "xsd_p2": ("p", 2, 0.15, 1, "d", "db", "d_mid", "vdd"),
    "xsd_n1": ("n", 1, 0.15, 1, "d", "reset", "vss", "vss"),
    "xsd_n2": ("n", 1, 0.15, 1, "d", "db", "vss", "vss"),
    "xsb_p1": ("p", 2, 0.15, 1, "db_mid", "set", "vdd", "vdd"),
    "xsb_p2": ("p", 2, 0.15, 1, "db", "d", "db_mid", "vdd"),
    "xsb_n1": ("n", 1, 0.15, 1, "db", "set", "vss", "vss"),
    "xsb_n2": ("n", 1, 0.15, 1, "db", "d", "vss", "vss"),
    # clocks
    "xc1n": ("n", 1, 0.15, 1, "strobe", "ps", "vss", "vss"),
    "xc1p": ("p", 2, 0.15, 1, "strobe", "ps", "vdd", "vdd"),
    "xc2n": ("n", 0.42, 2, 1, "delay_1", "strobe", "vss", "vss"),
    "xc2p": ("p", 0.42, 2, 1, "delay_1", "strobe", "vdd", "vdd"),
    "xc3n": ("n", 0.42, 2, 1, "delay_2", "delay_1", "vss", "vss"),
    "xc3p": ("p", 0.42, 2, 1, "delay_2", "delay_1", "vdd", "vdd"),
    "xc4n": ("n", 0.42, 2, 1, "track", "delay_2", "vss", "vss"),
    "xc4p": ("p", 0.42, 2, 1, "track", "delay_2", "vdd", "vdd"),
    "xc5n": ("n", 0.42, 0.15, 1, "track_b", "track", "vss", "vss"),
    "xc5p": ("p", 0.84, 0.15, 1, "track_b", "track", "vdd", "vdd"),
    # non-overlap
    "xo1p1": ("p", 0.84, 0.15, 1, "sample_x", "track_b", "vdd", "vdd"),
    "xo1p2": ("p", 0.84, 0.15, 1, "sample", "park", "sample_x", "vdd"),
    "xo1n1": ("n", 0.42, 0.15, 1, "sample", "track_b", "vss", "vss"),
    "xo1n2": ("n", 0.42, 0.15, 1, "sample", "park", "vss", "vss"),
    "xo2p1": ("p", 0.84, 0.15, 1, "park_x", "track", "vdd", "vdd"),
    "xo2p2": ("p", 0.84, 0.15, 1, "park", "sample", "park_x", "vdd"),
    "xo2n1": ("n", 0.42, 0.15, 1, "park", "track", "vss", "vss"),
    "xo2n2": ("n", 0.42, 0.15, 1, "park", "sample", "vss", "vss"),
    "xo3n": ("n", 0.42, 0.15, 1, "sample_b", "sample", "vss", "vss"),
    "xo3p": ("p", 0.84, 0.15, 1, "sample_b", "sample", "vdd", "vdd"),
}
DUMMIES = {"xa1a", "xa1b", "xa2a", "xa2b"}

# Partners drawn as mirror images about the axis
PARTNERS = [("xgate_p.xn", "xgate_n.xn"), ("xgate_p.xp", "xgate_n.xp"), ("xzp", "xzn"), ("xa1a", "xa2a"),
            ("xa2b", "xa1b"), ("xzap", "xzan"), ("xli1", "xli2"), ("xln1", "xln2"), ("xlp1", "xlp2"),
            ("xlr1", "xlr2"), ("xlr3", "xlr4"), ("xbs_n", "xbr_n"), ("xbs_p", "xbr_p"), ("xsd_n1", "xsb_n1"),
            ("xsd_n2", "xsb_n2"), ("xsd_p1", "xsb_p1"), ("xsd_p2", "xsb_p2")]
PARTNER = dict(PARTNERS)
NET_PARTNER = {"sp": "sn", "plate_p": "plate_n", "gate_p": "gate_n", "out_p": "out_n", "node_p": "node_n",
               "set_b": "reset_b", "set": "reset", "d": "db", "d_mid": "db_mid"}
NET_PARTNER.update({value: key for key, value in NET_PARTNER.items()})

# FLOORPLAN
# From the bottom edge: track bands and rows of devices. A row is (left extras, half, centre, right
# extras[, gap]): the centre sits on the axis, the half runs out from it to the left and its partners
# to the right, and the extras run on beyond. The preamplifier quad is xa1a and xa2a under xa2b and
# xa1b. A band lists its met3 tracks from the bottom. A net with tracks in two bands gets a link
# riser between them.
WIDE_GAP = 2.0          # latch and output rows, room for the risers that pass between their cells
STACK = [
    ("band", ["vcm", "sp", "sn"]),
    ("row", (["xo3n", "xo2n2", "xo2n1", "xo1n2", "xo1n1"], ["xzp", "xgate_p.xn"], [], ["xc3n", "xc2n", "xc4n", "xc5n"])),
    ("band", ["sample", "sample_b", "park", "sp", "sn", "delay_1", "delay_2"]),
    ("row", (["xo3p", "xo2p2", "xo2p1", "xo1p2", "xo1p1"], ["xgate_p.xp"], [], ["xc3p", "xc2p", "xc4p", "xc5p"])),
    ("band", ["plate_p", "plate_n", "sample_x", "park_x", "track_b"]),
    ("caps", None),
    ("band", ["gate_p", "gate_n"]),
    ("row", (["xnd"], ["xa1a"], [], ["xnt"])),
    ("band", ["tail"]),
    ("row", ([], ["xa2b"], [], [])),
    ("band", ["out_n", "out_p"]),
    ("row", (["xpd"], ["xzap"], [], ["xpm"])),
    ("band", ["ibias", "nbias", "track"]),
    ("resistors", None),
    ("band", ["latch_tail", "node_p", "node_n"]),
    ("row", ([], ["xli1", "xln1"], ["xlt"], [], WIDE_GAP)),
    ("band", ["strobe", "node_p", "node_n", "set_b", "reset_b"]),
    ("row", ([], ["xlr3", "xlp1", "xlr1"], [], [], WIDE_GAP)),
    ("band", ["set", "reset", "set_b", "reset_b"]),
    ("row", ([], ["xbs_n", "xsd_n1", "xsd_n2"], [], ["xc1n"], WIDE_GAP)),
    ("band", ["d", "db"]),
    ("row", ([], ["xbs_p", "xsd_p1", "xsd_p2"], [], ["xc1p"], WIDE_GAP)),
    ("band", ["d_mid", "db_mid", "ps"]),
]

WIDTH = 50.0
SUPPLY_STRAP = 1.2      # met3, vss on the left edge and vdd on the right
RAIL_END = 0.1
GAP = 1.0               # cell to cell in a row
EXTRA_GAP = 2.0         # left of the matched devices, a lane for the risers through the row

# LOAD RESISTORS
# Four poly strips lying across the cell, a dummy on each side of xl1 and xl2. The vdd heads face the
# vdd strap. Each dummy has both heads on vdd, so it is a shorted device that LVS drops.
RES_WIDTH = 0.69
RES_LENGTH = 40
RES_MODEL = "res_high_po_0p69"
RES_LEFT = 2.64
RES_SPACE = 0.84        # rpm to rpm
RESISTORS = [None, ("xl1", "out_n"), ("xl2", "out_p"), None]

# COUPLING CAPACITORS
# xcp left of the axis and xcn right of it. The bottom plate (gate side) reaches its riser through a
# met3 tab on its top edge, and the top plate (switch side) leaves on met4 to a drop between the two.
CAP_SIDE = 5.0
CAP_GAP = 5.6           # capm to capm, room for both drops
CAP_CLEARANCE = 1.8     # capm to met3 of another net, 1.2 from the bottom plate
CAP_MARGIN = 1.3        # bottom plate to the tracks
CAPS = [("xcp", "plate_p", "gate_p", -1), ("xcn", "plate_n", "gate_n", 1)]
TAB = 0.8
DROP = 0.8

# PORTS
# x from the axis. sp, sn and vcm face the stage below; the clock, bias and decisions leave at the top.
BOTTOM_PORTS = {"sp": -3.27, "vcm": 0.0, "sn": 3.27}
TOP_PORTS = {"ibias": -14.0, "d": -3.0, "db": 3.0, "ps": 20.0}
PROBED = ["gate_p", "gate_n", "out_p", "out_n", "plate_p", "plate_n", "strobe", "track", "set_b", "reset_b"]

# WIRING
# Every terminal rises on a met2 line to the nearest met3 track of its net. A gate takes one of its two
# pads, and a strap, head or plate tab any point along it. The point is the one nearest the
# terminal's centre whose line keeps the met2 spacing to every other net, found by stepping out along
# the pad. A terminal and its mirror image (partner devices, partner nets) take mirrored points, so
# the two halves of the preamplifier and the latch see the same wiring. The search stops with an
# error where no point is free.
TRACK = 0.4             # met3
TRACK_PITCH = 0.7
BAND_MARGIN = 0.5
LINE = 0.3              # met2 riser
PORT_LINE = 0.4
MET2_SPACE = 0.15
PLATE_KEEP = 0.3        # risers of other nets off the bottom plates
LANDING = 0.32          # via1 pad along a strap
VIA2_LANDING = 0.6
STUB = 0.8
EDGE_KEEP = 2.0         # risers stay clear of the supply straps and their stacks
STEP = 0.05


def snap(value):
    return round(value * 200) / 200


def dbox(left, bottom, right, top):
    return db.DBox(snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))


class Comparator:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("comparator")
        self.axis = WIDTH / 2
        self.terminals = []     # (order, net, layer, [(low x, high x, y, box)], preferred x, track y)
        self.rails = []         # (net, met1 box)
        self.track_y = {}       # net -> [y of each of its tracks]
        self.obstacles = []     # (net, None, box, True) kept free of other nets' risers
        self.risers = []        # (net, x, track y)
        self.metal2 = []        # (net, x, box, is a landing) of the risers drawn
        self.committed = []     # risers to draw
        self.pins = {}

    def shape(self, name, box):
        box = dbox(box.left, box.bottom, box.right, box.top)
        self.cell.shapes(layer(self.layout, name)).insert(box)
        return box

    def place(self, child, trans):
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    # ROWS

    def row_items(self, spec):
        left, half, centre, right = spec[:4]
        items = [(name, False) for name in reversed(left)]
        items += [(name, False) for name in reversed(half)] + [(name, False) for name in centre]
        items += [(PARTNER[name], True) for name in half] + [(name, False) for name in right]
        return items

    def row(self, spec, y):
        left, half, centre, right = spec[:4]
        gap = spec[4] if len(spec) > 4 else GAP
        items = self.row_items(spec)
        made = []
        for name, flip in items:
            kind, w, l, fingers, drain, gate, source, body = DEVICES[name]
            child, terms = devices.mosfet(self.layout, KINDS[kind], w, l, fingers, gate="top",
                                          dummies=name in DUMMIES, tie=source == body)
            made.append((name, flip, child, terms, child.dbbox().width()))

        # x from the axis outwards, so that partners sit exactly opposite
        count_left = len(left) + len(half)
        centre_items = made[count_left:count_left + len(centre)]
        centre_width = sum(item[4] for item in centre_items) + gap * max(0, len(centre_items) - 1)
        xs = {}
        x = self.axis - centre_width / 2
        for index, item in enumerate(centre_items):
            xs[count_left + index] = snap(x)
            x += item[4] + gap
        inner = centre_width / 2 + (gap if centre_items else gap / 2)
        x = self.axis - inner
        for index in range(count_left - 1, -1, -1):
            x -= made[index][4]
            xs[index] = snap(x)
            x -= EXTRA_GAP if index == len(left) else gap
        x = self.axis + inner
        for index in range(count_left + len(centre), len(made)):
            xs[index] = snap(x)
            x += made[index][4] + gap

        height = max(item[2].dbbox().height() for item in made)
        taps = []
        for index, (name, flip, child, terms, width) in enumerate(made):
            x = xs[index]
            if x < SUPPLY_STRAP + 0.3 or x + width > WIDTH - SUPPLY_STRAP - 0.3:
                raise RuntimeError(f"{name} at x = {x:.2f} leaves the cell")
            trans = db.DTrans(db.DTrans.M90, db.DVector(x + width, y)) if flip else db.DTrans(db.DVector(x, y))
            self.place(child, trans)
            moved = {key: box.transformed(trans) for key, box in terms.items() if box is not None}
            taps.append(moved["b"])
            self.add_device(name, moved)
        if len({(round(box.bottom, 3), round(box.top, 3)) for box in taps}) != 1:
            raise RuntimeError(f"the taps of the row at y = {y:.2f} are not in line")
        kind = DEVICES[made[0][0]][0]
        net = "vdd" if kind == "p" else "vss"
        rail = self.shape("met1", db.DBox(RAIL_END, taps[0].bottom, WIDTH - RAIL_END, taps[0].top))
        self.rails.append((net, rail))
        if kind == "p":
            self.well(y, y + height)
        return height

    def add_device(self, name, pads):
        kind, w, l, fingers, drain, gate, source, body = DEVICES[name]
        gates = [pads["g"], pads["g_right"]]
        self.terminal(gate, "met1", [self.pad_range(box, fixed=True) for box in gates], order=1)
        self.terminal(drain, "met1", [self.pad_range(pads["d"])], order=2)
        if source != body:
            self.terminal(source, "met1", [self.pad_range(pads["s"])], order=2)

    @staticmethod
    def pad_range(box, fixed=False):
        if fixed:
            centre = box.center().x
            return (centre, centre, box.center().y, box)
        return (box.left + LANDING / 2, box.right - LANDING / 2, box.center().y, box)

    def terminal(self, net, name, ranges, order, preferred=None):
        if net in ("vdd", "vss"):
            return
        if preferred is None:
            preferred = (ranges[0][0] + ranges[0][1]) / 2
        self.terminals.append((order, net, name, ranges, preferred, None))

    def well(self, bottom, top):
        """One nwell over the row, closing the gaps between the cells' own wells."""
        well = layer(self.layout, "nwell")
        region = db.Region()
        for instance in self.cell.each_inst():
            child = self.layout.cell(instance.cell_index)
            shapes = db.Region(child.begin_shapes_rec(well)).transformed(instance.cplx_trans)
            region += shapes & db.Region(db.Box(0, round(bottom * 1000), round(WIDTH * 1000), round(top * 1000)))
        region.merge()
        self.cell.shapes(well).insert(region.sized(640).sized(-640) - region)

    # BANDS

    def band(self, nets, y):
        for index, net in enumerate(nets):
            self.track_y.setdefault(net, []).append(snap(y + BAND_MARGIN + TRACK / 2 + index * TRACK_PITCH))
        return 2 * BAND_MARGIN + max(0, len(nets) * TRACK_PITCH - (TRACK_PITCH - TRACK))

    # LOAD RESISTORS

    def resistors(self, y):
        strip, heads = devices.res_high_po(self.layout, RES_WIDTH, RES_LENGTH, RES_MODEL)
        length, width = strip.dbbox().height(), strip.dbbox().width()
        for index, entry in enumerate(RESISTORS):
            bottom = y + index * (width + RES_SPACE)
            trans = db.DTrans(db.DTrans.R90, db.DVector(RES_LEFT + length, bottom))
            self.place(strip, trans)
            low, high = sorted((box.transformed(trans) for box in heads.values()), key=lambda box: box.left)
            supply = self.shape("met1", db.DBox(high.left, high.bottom, WIDTH - RAIL_END, high.top))
            self.rails.append(("vdd", supply))
            if entry is None:
                self.shape("met1", db.DBox(low.left, low.bottom, high.right, low.top))
            else:
                self.terminal(entry[1], "met1", [self.pad_range(low)], order=1)
        return len(RESISTORS) * width + (len(RESISTORS) - 1) * RES_SPACE

    # COUPLING CAPACITORS

    def capacitors(self, y):
        unit, plates = devices.mim(self.layout, CAP_SIDE)
        margin = -plates["bottom"].bottom
        bottom = y + margin + CAP_MARGIN
        for name, top_net, bottom_net, side in CAPS:
            inner = CAP_GAP / 2
            x = self.axis + inner if side > 0 else self.axis - inner - CAP_SIDE
            self.place(unit, db.DTrans(db.DVector(x, bottom)))
            plate = plates["bottom"].moved(db.DVector(x, bottom))
            centre_y = bottom + CAP_SIDE / 2

            # bottom plate up to band above
            tab = self.shape("met3", db.DBox(plate.center().x - TAB / 2, plate.top - TAB / 2, plate.center().x + TAB / 2,
                                             plate.top + TAB))
            self.terminal(bottom_net, "met3", [(tab.center().x, tab.center().x, plate.top + TAB / 2, tab)], order=0)
            self.obstacles.append((bottom_net, None, db.DBox(plate.left - PLATE_KEEP, plate.bottom, plate.right + PLATE_KEEP,
                                                             tab.top), True))

            # top plate to a drop between the capacitors
            capm_edge = x if side > 0 else x + CAP_SIDE
            drop_x = capm_edge - side * (CAP_CLEARANCE + DROP / 2)
            top = plates["top"].moved(db.DVector(x, bottom))
            strap_inner = top.left if side > 0 else top.right
            self.shape("met4", db.DBox(strap_inner, centre_y - DROP / 2, drop_x - side * DROP / 2, centre_y + DROP / 2))
            drop = devices.via_stack(self.layout, self.cell, db.DBox(drop_x - DROP / 2, centre_y - DROP / 2,
                                                                     drop_x + DROP / 2, centre_y + DROP / 2), "met3", "met4")
            self.terminal(top_net, "met3", [(drop_x, drop_x, centre_y, drop)], order=0)
        return CAP_SIDE + 2 * margin + 2 * CAP_MARGIN + TAB

    # RISERS

    def free(self, net, x, shapes):
        """No met2 of another net within spacing. Risers of one net either overlap along their lines,
        with their landings apart, or keep the spacing, so that no notch, hole or split cut is left."""
        for other, other_x, box, landing in self.obstacles + self.metal2:
            if other == net and (other_x is None or abs(other_x - x) < 1e-6):
                continue
            close = other == net and abs(other_x - x) <= LINE
            for key, shape in shapes.items():
                if close and not (landing and key != "line"):
                    continue
                if shape.enlarged(MET2_SPACE, MET2_SPACE).overlaps(box):
                    return False
        return True

    def riser_shapes(self, net, name, x, y, track, box):
        """met2 of one riser: the line, the via2 landing on the track and the landing on the terminal."""
        if name == "port":
            line = db.DBox(x - PORT_LINE / 2, min(y, track - TRACK / 2), x + PORT_LINE / 2, max(y, track + TRACK / 2))
        else:
            line = db.DBox(x - LINE / 2, min(y, track) - TRACK / 2, x + LINE / 2, max(y, track) + TRACK / 2)
        shapes = {"line": line}
        on_track = db.DBox(x - VIA2_LANDING / 2, track - TRACK / 2, x + VIA2_LANDING / 2, track + TRACK / 2)
        if not self.shared(net, x, on_track):
            shapes["track"] = on_track
        if name == "met1":
            shapes["end"] = db.DBox(x - LANDING / 2, min(box.bottom, y - 0.16), x + LANDING / 2, max(box.top, y + 0.16))
        elif name in ("met3", "link"):
            shapes["end"] = db.DBox(x - VIA2_LANDING / 2, y - TRACK / 2, x + VIA2_LANDING / 2, y + TRACK / 2)
        return shapes

    def shared(self, net, x, landing):
        """A landing of the same net on this track within a line width, whose line this riser joins."""
        return any(other == net and is_landing and 0 < abs(other_x - x) <= LINE and box.overlaps(landing)
                   for other, other_x, box, is_landing in self.metal2)

    def candidates(self, ranges, preferred):
        options = []
        for low, high, y, box in ranges:
            low, high = max(low, EDGE_KEEP), min(high, WIDTH - EDGE_KEEP)
            if low > high:
                continue
            start = min(max(snap(preferred), low), high)
            steps = int((high - low) / STEP) + 1
            for step in range(steps + 1):
                for x in (start - step * STEP, start + step * STEP):
                    if low - 1e-6 <= x <= high + 1e-6:
                        options.append((abs(x - preferred) + (0 if box is ranges[0][3] else 1e-3), snap(x), y, box))
        return sorted(options, key=lambda option: option[0])

    def nearest(self, net, y):
        return min(self.track_y[net], key=lambda track: abs(track - y))

    def links(self):
        """A riser anywhere between each two tracks of a net, near the middle of its terminals."""
        for net, ys in self.track_y.items():
            xs = [(low + high) / 2 for _, other, _, ranges, _, _ in self.terminals if other == net for low, high, _, _ in ranges]
            centre = sum(xs) / len(xs)
            for low, high in zip(sorted(ys), sorted(ys)[1:]):
                self.terminals.append((3, net, "link", [(EDGE_KEEP, WIDTH - EDGE_KEEP, low, None)], centre, high))

    def partners(self):
        """Each terminal's mirror image about the axis: the terminal of the partner net at the same
        height over the mirrored x ranges (links: the link of the partner net)."""
        def key(item):
            order, net, name, ranges, _, _ = item
            spans = sorted((round(low, 3), round(high, 3)) for low, high, _, _ in ranges)
            return order, net, name, tuple(spans), None if name == "link" else round(ranges[0][2], 3)

        def mirrored(item):
            order, net, name, ranges, preferred, track = item
            flipped = [(2 * self.axis - high, 2 * self.axis - low, y, box) for low, high, y, box in ranges]
            return key((order, NET_PARTNER.get(net, net), name, flipped, preferred, track))

        index = {}
        for number, item in enumerate(self.terminals):
            index.setdefault(key(item), []).append(number)
        pairs = {}
        for number, item in enumerate(self.terminals):
            if number in pairs:
                continue
            for other in index.get(mirrored(item), []):
                if other != number and other not in pairs:
                    pairs[number], pairs[other] = other, number
                    break
        return pairs

    def route(self):
        self.terminals = [item[:5] + (self.nearest(item[1], item[3][0][2]),) for item in self.terminals]
        self.links()
        pairs = self.partners()

        # fixed risers first, then the longest
        def rank(number):
            order, net, _, ranges, _, track = self.terminals[number]
            return order, -abs(track - ranges[0][2])

        routed = set()
        for number in sorted(range(len(self.terminals)), key=rank):
            if number in routed:
                continue
            order, net, name, ranges, preferred, track = self.terminals[number]
            partner = pairs.get(number)
            for _, x, y, box in self.candidates(ranges, preferred):
                shapes = self.riser_shapes(net, name, x, y, track, box)
                if not self.free(net, x, shapes):
                    continue
                if partner is None:
                    break
                mirror = self.mirror_riser(partner, x)
                if mirror is None:
                    continue
                self.commit(net, name, x, y, track, box, shapes)
                other = self.terminals[partner]
                mirror_shapes = self.riser_shapes(other[1], other[2], *mirror[:4])
                if abs(mirror[0] - x) < 1e-6 or self.free(other[1], mirror[0], mirror_shapes):
                    if abs(mirror[0] - x) > 1e-6:
                        self.commit(other[1], other[2], *mirror[:4], mirror_shapes)
                    routed.add(partner)
                    break
                self.uncommit(len(shapes))
            else:
                y = ranges[0][2]
                blockers = sorted({(other, round(box.center().x, 2), round(box.bottom, 2), round(box.top, 2)) for other, _, box, _
                                   in self.metal2 + self.obstacles
                                   if box.bottom < max(y, track) and min(y, track) < box.top
                                   and any(low - 1 < box.right and box.left < high + 1 for low, high, _, _ in ranges)})
                raise RuntimeError(f"no free riser for {net} from y = {y:.2f} at x "
                                   f"{[(round(item[0], 2), round(item[1], 2)) for item in ranges]}: {blockers}")
            if partner is None:
                self.commit(net, name, x, y, track, box, shapes)
            routed.add(number)
        for net, name, x, y, track, box, shapes in self.committed:
            self.draw_riser(net, name, x, y, track, box, shapes)

    def mirror_riser(self, number, x):
        """(x, y, track, box) of terminal number at the mirror image of x, if its ranges hold it."""
        _, _, _, ranges, _, track = self.terminals[number]
        target = snap(2 * self.axis - x)
        for low, high, y, box in ranges:
            if max(low, EDGE_KEEP) - 1e-6 <= target <= min(high, WIDTH - EDGE_KEEP) + 1e-6:
                return target, y, track, box
        return None

    def commit(self, net, name, x, y, track, box, shapes):
        self.metal2.extend((net, x, shape, key != "line") for key, shape in shapes.items())
        self.committed.append((net, name, x, y, track, box, shapes))

    def uncommit(self, count):
        del self.metal2[-count:]
        self.committed.pop()

    def draw_riser(self, net, name, x, y, track, box, shapes):
        self.risers.append((net, x, track))
        self.shape("met2", shapes["line"])
        if "track" in shapes:
            devices.via_stack(self.layout, self.cell, shapes["track"], "met2", "met3")
        if name == "met1":
            devices.via_stack(self.layout, self.cell, db.DBox(x - LANDING / 2, box.bottom, x + LANDING / 2, box.top),
                              "met1", "met2")
        elif name in ("met3", "link"):
            devices.via_stack(self.layout, self.cell, shapes["end"], "met2", "met3")
        if name == "link":
            self.risers.append((net, x, y))

    def tracks(self):
        spans = {}
        for net, x, y in self.risers:
            spans.setdefault((net, y), []).append(x)
        boxes = {}
        for (net, y), xs in spans.items():
            boxes[net] = self.shape("met3", db.DBox(min(xs) - VIA2_LANDING / 2, y - TRACK / 2,
                                                    max(xs) + VIA2_LANDING / 2, y + TRACK / 2))
        return boxes

    # PORTS

    def ports(self, height):
        stubs = []
        for net, offset in BOTTOM_PORTS.items():
            x = snap(self.axis + offset)
            self.terminal(net, "port", [(x, x, 0.0, None)], order=-1)
            stubs.append((net, db.DBox(x - PORT_LINE / 2, 0, x + PORT_LINE / 2, STUB)))
        for net, offset in TOP_PORTS.items():
            x = snap(self.axis + offset)
            self.terminal(net, "port", [(x, x, height, None)], order=-1)
            stubs.append((net, db.DBox(x - PORT_LINE / 2, height - STUB, x + PORT_LINE / 2, height)))
        return stubs

    # SUPPLIES

    def supplies(self, height):
        straps = {"vss": (0, SUPPLY_STRAP), "vdd": (WIDTH - SUPPLY_STRAP, WIDTH)}
        for net, (left, right) in straps.items():
            strap = self.shape("met3", db.DBox(left, 0, right, height))
            label(self.layout, self.cell, "met3", strap, net)
            self.pins[net] = [("met3", strap)]
        for net, rail in self.rails:
            left, right = straps[net]
            devices.via_stack(self.layout, self.cell, db.DBox(left + 0.1, rail.bottom, right - 0.1, rail.top), "met1", "met3")

    def draw(self):
        y = 0.0
        for kind, spec in STACK:
            if kind == "band":
                y += self.band(spec, y)
            elif kind == "row":
                y += self.row(spec, y)
            elif kind == "caps":
                y += self.capacitors(y)
            else:
                y += self.resistors(y)
        height = snap(y)
        stubs = self.ports(height)
        self.route()
        tracks = self.tracks()
        for net, stub in stubs:
            self.shape("met2", stub)
            label(self.layout, self.cell, "met2", stub, net)
            self.pins[net] = [("met2", stub)]
        for net in PROBED:
            label(self.layout, self.cell, "met3", tracks[net], net)
        self.supplies(height)
        return self.cell, self.pins


def draw(layout):
    """Draw the comparator in layout (dbu 0.001). Returns (cell, pins), pins: net -> [(layer, db.DBox um)]."""
    return Comparator(layout).draw()


if __name__ == "__main__":
    script(draw, __doc__)
