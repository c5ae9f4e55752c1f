import sys

import klayout.db as db

import devices
from layers import label, layer, write_block

WIDTH = 58.12           # as the capacitor array, so the top pins can line up with its stubs
MARGIN = 1.0

# DEVICES
# Each row lists its left half, and the right half is its mirror image with p and n swapped.
# name, (kind, w, l, fingers), drain, gate, source
INSAMPLER_N = ("nfet_01v8_lvt", 12, 1, 2)
INSAMPLER_P = ("pfet_01v8", 12, 0.15, 4)
SWITCH_ROW = [
    ("Xfb.XMNP", INSAMPLER_N, "fp", "psd_b", "outp"),
    ("Xauxf.XMNP", INSAMPLER_N, "fp", "selaux", "auxp"),
    ("Xinsf.XMNP", INSAMPLER_N, "fp", "selin", "inp"),
    ("Xauxs.XMNP", INSAMPLER_N, "sp", "selaux", "auxp"),
    ("Xinss.XMNP", INSAMPLER_N, "sp", "selin", "inp"),
    ("XMTP", ("nfet_01v8_lvt", 2, 0.15, 1), "topp", "ps", "vtop"),
]
GATE_ROW = [
    ("Xfb.XMPP", INSAMPLER_P, "fp", "psd", "outp"),
    ("Xauxf.XMPP", INSAMPLER_P, "fp", "selaux_b", "auxp"),
    ("Xinsf.XMPP", INSAMPLER_P, "fp", "selin_b", "inp"),
    ("Xauxs.XMPP", INSAMPLER_P, "sp", "selaux_b", "auxp"),
    ("Xinss.XMPP", INSAMPLER_P, "sp", "selin_b", "inp"),
    ("XMIPSELIN", ("pfet_01v8", 2, 0.15, 1), "selin_b", "selin", "vdd"),
]
REFERENCE_ROW = [
    ("XMZFP", ("nfet_01v8_lvt", 4, 0.15, 2), "fp", "zero", "vcm"),
    ("XMZSP", ("nfet_01v8_lvt", 4, 0.15, 2), "sp", "zero", "vcm"),
    ("XMDPP", ("nfet_01v8_lvt", 10, 0.15, 4), "sp", "dacp", "vrefp"),
    ("XMDNP", ("nfet_01v8_lvt", 10, 0.15, 4), "sp", "dacn", "vrefn"),
    ("XMINSELIN", ("nfet_01v8", 1, 0.15, 1), "selin_b", "selin", "vss"),
]
# The selaux inverter sits in the middle, and the psd inverter takes the mirror place of the selin one.
CENTRE = {"gate": ("XMIPSELAUX", ("pfet_01v8", 2, 0.15, 1), "selaux_b", "selaux", "vdd"),
          "reference": ("XMINSELAUX", ("nfet_01v8", 1, 0.15, 1), "selaux_b", "selaux", "vss")}
PSD = {"gate": ("XMIPPSD", ("pfet_01v8", 2, 0.15, 1), "psd_b", "psd", "vdd"),
       "reference": ("XMINPSD", ("nfet_01v8", 1, 0.15, 1), "psd_b", "psd", "vss")}
# The reference switches keep their decision input: XMDPP (sp, dacp, vrefp) faces XMDPN (sn, dacp, vrefn).
MIRROR = {"sp": "sn", "fp": "fn", "topp": "topn", "inp": "inn", "auxp": "auxn", "outp": "outn",
          "vrefp": "vrefn", "XMNP": "XMNN", "XMPP": "XMPN", "XMZFP": "XMZFN", "XMZSP": "XMZSN",
          "XMDPP": "XMDPN", "XMDNP": "XMDNN", "XMTP": "XMTN"}
MIRROR.update({value: key for key, value in MIRROR.items()})

# NETS
TOP_TRACKS = ["fp", "sp", "sn", "fn"]
BOTTOM_TRACKS = ["selin_b", "selaux_b", "psd_b", "selin", "selaux", "psd", "zero", "ps", "dacp", "dacn",
                 "vcm", "vtop", "inp", "inn", "auxp", "auxn", "vrefp", "vrefn", "outp", "outn"]
# x of the pins, which mdac.py joins to the array and the OTA
BOTTOM_PIN_X = {"selin": 3.5, "selaux": 5.4, "psd": 8.8, "zero": 10.7, "ps": 15.5, "dacp": 18.7, "dacn": 21.7,
                "vcm": 25.7, "vtop": 29.1, "inp": 32.4, "inn": 35.8, "auxp": 40.1, "auxn": 42.6, "vrefp": 46.0,
                "vrefn": 49.4, "outp": 52.7, "outn": 56.1}
TOP_PIN_X = {"sp": 22.3, "fp": 25.0, "fn": 33.1, "sn": 35.8, "outp": 21.2, "outn": 37.0}
TOP_PLATE_X = {"topp": 27.7, "topn": 30.5}   # straight up from the drain

# WIRING
TRACK = 0.4             # met3
TRACK_PITCH = 0.7
LINE = 0.3              # met2
LANDING = 0.32          # via1 pad along a strap
VIA2_LANDING = 0.6      # gives met3 its minimum area on a 0.4 track
STUB = 1.0
ROW_GAP = 1.0
LANE_SPACE = 0.3        # met3 lanes to the track bands

# ROUTES
# Every terminal rises on met2 straight to the track of its net. Only the left half and the centre are
# listed, and each device of the right half takes the mirror image of its partner.
PARTNER = {"XMINPSD": "XMINSELIN", "XMIPPSD": "XMIPSELIN"}
# strap risers off the strap centre, in um
OFFSET = {
    ("XMZFP", "s"): -0.1, ("XMZSP", "s"): -0.1, ("XMINSELIN", "d"): 0.1,
    ("Xfb.XMPP", "s"): 1.2, ("Xfb.XMPP", "d"): 0.2, ("Xauxf.XMPP", "s"): 0.6, ("Xauxf.XMPP", "d"): 0.1,
    ("Xinsf.XMPP", "s"): -0.2, ("Xinsf.XMPP", "d"): -0.2, ("Xauxs.XMPP", "s"): 0.6, ("Xinss.XMPP", "s"): 0.8,
    ("XMIPSELIN", "d"): -0.6,
    ("Xfb.XMNP", "s"): 1.0, ("Xauxf.XMNP", "s"): 1.8, ("Xauxf.XMNP", "d"): 0.4, ("Xinsf.XMNP", "s"): 0.2,
    ("Xinsf.XMNP", "d"): 0.2, ("Xauxs.XMNP", "s"): 1.3, ("Xauxs.XMNP", "d"): -0.1, ("Xinss.XMNP", "s"): -0.6,
}
# gates taken from the pad on the far side of the device
RIGHT_GATE = {"XMZFP", "XMZSP", "XMDPP", "XMINSELIN", "Xauxf.XMPP", "Xinss.XMPP", "XMIPSELIN", "Xfb.XMNP"}
# Risers that step aside on a met3 lane below their pad (lane index, step in um), to clear a bottom pin or
# a riser from the row above.
JOGS = {
    ("XMZFP", "g"): (5, -0.6), ("XMZSP", "g"): (5, -0.6), ("Xauxf.XMPP", "s"): (9, 1.7),
    ("Xauxs.XMPP", "s"): (9, 1.8), ("XMIPSELIN", "d"): (13, -0.8), ("XMTP", "g"): (22, -0.6),
    "outp": (0, -0.6),
}


def snap(value):
    return round(value * 200) / 200


def on_grid(value):
    """Riser x on a 0.1 um grid."""
    return round(round(value / 0.1) * 0.1, 3)


def mirror_name(name):
    prefix, _, suffix = name.rpartition(".")
    return (prefix + "." if prefix else "") + MIRROR.get(suffix, suffix)


def mirrored(device):
    name, size, drain, gate, source = device
    return mirror_name(name), size, MIRROR.get(drain, drain), MIRROR.get(gate, gate), MIRROR.get(source, source)


def spread(widths, left, right):
    """x of each item, spread with equal gaps over [left, right]."""
    gap = (right - left - sum(widths)) / (len(widths) - 1) if len(widths) > 1 else 0
    positions, x = [], left
    for width in widths:
        positions.append(snap(x))
        x += width + gap
    return positions


def draw(layout):
    cell = layout.create_cell("switches")
    placed = []
    pins = {}

    def pin(name, box, net):
        label(layout, cell, name, box, net)
        pins.setdefault(net, []).append((name, box))

    def shape(name, box):
        box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        cell.shapes(layer(layout, name)).insert(box)
        return box

    def make(device):
        _, (kind, w, l, fingers), _, _, _ = device
        return devices.mosfet(layout, kind, w, l, fingers=fingers, gate="top")

    # ROWS
    bottom_track_y = {net: STUB + TRACK / 2 + index * TRACK_PITCH for index, net in enumerate(reversed(BOTTOM_TRACKS))}
    band_top = STUB + len(BOTTOM_TRACKS) * TRACK_PITCH - (TRACK_PITCH - TRACK)
    y = snap(band_top + ROW_GAP)
    rails = []
    for row, (name, left_half) in enumerate((("reference", REFERENCE_ROW), ("gate", GATE_ROW), ("switch", SWITCH_ROW))):
        right_half = [mirrored(device) for device in reversed(left_half)]
        if name in PSD:
            right_half[0] = PSD[name]
        items = left_half + ([CENTRE[name]] if name in CENTRE else []) + right_half
        cells = [make(device) for device in items]
        positions = spread([child.dbbox().width() for child, _ in cells], MARGIN, WIDTH - MARGIN)
        height = max(child.dbbox().height() for child, _ in cells)
        taps = []
        for index, (device, (child, pads)) in enumerate(zip(items, cells)):
            flip = index >= len(items) - len(right_half)
            width = child.dbbox().width()
            trans = db.DTrans(db.DTrans.M90, positions[index] + width, y) if flip else db.DTrans(positions[index], y)
            cell.insert(db.DCellInstArray(child.cell_index(), trans))
            moved = {key: box.transformed(trans) for key, box in pads.items() if box is not None}
            placed.append((device, moved, row))
            taps.append(moved["b"])
        bottom, top = min(tap.bottom for tap in taps), max(tap.top for tap in taps)
        net = "vdd" if name == "gate" else "vss"
        rails.append((net, shape("met1", db.DBox(0, bottom, WIDTH, top))))
        y = snap(y + height + ROW_GAP)
    top_track_y = {net: y + TRACK / 2 + index * TRACK_PITCH for index, net in enumerate(TOP_TRACKS)}
    height = snap(y + len(TOP_TRACKS) * TRACK_PITCH - (TRACK_PITCH - TRACK) + STUB)

    # WELL OF THE GATE ROW
    wells = db.Region()
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        wells += db.Region(child.begin_shapes_rec(layer(layout, "nwell"))).transformed(instance.cplx_trans)
    shape("nwell", wells.bbox().to_dtype(layout.dbu))

    # SOURCES TO THE RAILS
    for (_, _, _, _, source), pads, _ in placed:
        if source in ("vdd", "vss"):
            strap, tap = pads["s"], pads["b"]
            shape("met1", db.DBox(strap.left, tap.top - 0.05, strap.right, strap.bottom + 0.05))

    # RAILS
    # Both vss rails meet on met2 at each end of the block.
    vss = [box for net, box in rails if net == "vss"]
    ties = [db.DBox(x - LINE / 2, vss[0].bottom, x + LINE / 2, vss[-1].top) for x in (0.3, WIDTH - 0.3)]
    for line in ties:
        cell.shapes(layer(layout, "met2")).insert(line)
        for rail in (vss[0], vss[-1]):
            devices.via_stack(layout, cell, db.DBox(line.left, rail.bottom, line.right, rail.top), "met1", "met2")

    # RISERS
    spans = {}

    def line(x, low, high):
        shape("met2", db.DBox(x - LINE / 2, min(low, high), x + LINE / 2, max(low, high)))

    def via2(x, y):
        box = db.DBox(x - VIA2_LANDING / 2, y - TRACK / 2, x + VIA2_LANDING / 2, y + TRACK / 2)
        devices.via_stack(layout, cell, box, "met2", "met3")
        return box

    def to_track(net, x, y, jog=None):
        if jog is not None:
            lane, step = snap(band_top + LANE_SPACE + TRACK / 2 + jog[0] * TRACK_PITCH), jog[1]
            line(x, y, lane)
            shape("met3", via2(x, lane) + via2(x + step, lane))
            x, y = on_grid(x + step), lane
        track_y = (top_track_y if net in top_track_y else bottom_track_y)[net]
        line(x, y, track_y)
        via2(x, track_y)
        spans.setdefault(net, []).append(x)

    stubs = []
    for (name, _, drain, gate, source), pads, _ in placed:
        # right half as its partner, mirrored
        sign = -1 if pads["g"].center().x > pads["g_right"].center().x else 1
        if sign < 0:
            name = PARTNER.get(name) or mirror_name(name)
        for key, net in (("g", gate), ("s", source), ("d", drain)):
            if net in ("vdd", "vss"):
                continue
            if key == "g":
                landing = pads["g_right" if name in RIGHT_GATE else "g"]
                x = on_grid(landing.center().x)
            else:
                pad = pads[key]
                x = on_grid(pad.center().x + sign * OFFSET.get((name, key), 0))
                x = TOP_PLATE_X.get(net, x)
                landing = db.DBox(x - LANDING / 2, pad.bottom, x + LANDING / 2, pad.top)
            devices.via_stack(layout, cell, landing, "met1", "met2")
            y = landing.center().y
            if net in TOP_PLATE_X:
                line(x, y, height)
                stubs.append((net, db.DBox(x - LINE / 2, height - STUB, x + LINE / 2, height)))
                continue
            jog = JOGS.get((name, key))
            to_track(net, x, y, jog and (jog[0], sign * jog[1]))

    # PINS TO THE TRACKS
    for net, x in BOTTOM_PIN_X.items():
        to_track(net, x, 0)
        stubs.append((net, db.DBox(x - LINE / 2, 0, x + LINE / 2, STUB)))
    for net, x in TOP_PIN_X.items():
        stubs.append((net, db.DBox(x - LINE / 2, height - STUB, x + LINE / 2, height)))
        to_track(net, x, height, JOGS.get(net))

    # TRACKS
    for net, xs in spans.items():
        y = (top_track_y if net in top_track_y else bottom_track_y)[net]
        shape("met3", db.DBox(min(xs) - VIA2_LANDING / 2, y - TRACK / 2, max(xs) + VIA2_LANDING / 2, y + TRACK / 2))

    # PINS
    for net, stub in stubs:
        pin("met2", stub, net)
    for net, rail in rails:
        pin("met1", rail, net)
    return cell, pins


if __name__ == "__main__":
    write_block(draw, sys.argv[1] if len(sys.argv) > 1 else "switches.gds")
