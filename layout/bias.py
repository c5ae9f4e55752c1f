#!/usr/bin/env python3
"""Draw the bias of cells/bias.spice.

usage: bias.py OUT.gds
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices  # noqa: E402
from devices import box_nm, nm, um as box_um  # noqa: E402
from layers import label, layer, script  # noqa: E402

KINDS = {"n": "nfet_01v8", "p": "pfet_01v8"}

# DEVICES
# name: kind, w, l, fingers, drain, gate, source, body
# A mirror unit is one 6 um finger, as in the schematic. Two fingers of 3 um raised the extracted core
# current by 4 %, because the model's narrow-width terms then apply.
UNIT = ("n", 6, 2, 1)
DEVICES = {
    "xn_unit": UNIT + ("vbn", "vbn", "vss", "vss"),
    **{f"xn_quad{index}": UNIT + ("vbp", "vbn", "degen", "vss") for index in range(1, 5)},
    "xn_ota_a1": UNIT + ("iota_a", "vbn", "vss", "vss"),
    "xn_ota_a2": UNIT + ("iota_a", "vbn", "vss", "vss"),
    "xn_ota_b1": UNIT + ("iota_b", "vbn", "vss", "vss"),
    "xn_ota_b2": UNIT + ("iota_b", "vbn", "vss", "vss"),
    "xn_cmp_a": UNIT + ("icmp_a", "vbn", "vss", "vss"),
    "xn_cmp_b": UNIT + ("icmp_b", "vbn", "vss", "vss"),
    "xn_sink1": UNIT + ("vtop", "vbn", "vss", "vss"),
    "xn_sink2": UNIT + ("vtop", "vbn", "vss", "vss"),
    "dummy": UNIT + ("vss", "vss", "vss", "vss"),
    "xp_mirror": ("p", 12, 1, 4, "vbn", "vbp", "vdd", "vdd"),
    "xp_diode": ("p", 12, 1, 4, "vbp", "vbp", "vdd", "vdd"),
    "xp_top": ("p", 12, 1, 4, "vgate", "vbp", "vdd", "vdd"),
    "xp_weak_en": ("p", 0.42, 0.15, 1, "weak_supply", "pd", "vdd", "vdd"),
    "xp_weak": ("p", 0.42, 20, 1, "sense", "vss", "weak_supply", "vdd"),
    "xn_sense": ("n", 1, 2, 1, "sense", "vbn", "vss", "vss"),
    "xn_kick": ("n", 1, 1, 1, "vbp", "sense", "vss", "vss"),
    "xn_replica": ("n", 10, 1, 4, "vgate", "vgate", "vref", "vss"),
    "xn_follow1": ("n", 10, 1, 4, "vdd", "vgate", "vtop", "vss"),
    "xn_follow2": ("n", 10, 1, 4, "vdd", "vgate", "vtop", "vss"),
    "xpd_inv_n": ("n", 0.42, 0.15, 1, "pd_b", "pd", "vss", "vss"),
    "xpd_inv_p": ("p", 0.42, 0.15, 1, "pd_b", "pd", "vdd", "vdd"),
    "xp_off": ("p", 0.42, 0.5, 1, "vbp", "pd_b", "vdd", "vdd"),
    "xn_off": ("n", 0.42, 0.5, 1, "vbn", "pd", "vss", "vss"),
    "xn_sense_off": ("n", 0.42, 0.5, 1, "sense", "pd", "vss", "vss"),
    "xn_top_off": ("n", 0.42, 0.5, 1, "vgate", "pd", "vss", "vss"),
    "xp_ota_a_off": ("p", 0.42, 0.5, 1, "iota_a", "pd_b", "vdd", "vdd"),
    "xp_ota_b_off": ("p", 0.42, 0.5, 1, "iota_b", "pd_b", "vdd", "vdd"),
    "xp_cmp_a_off": ("p", 0.42, 0.5, 1, "icmp_a", "pd_b", "vdd", "vdd"),
    "xp_cmp_b_off": ("p", 0.42, 0.5, 1, "icmp_b", "pd_b", "vdd", "vdd"),
}

# RESISTORS
# Horizontal segments stacked from the top, right ends aligned: (name, body length, left net, right net).
# xr_top is three segments in series, joined on alternate ends.
SEGMENTS = [
    ("dummy", 24, "vss", "vss"),
    ("xr_degen", 21, "vss", "degen"),
    ("xr_top1", 24, "top_12", "vref"),
    ("xr_top2", 24, "top_12", "top_23"),
    ("xr_top3", 24, "vss", "top_23"),
    ("dummy", 24, "vss", "vss"),
]
RES_WIDTH = 1

# FLOORPLAN
# From the top: the mirror row, channel 1, the PMOS row, channel 0, the NMOS row and the resistors.
# The mirror row holds every unit of the mirrors interdigitated with a dummy at each end, the unit in
# the middle of the quad and each output pair about the middle.
MIRROR_ROW = ["dummy", "xn_ota_a1", "xn_cmp_a", "xn_ota_a2", "xn_sink1", "xn_quad1", "xn_quad2", "xn_unit",
              "xn_quad3", "xn_quad4", "xn_sink2", "xn_ota_b2", "xn_cmp_b", "xn_ota_b1", "dummy"]
PMOS_ROW = ["xpd_inv_p", "xp_weak_en", "xp_weak", "xp_off", "xp_ota_a_off", "xp_cmp_a_off", "xp_mirror",
            "xp_diode", "xp_top", "xp_cmp_b_off", "xp_ota_b_off"]
NMOS_ROW = ["xn_sense", "xn_kick", "xn_off", "xn_sense_off", "xn_top_off", "xpd_inv_n", "xn_replica",
            "xn_follow1", "xn_follow2"]

# Tracks of each channel from the top down
TRACKS = {
    1: ["degen", "vbp", "vbn", "iota_a", "icmp_a", "icmp_b", "iota_b", "vtop", "vgate", "sense",
        "weak_supply", "pd_b", "pd", "vss"],
    0: ["vbn", "vbp", "sense", "vgate", "pd_b", "pd", "vtop", "vdd"],
}
JOINS = ["vbn", "vbp", "sense", "vgate", "pd_b", "pd", "vtop"]     # across the PMOS row

# Ports off the supplies: (net, device the stub passes, terminal it lands on, edge)
PORTS = [("iota_a", "xn_ota_a1", "d", "top"), ("icmp_a", "xn_cmp_a", "d", "top"),
         ("iota_b", "xn_ota_b1", "d", "top"), ("icmp_b", "xn_cmp_b", "d", "top"),
         ("vtop", "xn_follow1", "s", "bottom"), ("pd", "xn_follow2", None, "bottom")]
PROBED = ["vbn", "vbp", "degen"]

# WIRING (nm)
GAP = 600               # cell to cell in a row
STRAP = 1200            # met3 supply straps
EDGE = 1800             # strap inner edge to the first cell
WIRE = 280              # met2 riser
PORT_WIRE = 400         # met2 port stub
PORT_LENGTH = 800
SPACE = 140
TRACK = 300
TRACK_PITCH = 500
TRACK_MARGIN = 400
VIA = 150
VIA_END = 160
PAD_END = 85            # met1 past a via, along the landing
STEP = 420              # riser pitch when one moves aside
RES_PITCH = 2240        # rpm width and spacing
RES_ROW_GAP = 1200
MARGIN = 800            # top and bottom rows to the edges


class Bias:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("bias")
        self.risers = []        # (net, box)
        self.vias = []          # (net, x, y)
        self.pins = {}

    def box(self, name, box):
        self.cell.shapes(layer(self.layout, name)).insert(box)
        return box

    # ROWS

    def row(self, names, gate):
        """Cells of one row packed from x = 0. Returns [item] with x and width (nm)."""
        items, x = [], 0
        for name in names:
            kind, w, l, fingers = DEVICES[name][:4]
            cell, terms = devices.mosfet(self.layout, KINDS[kind], w, l, fingers, gate=gate,
                                         tie=DEVICES[name][6] == DEVICES[name][7])
            width, height = nm(cell.dbbox().width()), nm(cell.dbbox().height())
            items.append({"name": name, "cell": cell, "terms": terms, "kind": kind, "x": x,
                          "width": width, "height": height})
            x += width + GAP
        return items

    @staticmethod
    def span(items):
        return items[-1]["x"] + items[-1]["width"] - items[0]["x"]

    @staticmethod
    def shift(items, dx, y=None):
        for item in items:
            item["x"] += dx
            if y is not None:
                item["y"] = y

    def terminal(self, item, key):
        return box_nm(item["terms"][key]).moved(item["x"], item["y"])

    def place(self, items):
        for item in items:
            trans = db.DTrans(db.DVector(item["x"] / 1000, item["y"] / 1000))
            self.cell.insert(db.DCellInstArray(item["cell"].cell_index(), trans))

    # RISERS

    def clear(self, net, box):
        """No met2 within the spacing, unless it is of the same net on the same axis."""
        grown = box.enlarged(SPACE, SPACE)
        return all(not grown.overlaps(shape) or (other == net and shape.center().x == box.center().x)
                   for other, shape in self.risers)

    def via(self, net, x, y):
        if (net, x, y) in self.vias:
            return
        half = VIA // 2
        self.box("via", db.Box(x - half, y - half, x + half, y + half))
        self.vias.append((net, x, y))

    def riser(self, net, xs, low, high, stops, width=WIRE):
        """A met2 riser from low to high at the first x of xs that keeps clear of other nets, with a
        via at every height in stops. Returns its box."""
        for x in xs:
            x = x // 5 * 5
            box = db.Box(x - width // 2, low, x + width // 2, high)
            if self.clear(net, box):
                self.risers.append((net, box))
                self.box("met2", box)
                for y in stops:
                    self.via(net, x, y)
                return box
        raise RuntimeError(f"no room for a {net} riser from {low / 1000} to {high / 1000} um")

    @staticmethod
    def along(landing, fixed=False):
        """Riser positions on a met1 landing, from its centre outwards."""
        centre = landing.center().x
        if fixed:
            return [centre]
        reach = (landing.width() - VIA) // 2 - PAD_END
        return [centre] + [centre + sign * step for step in range(STEP, max(reach, 0) + 1, STEP) for sign in (1, -1)]

    def land(self, net, channel, landing, fixed=False):
        """Riser from a met1 landing to the net's track, as near the landing's centre as other nets allow."""
        track = self.track_y[channel, net]
        y = landing.center().y
        self.riser(net, self.along(landing, fixed), min(y, track) - VIA_END, max(y, track) + VIA_END, [y, track])

    # DRAWING

    def draw(self):
        layout = self.layout
        left_edge = STRAP + EDGE

        # RESISTORS
        segments = []
        for name, length, left, right in SEGMENTS:
            cell, pads = devices.res_high_po(layout, RES_WIDTH, length)
            segments.append((name, cell, pads, left, right))
        longest = max(nm(cell.dbbox().height()) for _, cell, _, _, _ in segments)
        stack_top = MARGIN + len(segments) * RES_PITCH

        # ROWS
        # The resistors lie under the left of the NMOS row, their right pads under xn_replica, so that
        # the vref and degen risers pass up through that device.
        mirror, pmos, nmos = self.row(MIRROR_ROW, "bottom"), self.row(PMOS_ROW, "top"), self.row(NMOS_ROW, "top")
        replica = next(item for item in nmos if item["name"] == "xn_replica")
        pad_x = replica["x"] + replica["width"] // 2 - 1000
        inner = max(self.span(mirror), self.span(pmos), self.span(nmos))
        nmos_x = max(left_edge, left_edge + longest - pad_x)
        self.right = max(left_edge + inner, nmos_x + self.span(nmos)) + EDGE + STRAP
        middle = self.right // 2

        nmos_y = stack_top + RES_ROW_GAP
        self.shift(nmos, nmos_x, nmos_y)
        pad_x += nmos_x
        channel_0 = max(item["y"] + item["height"] for item in nmos) + TRACK_MARGIN
        self.track_y = {}
        self.place_channel(0, channel_0)
        pmos_y = channel_0 + (len(TRACKS[0]) - 1) * TRACK_PITCH + TRACK_MARGIN
        self.shift(pmos, (middle - self.span(pmos) // 2) // 5 * 5, pmos_y)
        channel_1 = max(item["y"] + item["height"] for item in pmos) + TRACK_MARGIN
        self.place_channel(1, channel_1)
        mirror_y = channel_1 + (len(TRACKS[1]) - 1) * TRACK_PITCH + TRACK_MARGIN
        self.shift(mirror, (middle - self.span(mirror) // 2) // 5 * 5, mirror_y)
        self.top = max(item["y"] + item["height"] for item in mirror) + MARGIN
        for items in (mirror, pmos, nmos):
            self.place(items)
        self.rows = {"mirror": mirror, "pmos": pmos, "nmos": nmos}
        self.items = {item["name"]: item for item in mirror + pmos + nmos if item["name"] != "dummy"}

        # WIRING
        # Gate pads cannot move, so they go first, then the ports and the wires across rows; the
        # straps take what is left.
        self.gates()
        self.draw_ports()
        self.draw_resistors(segments, pad_x)
        self.joins()
        self.straps()
        self.mirror_gates()
        self.draw_tracks()
        self.draw_supplies()
        self.wells(pmos)
        for net in PROBED:
            label(layout, self.cell, "met1", box_um(self.tracks[1, net]), net)
        return self.cell, self.pins

    def place_channel(self, channel, bottom):
        nets = TRACKS[channel]
        for index, net in enumerate(nets):
            self.track_y[channel, net] = bottom + (len(nets) - 1 - index) * TRACK_PITCH

    def channel_of(self, item):
        return 0 if item in self.rows["nmos"] else 1

    def gates(self):
        for item in self.rows["pmos"] + self.rows["nmos"]:
            gate = DEVICES[item["name"]][5]
            pads = [self.terminal(item, key) for key in ("g", "g_right")]
            self.riser_from_either(gate, self.channel_of(item), pads)
        self.land("vbn", 1, self.terminal(self.items["xn_unit"], "g"), fixed=True)

    def riser_from_either(self, net, channel, pads):
        try:
            self.land(net, channel, pads[0], fixed=True)
        except RuntimeError:
            self.land(net, channel, pads[1], fixed=True)

    def draw_ports(self):
        """Stubs of the ports from their tracks to the edge, through the terminal named beside them."""
        for net, name, key, edge in PORTS:
            item = self.items[name]
            channel = 1 if edge == "top" else 0
            track = self.track_y[channel, net]
            if key is None:
                whole = db.Box(item["x"], 0, item["x"] + item["width"], 0)
                xs, stops = self.along(whole), [track]
            else:
                landing = self.terminal(item, key)
                xs, stops = self.along(landing), [track, landing.center().y]
            low, high = (track - VIA_END, self.top) if edge == "top" else (0, track + VIA_END)
            box = self.riser(net, xs, low, high, stops, width=PORT_WIRE)
            stub = db.Box(box.left, high - PORT_LENGTH, box.right, high) if edge == "top" else \
                db.Box(box.left, 0, box.right, PORT_LENGTH)
            label(self.layout, self.cell, "met2", box_um(stub), net)
            self.pins[net] = [("met2", box_um(stub))]

    def draw_resistors(self, segments, pad_x):
        """Segments lying right to left from pad_x, with their joints and the vss stubs to the strap."""
        pads = {}
        for index, (name, cell, terms, left, right) in enumerate(segments):
            y = MARGIN + (len(segments) - 1 - index) * RES_PITCH
            trans = db.Trans(db.Trans.R90, db.Vector(pad_x + nm(terms["a"].center().y), y))
            self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
            a, b = sorted((box_nm(terms[key]).transformed(trans) for key in ("a", "b")), key=lambda box: box.left)
            pads.setdefault(left, []).append(a)
            pads.setdefault(right, []).append(b)
            if name == "dummy":
                self.box("met1", db.Box(a.left, a.bottom, b.right, a.top))

        # JOINTS
        for net in ("top_12", "top_23"):
            low, high = sorted(pads[net], key=lambda box: box.bottom)
            self.box("met1", db.Box(max(low.left, high.left), low.bottom, min(low.right, high.right), high.top))

        # VSS
        for pad in pads["vss"]:
            if pad.center().x < pad_x - 5000:
                self.box("met1", db.Box(STRAP // 2, pad.bottom, pad.right, pad.top))
                devices.via_stack(self.layout, self.cell, box_um(db.Box(0, pad.bottom, STRAP, pad.top)), "met1", "met3")

        # DEGEN AND VREF
        # Both rise from the right pads, degen to its track and vref to the source of xn_replica.
        degen, vref = pads["degen"][0], pads["vref"][0]
        track = self.track_y[1, "degen"]
        self.riser("degen", self.along(degen), degen.center().y - VIA_END, track + VIA_END, [degen.center().y, track])
        source = self.terminal(self.items["xn_replica"], "s")
        xs = [x for x in self.along(vref) if source.left + 250 < x < source.right - 250]
        self.riser("vref", xs, vref.center().y - VIA_END, source.center().y + VIA_END, [vref.center().y, source.center().y])

    def joins(self):
        """Nets of both channels joined by risers across the PMOS row, in the gaps between cells first."""
        pmos = self.rows["pmos"]
        gaps = [(left["x"] + left["width"] + right["x"]) // 2 for left, right in zip(pmos, pmos[1:])]
        xs = gaps + list(range(pmos[0]["x"], pmos[-1]["x"] + pmos[-1]["width"], STEP))
        for net in JOINS:
            low, high = self.track_y[0, net], self.track_y[1, net]
            self.riser(net, xs, low - VIA_END, high + VIA_END, [low, high])

    def straps(self):
        """Every drain and untied source to its track."""
        passed = {(name, key) for _, name, key, _ in PORTS if key}
        for item in self.rows["mirror"] + self.rows["pmos"] + self.rows["nmos"]:
            if item["name"] == "dummy":
                continue
            kind, w, l, fingers, drain, gate, source, body = DEVICES[item["name"]]
            for net, key in ((drain, "d"), (source, "s")):
                if (item["name"], key) in passed or net == "vref" or (key == "s" and source == body):
                    continue
                self.land(net, self.channel_of(item), self.terminal(item, key))

    def mirror_gates(self):
        """The gate pads of the mirror row joined on met1; the dummies tied to vss."""
        mirror = self.rows["mirror"]
        real = [item for item in mirror if item["name"] != "dummy"]
        for first, second in zip(real, real[1:]):
            right, left = self.terminal(first, "g_right"), self.terminal(second, "g")
            self.box("met1", db.Box(right.right - 10, right.bottom, left.left + 10, right.top))
        for item in mirror:
            if item["name"] != "dummy":
                continue
            drain, source = self.terminal(item, "d"), self.terminal(item, "s")
            for key in ("g", "g_right"):
                pad = self.terminal(item, key)
                self.box("met1", db.Box(pad.left, drain.bottom, pad.right, source.top))

    def draw_tracks(self):
        """Each track between its outermost vias; vss and vdd on to their straps."""
        self.tracks = {}
        xs = {}
        for net, x, y in self.vias:
            for channel in TRACKS:
                if y == self.track_y.get((channel, net)):
                    xs.setdefault((channel, net), []).append(x)
        for key, y in self.track_y.items():
            if key not in xs:
                raise RuntimeError(f"the {key[1]} track of channel {key[0]} has no riser")
            low, high = min(xs[key]) - VIA_END - 40, max(xs[key]) + VIA_END + 40
            net = key[1]
            strap = None
            if net == "vss":
                low, strap = STRAP // 2, (0, STRAP)
            if net == "vdd":
                high, strap = self.right - STRAP // 2, (self.right - STRAP, self.right)
            self.tracks[key] = self.box("met1", db.Box(low, y - TRACK // 2, high, y + TRACK // 2))
            if strap:
                devices.via_stack(self.layout, self.cell, box_um(db.Box(strap[0], y - TRACK // 2, strap[1], y + TRACK // 2)),
                                  "met1", "met3")

    def draw_supplies(self):
        """Tap rails of each row out to the straps: vss left, vdd right."""
        for items in self.rows.values():
            nets = {DEVICES[item["name"]][7] for item in items}
            if len(nets) != 1:
                raise RuntimeError(f"a row of bodies {nets}")
            net = nets.pop()
            boxes = [self.terminal(item, "b") for item in items]
            if len({(box.bottom, box.top) for box in boxes}) != 1:
                raise RuntimeError("the taps of a row are not in line")
            low = STRAP // 2 if net == "vss" else min(box.left for box in boxes)
            high = self.right - STRAP // 2 if net == "vdd" else max(box.right for box in boxes)
            rail = self.box("met1", db.Box(low, boxes[0].bottom, high, boxes[0].top))
            strap = (0, STRAP) if net == "vss" else (self.right - STRAP, self.right)
            devices.via_stack(self.layout, self.cell, box_um(db.Box(strap[0], rail.bottom, strap[1], rail.top)),
                              "met1", "met3")
        for net, (low, high) in (("vss", (0, STRAP)), ("vdd", (self.right - STRAP, self.right))):
            strap = box_um(self.box("met3", db.Box(low, 0, high, self.top)))
            label(self.layout, self.cell, "met3", strap, net)
            self.pins[net] = [("met3", strap)]

    def wells(self, row):
        """Close the gaps between the nwells of neighbouring PMOS."""
        well = layer(self.layout, "nwell")
        region = db.Region()
        for item in row:
            region.insert(db.Region(item["cell"].begin_shapes_rec(well)).moved(item["x"], item["y"]))
        region.merge()
        self.cell.shapes(well).insert(region.sized(640).sized(-640) - region)


def draw(layout):
    """Draw the bias in layout (dbu 0.001). Returns (cell, pins): pins maps each port to
    [(layer, db.DBox um)], met2 stubs on the top and bottom edges and the supply straps on met3."""
    return Bias(layout).draw()


if __name__ == "__main__":
    script(draw, __doc__)
