#!/usr/bin/env python3
"""Draw the bias of cells/bias.spice.

usage: bias.py OUT.gds
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices  # noqa: E402
from layers import label, layer  # noqa: E402

KINDS = {"n": "nfet_01v8", "p": "pfet_01v8"}

# DEVICES
# name: kind, w, l, fingers, drain, gate, source, body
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
# The mirror row on top: every unit of the mirrors interdigitated with a dummy at each end, the unit
# in the middle of the quad and each output pair about the middle.
MIRROR_ROW = ["dummy", "xn_ota_a1", "xn_cmp_a", "xn_ota_a2", "xn_sink1", "xn_quad1", "xn_quad2", "xn_unit",
              "xn_quad3", "xn_quad4", "xn_sink2", "xn_ota_b2", "xn_cmp_b", "xn_ota_b1", "dummy"]
# Below the channel, NMOS on the vss side and PMOS on the vdd side, the PMOS pair in its middle.
DEVICE_ROW = ["xn_sense", "xn_kick", "xn_off", "xn_sense_off", "xn_top_off", "xpd_inv_n", "xn_replica",
              "xn_follow1", "xn_follow2",
              "xpd_inv_p", "xp_weak_en", "xp_weak", "xp_off", "xp_ota_a_off", "xp_cmp_a_off", "xp_mirror",
              "xp_diode", "xp_top", "xp_cmp_b_off", "xp_ota_b_off"]

# Channel tracks from the mirror row down
TRACKS = ["degen", "vbp", "vbn", "iota_a", "icmp_a", "icmp_b", "iota_b", "vtop", "vgate", "sense",
          "weak_supply", "pd_b", "pd", "vdd", "vss"]

# Ports off the supplies: (net, device whose terminal the stub rises from or passes, terminal, edge)
PORTS = [("iota_a", "xn_ota_a1", "d", "top"), ("icmp_a", "xn_cmp_a", "d", "top"),
         ("iota_b", "xn_ota_b1", "d", "top"), ("icmp_b", "xn_cmp_b", "d", "top"),
         ("vtop", "xn_follow1", "s", "bottom"), ("pd", "xp_weak", None, "bottom")]
PROBED = ["vbn", "vbp", "degen"]

# WIRING (nm)
GAP = 600               # cell to cell in a row
WELL_GAP = 1600         # NMOS to PMOS
STRAP = 1200            # met3 supply straps
EDGE = 2400             # strap inner edge to the first cell
WIRE = 280              # met2 riser
PORT_WIRE = 400         # met2 port stub
SPACE = 140
TRACK = 300
TRACK_PITCH = 500
TRACK_MARGIN = 400
VIA = 150
VIA_END = 160
STEP = 420              # riser pitch when one moves aside
RES_PITCH = 2240        # rpm width and spacing
RES_ROW_GAP = 1200
MARGIN = 800            # top and bottom rows to the edges
VREF_SHIFT = 700        # the vref riser beside the degen riser


def nm(value):
    return int(round(value * 1000))


def box_nm(box):
    return db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))


def box_um(box):
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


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

    def row(self, names, x0, gate):
        """Cells of one row packed from x0. Returns [item] with x and width (nm)."""
        items, x, previous = [], x0, None
        for index, name in enumerate(names):
            kind, w, l, fingers = DEVICES[name][:4]
            cell, terms = devices.mosfet(self.layout, KINDS[kind], w, l, fingers, gate=gate,
                                         tie=DEVICES[name][6] == DEVICES[name][7])
            if previous is not None:
                x += WELL_GAP if kind != previous else GAP
            width, height = nm(cell.dbbox().width()), nm(cell.dbbox().height())
            items.append({"name": name, "index": index, "cell": cell, "terms": terms, "kind": kind, "x": x,
                          "width": width, "height": height})
            x += width
            previous = kind
        return items

    def terminal(self, item, key):
        return box_nm(item["terms"][key]).moved(item["x"], item["y"])

    def place(self, items):
        for item in items:
            trans = db.DTrans(db.DVector(item["x"] / 1000, item["y"] / 1000))
            self.cell.insert(db.DCellInstArray(item["cell"].cell_index(), trans))

    # RISERS

    def clear(self, net, box):
        grown = box.enlarged(SPACE - 1, SPACE - 1)
        return all(other == net or not grown.overlaps(shape) for other, shape in self.risers)

    def riser(self, net, x, low, high, width=WIRE, check=True):
        box = db.Box(x - width // 2, low, x + width // 2, high)
        if check and not self.clear(net, box):
            raise RuntimeError(f"the {net} riser at x = {x / 1000} meets another net")
        self.risers.append((net, box))
        self.box("met2", box)
        return box

    def via(self, net, x, y):
        half = VIA // 2
        self.box("via", db.Box(x - half, y - half, x + half, y + half))
        self.vias.append((net, x, y))

    def land(self, net, landing, fixed=False):
        """Riser from a met1 landing to the net's track, as near its centre as another net allows."""
        track = self.track_y[net]
        y = landing.center().y
        centre = landing.center().x // 5 * 5
        reach = (landing.width() - VIA) // 2 - 85
        offsets = [0] if fixed else [0] + [sign * step for step in range(STEP, max(reach, 0) + 1, STEP) for sign in (1, -1)]
        for offset in offsets:
            x = centre + offset
            box = db.Box(x - WIRE // 2, min(y, track) - VIA_END, x + WIRE // 2, max(y, track) + VIA_END)
            if self.clear(net, box):
                self.riser(net, x, box.bottom, box.top, check=False)
                self.via(net, x, y)
                self.via(net, x, track)
                return x
        raise RuntimeError(f"no room for a {net} riser from {landing}")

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

        # DEVICE ROW
        # The stack of resistors sits under the left of the row, its right pads under xn_replica, so
        # that the vref and degen risers pass up through that device.
        row = self.row(DEVICE_ROW, 0, "top")
        replica = next(item for item in row if item["name"] == "xn_replica")
        pad_x = replica["x"] + replica["width"] // 2 - 1200
        shift = max(0, left_edge + longest - pad_x)
        for item in row:
            item["x"] += shift
        pad_x += shift

        stack_top = MARGIN + len(segments) * RES_PITCH
        row_y = stack_top + RES_ROW_GAP
        for item in row:
            item["y"] = row_y
        row_top = row_y + max(item["height"] for item in row)

        # CHANNEL
        channel = row_top + TRACK_MARGIN
        self.track_y = {net: channel + (len(TRACKS) - 1 - index) * TRACK_PITCH for index, net in enumerate(TRACKS)}
        mirror_y = channel + (len(TRACKS) - 1) * TRACK_PITCH + TRACK_MARGIN

        # MIRROR ROW
        mirror = self.row(MIRROR_ROW, 0, "bottom")
        mirror_width = mirror[-1]["x"] + mirror[-1]["width"]
        row_right = row[-1]["x"] + row[-1]["width"]
        centre = max(left_edge + mirror_width // 2, (row[0]["x"] + row_right) // 2)
        for item in mirror:
            item["x"] += (centre - mirror_width // 2) // 5 * 5
            item["y"] = mirror_y
        mirror_top = mirror_y + max(item["height"] for item in mirror)
        self.right = max(row_right, mirror[-1]["x"] + mirror[-1]["width"]) + EDGE + STRAP
        self.top = mirror_top + MARGIN
        self.place(row)
        self.place(mirror)
        self.items = {item["name"]: item for item in row + mirror if item["name"] != "dummy"}

        self.draw_resistors(segments, pad_x)
        self.draw_ports()
        self.route(row, mirror)
        self.mirror_gates(mirror)
        self.draw_tracks()
        self.draw_supplies(row, mirror)
        self.wells(row)
        for net in PROBED:
            label(layout, self.cell, "met1", box_um(self.tracks[net]), net)
        return self.cell, self.pins

    def draw_resistors(self, segments, pad_x):
        """Segments lying right to left from pad_x, with their joints and the vss stubs to the strap."""
        pads = {}
        for index, (name, cell, terms, left, right) in enumerate(segments):
            length, width = nm(cell.dbbox().height()), nm(cell.dbbox().width())
            y = MARGIN + (len(segments) - 1 - index) * RES_PITCH
            right_end = pad_x + nm(terms["a"].center().y)
            trans = db.Trans(db.Trans.R90, db.Vector(right_end, y))
            self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
            a, b = (box_nm(terms[key]).transformed(trans) for key in ("a", "b"))
            if a.center().x > b.center().x:
                a, b = b, a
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
        degen, vref = pads["degen"][0], pads["vref"][0]
        x = degen.center().x // 5 * 5
        self.riser("degen", x, degen.center().y - VIA_END, self.track_y["degen"] + VIA_END)
        self.via("degen", x, degen.center().y)
        self.via("degen", x, self.track_y["degen"])
        x_vref = x + VREF_SHIFT
        self.box("met1", db.Box(vref.left, vref.bottom, x_vref + VIA // 2 + 85, vref.top))
        source = self.terminal(self.items["xn_replica"], "s")
        self.riser("vref", x_vref, vref.center().y - VIA_END, source.center().y + VIA_END)
        self.via("vref", x_vref, vref.center().y)
        self.via("vref", x_vref, source.center().y)

    def draw_ports(self):
        """Stubs of the ports from their tracks to the edge, passing the terminal named beside them."""
        for net, name, key, edge in PORTS:
            item = self.items[name]
            track = self.track_y[net]
            if key is None:
                x = (item["x"] + item["width"] // 2) // 5 * 5
            else:
                x = self.terminal(item, key).center().x // 5 * 5
                self.via(net, x, self.terminal(item, key).center().y)
            low, high = (track - VIA_END, self.top) if edge == "top" else (0, track + VIA_END)
            self.riser(net, x, low, high, width=PORT_WIRE)
            self.via(net, x, track)
            stub = db.Box(x - PORT_WIRE // 2, high - 800, x + PORT_WIRE // 2, high) if edge == "top" else \
                db.Box(x - PORT_WIRE // 2, 0, x + PORT_WIRE // 2, 800)
            label(self.layout, self.cell, "met2", box_um(stub), net)
            self.pins[net] = [("met2", box_um(stub))]

    def route(self, row, mirror):
        """Every drain, gate and untied source to its track: gate pads first, as they cannot move."""
        passed = {(name, key) for _, name, key, _ in PORTS if key}
        gates, straps = [], []
        gates.append(("vbn", [self.terminal(self.items["xn_unit"], "g")]))
        for item in row + mirror:
            if item["name"] == "dummy":
                continue
            kind, w, l, fingers, drain, gate, source, body = DEVICES[item["name"]]
            if item in row:
                gates.append((gate, [self.terminal(item, key) for key in ("g", "g_right")]))
            for net, key in ((drain, "d"), (source, "s")):
                if (item["name"], key) not in passed and (key == "d" or source != body):
                    straps.append((net, self.terminal(item, key)))
        for net, pads in gates:
            for pad in pads:
                try:
                    self.land(net, pad, fixed=True)
                    break
                except RuntimeError:
                    if pad is pads[-1]:
                        raise
        for net, strap in straps:
            if net == "vref":
                continue
            self.land(net, strap)

    def mirror_gates(self, mirror):
        """The gate pads of the mirror row joined on met1, one riser to vbn; the dummies tied to vss."""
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
            if y == self.track_y.get(net):
                xs.setdefault(net, []).append(x)
        for net in TRACKS:
            if net not in xs:
                raise RuntimeError(f"the {net} track has no riser")
            low, high = min(xs[net]) - VIA_END - 40, max(xs[net]) + VIA_END + 40
            if net == "vss":
                low = STRAP // 2
            if net == "vdd":
                high = self.right - STRAP // 2
            y = self.track_y[net]
            self.tracks[net] = self.box("met1", db.Box(low, y - TRACK // 2, high, y + TRACK // 2))
        for net, strap in (("vss", (0, STRAP)), ("vdd", (self.right - STRAP, self.right))):
            y = self.track_y[net]
            devices.via_stack(self.layout, self.cell, box_um(db.Box(strap[0], y - TRACK // 2, strap[1], y + TRACK // 2)),
                              "met1", "met3")

    def draw_supplies(self, row, mirror):
        """Tap rails of each row out to the straps: vss left, vdd right."""
        for items in (row, mirror):
            runs = []
            for item in items:
                net = DEVICES[item["name"]][7]
                box = self.terminal(item, "b")
                if runs and runs[-1][0] == net:
                    runs[-1][1].append(box)
                else:
                    runs.append((net, [box]))
            for net, boxes in runs:
                low = min(box.left for box in boxes)
                high = max(box.right for box in boxes)
                if net == "vss":
                    low = STRAP // 2
                else:
                    high = self.right - STRAP // 2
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
            if item["kind"] == "p":
                region.insert(db.Region(item["cell"].begin_shapes_rec(well)).moved(item["x"], item["y"]))
        region.merge()
        self.cell.shapes(well).insert(region.sized(640).sized(-640) - region)


def draw(layout):
    """Draw the bias in layout (dbu 0.001). Returns (cell, pins): pins maps each port to
    [(layer, db.DBox um)], met2 stubs on the top and bottom edges and the supply straps on met3."""
    return Bias(layout).draw()


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = draw(layout)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = cell.dbbox()
    print(f"bias {box.width():.2f} x {box.height():.2f} um")
    for net, shapes in sorted(pins.items()):
        print(net, " ".join(f"{name}@({shape.center().x:.2f},{shape.center().y:.2f})" for name, shape in shapes))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    main(sys.argv[1])
