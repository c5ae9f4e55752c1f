import klayout.db as db

from layers import layer

# Every coordinate below is in nm (dbu 0.001) and stays on the 5 nm grid.
GRID = 5

# DEVICE RULES
SOURCE_DRAIN = 500      # diffusion on each side of a gate
CONTACT = 170           # licon and mcon
LICON_SPACE = 170
MCON_SPACE = 190
DIFF_ENCLOSURE = 60     # licon in diff, along the finger
LI_END = 80             # li1 past the last licon, one direction
MET1_SIDE = 30          # met1 around mcon
MET1_END = 60
ENDCAP = 130            # gate poly past diff
POLY_LICON = 50         # poly around licon
POLY_LICON_END = 80
NPC_LICON = 100
GATE_CONTACT_GAP = 260  # diff edge to poly licon: licon.14 and psdm.5a + licon.9
IMPLANT = 125
IMPLANT_SPACE = 380
NWELL = 180
NWELL_WIDTH = 840
LVTN = 180
TAP_ENCLOSURE = 120
MET1_SPACE = 140
MET1_AREA = 83000       # nm2

KINDS = {
    "nfet_01v8": ("nsdm", "psdm", None),
    "nfet_01v8_lvt": ("nsdm", "psdm", "lvtn"),
    "pfet_01v8": ("psdm", "nsdm", "nwell"),
}

# cut layer, size, space, (side, end) enclosure by the metal below and by the one above
CUTS = {
    ("li1", "met1"): ("mcon", 170, 190, (0, 0), (30, 60)),
    ("met1", "met2"): ("via", 150, 170, (55, 85), (55, 85)),
    ("met2", "met3"): ("via2", 200, 200, (40, 85), (65, 65)),
    ("met3", "met4"): ("via3", 200, 200, (60, 90), (65, 65)),
    ("met4", "met5"): ("via4", 800, 800, (190, 190), (310, 310)),
}
METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
MIN_WIDTH = {"li1": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300, "met5": 1600}
MIN_AREA = {"li1": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000, "met5": 4000000}


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return (value // GRID) * GRID


def snap_up(value):
    return -((-value) // GRID) * GRID


def um(box):
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def box_nm(box):
    return db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))


class Drawing:
    """Rectangles by layer name, in nm, inserted into a cell at the end."""

    def __init__(self):
        self.rects = []

    def add(self, name, left, bottom, right, top):
        box = db.Box(left, bottom, right, top)
        self.rects.append((name, box))
        return box

    def bbox(self):
        box = db.Box()
        for _, rect in self.rects:
            box += rect
        return box

    def insert(self, layout, cell, shift=db.Trans()):
        for name, rect in self.rects:
            cell.shapes(layer(layout, name)).insert(rect.transformed(shift))


def _row(start, stop, size, space):
    """Positions of as many cuts as fit in [start, stop], centred on the grid."""
    count = max(1, (stop - start + space) // (size + space))
    used = count * size + (count - 1) * space
    first = snap(start + (stop - start - used) // 2)
    return [first + index * (size + space) for index in range(count)]


def _cut_array(drawing, name, box, size, space):
    for x in _row(box.left, box.right, size, space):
        for y in _row(box.bottom, box.top, size, space):
            drawing.add(name, x, y, x + size, y + size)


# VIA STACK

def _stack(drawing, box, bottom, top):
    """Metal on every level from bottom to top over box (grown to hold one cut), cuts between them."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pairs = list(zip(levels, levels[1:]))
    along_x = box.width() >= box.height()

    def margins(pair):
        _, _, _, below, above = CUTS[pair]
        side, end = max(below[0], above[0]), max(below[1], above[1])
        return (end, side) if along_x else (side, end)

    need_x = max([MIN_WIDTH[name] for name in levels] + [CUTS[pair][1] + 2 * margins(pair)[0] for pair in pairs])
    need_y = max([MIN_WIDTH[name] for name in levels] + [CUTS[pair][1] + 2 * margins(pair)[1] for pair in pairs])
    left, bottom_y, right, top_y = box.left, box.bottom, box.right, box.top
    if right - left < need_x:
        grow = snap_up((need_x - (right - left) + 1) // 2)
        left, right = left - grow, right + grow
    if top_y - bottom_y < need_y:
        grow = snap_up((need_y - (top_y - bottom_y) + 1) // 2)
        bottom_y, top_y = bottom_y - grow, top_y + grow
    area = max(MIN_AREA[name] for name in levels)
    if (right - left) * (top_y - bottom_y) < area:
        if along_x:
            grow = snap_up((area // (top_y - bottom_y) - (right - left)) // 2 + GRID)
            left, right = left - grow, right + grow
        else:
            grow = snap_up((area // (right - left) - (top_y - bottom_y)) // 2 + GRID)
            bottom_y, top_y = bottom_y - grow, top_y + grow
    metal = db.Box(left, bottom_y, right, top_y)
    for name in levels:
        drawing.add(name, left, bottom_y, right, top_y)
    for pair in pairs:
        cut, size, space, _, _ = CUTS[pair]
        margin_x, margin_y = margins(pair)
        _cut_array(drawing, cut, metal.enlarged(-margin_x, -margin_y), size, space)
    return metal


def via_stack(layout, cell, box, bottom, top):
    """Contacts from layer bottom to top (li1, met1 ... met5) filling box (db.DBox, um).

    Metal is drawn on every level between them over box, grown where one cut or the minimum
    area would not fit. Returns the metal box as a db.DBox.
    """
    drawing = Drawing()
    corners = [GRID * round(nm(value) / GRID) for value in (box.left, box.bottom, box.right, box.top)]
    metal = _stack(drawing, db.Box(*corners), bottom, top)
    drawing.insert(layout, cell)
    return um(metal)


# TAPS

def _tap_strip(drawing, left, bottom, right, kind):
    """Horizontal body tap from left to right with its bottom edge at bottom: li1, mcon, met1.

    kind is "ptap" or "ntap". Returns (tap box, met1 box).
    """
    height = CONTACT + 2 * TAP_ENCLOSURE
    tap = drawing.add("tap", left, bottom, right, bottom + height)
    licons = db.Box(left + TAP_ENCLOSURE, bottom + TAP_ENCLOSURE, right - TAP_ENCLOSURE, bottom + TAP_ENCLOSURE + CONTACT)
    _cut_array(drawing, "licon", licons, CONTACT, LICON_SPACE)
    drawing.add("li1", licons.left - LI_END, licons.bottom, licons.right + LI_END, licons.top)
    mcons = db.Box(licons.left, licons.bottom, licons.right, licons.top)
    _cut_array(drawing, "mcon", mcons, CONTACT, MCON_SPACE)
    metal = drawing.add("met1", licons.left - MET1_END, licons.bottom - MET1_END, licons.right + MET1_END, licons.top + MET1_END)
    drawing.add("psdm" if kind == "ptap" else "nsdm", *_coords(tap.enlarged(IMPLANT, IMPLANT)))
    return tap, metal


def tap(layout, cell, box, kind):
    """Body tap 0.41 um tall along the bottom edge of box (db.DBox, um), with its implant, licons,
    li1, mcons and met1.

    kind: "ptap" (p+ in the substrate) or "ntap" (n+ in an nwell of its own, which merges with any
    other). Returns the met1 strip as a db.DBox.
    """
    drawing = Drawing()
    left, bottom, right = nm(box.left), nm(box.bottom), nm(box.right)
    _, metal = _tap_strip(drawing, left, bottom, right, kind)
    if kind == "ntap":
        margin = max(NWELL, snap_up((NWELL_WIDTH - CONTACT - 2 * TAP_ENCLOSURE + 1) // 2))
        drawing.add("nwell", left - NWELL, bottom - margin, right + NWELL, bottom + CONTACT + 2 * TAP_ENCLOSURE + margin)
    drawing.insert(layout, cell)
    return um(metal)


# MOSFET

def _name(*parts):
    return "_".join(str(part).replace(".", "p") for part in parts)


def mosfet(layout, kind, w, l, fingers=1, gate="bottom", dummies=False, body=True, strap=0.4, tie=False):
    """Multi-finger MOSFET as its own cell.

    kind: "nfet_01v8", "nfet_01v8_lvt" or "pfet_01v8". w is the total width in um, split in
    fingers equal fingers on the 5 nm grid, and l the gate length in um. Fingers are vertical
    and alternate source, drain, source from the left.
    gate: side of the contacted poly bar that joins the gates, "bottom", "top" or "both". Its li1
    strip ends in a met1 pad past each end of the diffusion. The drain strap runs beyond the gate
    bar and the source strap on the other side, both on met1 over the full width of the cell.
    dummies: one more finger at each end, its gate and both diffusions tied to the outer column.
    body: a tap strip beyond the source strap (p+ for nfet, n+ for pfet), inside the pfet nwell.
    strap: strap width in um. tie: join the source strap to the body tap on met1.

    Returns (cell, terminals), terminals {"d", "s", "g", "g_right", "b"} -> db.DBox (um) of met1
    in the cell's coordinates, lower left corner at the origin: the straps, the left and right
    gate pads and the tap strip (None without body). "g_li" is the li1 strip along the gate bar.
    """
    implant, tap_implant, marker = KINDS[kind]
    width, length, strap_width = nm(w), nm(l), nm(strap)
    finger = width // fingers
    if finger * fingers != width or finger % GRID:
        raise ValueError(f"{kind} w={w} does not split in {fingers} fingers on the grid")
    if finger < 420:
        raise ValueError(f"{kind} finger width {finger / 1000} um is under 0.42 um")
    if gate not in ("bottom", "top", "both"):
        raise ValueError(f"gate side {gate!r}")
    if dummies and gate == "both":
        raise ValueError("dummy fingers take the side opposite the gate bar")

    drawing = Drawing()
    extra = 1 if dummies else 0
    columns = fingers + 1 + 2 * extra
    pitch = SOURCE_DRAIN + length
    span = columns * SOURCE_DRAIN + (columns - 1) * length
    drawing.add("diff", 0, 0, span, finger)

    def net_of(column):
        inner = min(max(column, extra), extra + fingers)
        return "s" if (inner - extra) % 2 == 0 else "d"

    # SOURCE AND DRAIN COLUMNS
    licon_rows = _row(DIFF_ENCLOSURE, finger - DIFF_ENCLOSURE, CONTACT, LICON_SPACE)
    li_bottom, li_top = licon_rows[0] - LI_END, licon_rows[-1] + CONTACT + LI_END
    mcon_rows = _row(li_bottom, li_top, CONTACT, MCON_SPACE)
    metal_bottom, metal_top = mcon_rows[0] - MET1_END, mcon_rows[-1] + CONTACT + MET1_END
    centres = [SOURCE_DRAIN // 2 + column * pitch for column in range(columns)]
    half = CONTACT // 2
    for centre in centres:
        for y in licon_rows:
            drawing.add("licon", centre - half, y, centre + half, y + CONTACT)
        drawing.add("li1", centre - half, li_bottom, centre + half, li_top)
        for y in mcon_rows:
            drawing.add("mcon", centre - half, y, centre + half, y + CONTACT)

    # GATE BARS
    # A top gate is drawn as a bottom one and mirrored at the end.
    top_gate = gate == "both"
    real = [SOURCE_DRAIN + (extra + index) * pitch for index in range(fingers)]
    bar_left, bar_right = real[0], real[-1] + length
    if bar_right - bar_left < CONTACT + 2 * POLY_LICON:
        grow = snap_up((CONTACT + 2 * POLY_LICON - (bar_right - bar_left)) // 2)
        bar_left, bar_right = bar_left - grow, bar_right + grow
    pad_width = max(CONTACT + 2 * 100, snap_up(MET1_AREA // (CONTACT + 2 * MET1_END) + GRID))
    pad_left = centres[0] - half - MET1_SIDE - MET1_SPACE - pad_width
    pad_right = centres[-1] + half + MET1_SIDE + MET1_SPACE
    gate_pads = []
    gate_strips = []

    def gate_bar(licon_bottom):
        drawing.add("poly", bar_left, licon_bottom - POLY_LICON_END, bar_right, licon_bottom + CONTACT + POLY_LICON_END)
        licons = _row(bar_left + POLY_LICON, bar_right - POLY_LICON, CONTACT, LICON_SPACE)
        for x in licons:
            drawing.add("licon", x, licon_bottom, x + CONTACT, licon_bottom + CONTACT)
        drawing.add("npc", licons[0] - NPC_LICON, licon_bottom - NPC_LICON, licons[-1] + CONTACT + NPC_LICON,
                    licon_bottom + CONTACT + NPC_LICON)
        gate_strips.append(drawing.add("li1", pad_left + MET1_END - LI_END, licon_bottom,
                                       pad_right + MET1_END + CONTACT + LI_END, licon_bottom + CONTACT))
        for left in (pad_left, pad_right):
            drawing.add("mcon", left + MET1_END, licon_bottom, left + MET1_END + CONTACT, licon_bottom + CONTACT)
            gate_pads.append(drawing.add("met1", left, licon_bottom - MET1_END, left + pad_width,
                                         licon_bottom + CONTACT + MET1_END))

    bottom_licon = -GATE_CONTACT_GAP - CONTACT
    top_licon = finger + GATE_CONTACT_GAP
    gate_bar(bottom_licon)
    finger_top = finger + ENDCAP
    if top_gate:
        gate_bar(top_licon)
        finger_top = top_licon + CONTACT
    for x in real:
        drawing.add("poly", x, bottom_licon, x + length, finger_top)

    # DUMMY FINGERS
    if dummies:
        for index, outer in ((0, 0), (columns - 2, columns - 1)):
            x = SOURCE_DRAIN + index * pitch
            centre = x + length // 2
            licon_left = snap(centre - half)
            pad = max(length, CONTACT + 2 * POLY_LICON)
            pad_x = snap(centre - pad // 2)
            drawing.add("poly", x, -ENDCAP, x + length, top_licon + CONTACT)
            drawing.add("poly", pad_x, top_licon - POLY_LICON_END, pad_x + pad, top_licon + CONTACT + POLY_LICON_END)
            drawing.add("licon", licon_left, top_licon, licon_left + CONTACT, top_licon + CONTACT)
            drawing.add("npc", licon_left - NPC_LICON, top_licon - NPC_LICON, licon_left + CONTACT + NPC_LICON,
                        top_licon + CONTACT + NPC_LICON)
            column = centres[outer]
            drawing.add("li1", min(column - half, licon_left - LI_END), top_licon,
                        max(column + half, licon_left + CONTACT + LI_END), top_licon + CONTACT)
            drawing.add("li1", column - half, li_bottom, column + half, top_licon + CONTACT)

    # STRAPS
    # The drain strap passes under the gate pads, so it sits one pad and one space below the gate bar.
    drain_top = bottom_licon - MET1_END - MET1_SPACE
    source_bottom = top_licon + CONTACT + MET1_END + MET1_SPACE if top_gate else metal_top + MET1_SPACE
    terminals = {}
    for net, (low, high) in (("s", (source_bottom, source_bottom + strap_width)), ("d", (drain_top - strap_width, drain_top))):
        mine = [centre for column, centre in enumerate(centres) if net_of(column) == net]
        for centre in mine:
            drawing.add("met1", centre - half - MET1_SIDE, min(low, metal_bottom), centre + half + MET1_SIDE, max(high, metal_top))
        terminals[net] = drawing.add("met1", pad_left, low, pad_right + pad_width, high)

    # IMPLANTS, WELL AND BODY
    diff = db.Box(0, 0, span, finger)
    drawing.add(implant, *_coords(diff.enlarged(IMPLANT, IMPLANT)))
    if marker == "lvtn":
        drawing.add("lvtn", *_coords(diff.enlarged(LVTN, LVTN)))
    terminals["b"] = None
    well = [diff.enlarged(NWELL, NWELL)]
    if body:
        tap_bottom = max(source_bottom + strap_width + MET1_SPACE - TAP_ENCLOSURE + MET1_END,
                         finger + 2 * IMPLANT + IMPLANT_SPACE)
        if dummies or top_gate:
            tap_bottom = max(tap_bottom, top_licon + CONTACT + GATE_CONTACT_GAP)
        tap_box, metal = _tap_strip(drawing, 0, tap_bottom, span, "ptap" if tap_implant == "psdm" else "ntap")
        terminals["b"] = metal
        if tie:
            source = terminals["s"]
            drawing.add("met1", max(source.left, metal.left), source.top, min(source.right, metal.right), metal.bottom)
        well.append(tap_box.enlarged(NWELL, NWELL))
    if marker == "nwell":
        box = db.Box()
        for part in well:
            box += part
        drawing.add("nwell", *_coords(box))

    # ORIGIN AT THE LOWER LEFT
    name = _name(kind, "w", w, "l", l, "f", fingers, gate, "d" if dummies else "", "b" if body else "", "t" if tie else "", "s", strap)
    flip = db.Trans(db.Trans.M0 if gate == "top" else db.Trans.R0)
    box = drawing.bbox().transformed(flip)
    shift = db.Trans(db.Vector(-box.left, -box.bottom)) * flip
    result = {key: (um(box.transformed(shift)) if box is not None else None) for key, box in terminals.items()}
    result["g"], result["g_right"] = um(gate_pads[0].transformed(shift)), um(gate_pads[1].transformed(shift))
    result["g_li"] = um(gate_strips[0].transformed(shift))
    if layout.has_cell(name):
        return layout.cell(name), result
    cell = layout.create_cell(name)
    drawing.insert(layout, cell, shift)
    return cell, result


# MIM CAPACITOR

MIM_PLATE = 500         # met3 bottom plate past capm
MIM_INSET = 300         # met4 top plate inside capm
MIM_CUT_PITCH = 1000
VIA3 = 200


def mim(layout, side):
    """sky130_fd_pr__cap_mim_m3_1 with a square capm of side um, as its own cell.

    Returns (cell, terminals) with terminals {"top" (met4), "bottom" (met3)} -> db.DBox in um,
    the lower left corner of capm at the origin.
    """
    size = nm(side)
    drawing = Drawing()
    drawing.add("capm", 0, 0, size, size)
    bottom = drawing.add("met3", -MIM_PLATE, -MIM_PLATE, size + MIM_PLATE, size + MIM_PLATE)
    top = drawing.add("met4", MIM_INSET, MIM_INSET, size - MIM_INSET, size - MIM_INSET)
    enclosure = CUTS[("met3", "met4")][4][0]
    count = (size - 2 * (MIM_INSET + enclosure) - VIA3) // MIM_CUT_PITCH + 1
    first = snap((size - (count - 1) * MIM_CUT_PITCH - VIA3) // 2)
    for i in range(count):
        for j in range(count):
            x, y = first + i * MIM_CUT_PITCH, first + j * MIM_CUT_PITCH
            drawing.add("via3", x, y, x + VIA3, y + VIA3)
    result = {"top": um(top), "bottom": um(bottom)}
    name = _name("cap_mim_m3_1", side)
    if layout.has_cell(name):
        return layout.cell(name), result
    cell = layout.create_cell(name)
    drawing.insert(layout, cell)
    return cell, result


def _coords(box):
    return box.left, box.bottom, box.right, box.top


# RESISTOR

def res_high_po(layout, w, l, model="res_high_po"):
    """sky130_fd_pr__res_high_po of width w and body length l (um), drawn vertically as its own cell.

    Each head holds as many 0.19 x 2.0 licon slots as fit across the poly at a 0.52 space.
    Returns (cell, terminals) with terminals {"a" (bottom head), "b" (top head)} -> db.DBox of the
    met1 pads in um, lower left corner of the cell at the origin.
    """
    body, width, head = nm(l), nm(w), 2160
    slot, slot_width, slot_space = 2000, 190, 520
    drawing = Drawing()
    total = body + 2 * head
    drawing.add("poly", 0, 0, width, total)
    drawing.add("poly_res", 0, head, width, head + body)
    drawing.add("psdm", -IMPLANT, -IMPLANT, width + IMPLANT, total + IMPLANT)
    drawing.add("npc", -95, -95, width + 95, total + 95)
    rpm_side = max((1270 - width) // 2, 200)
    drawing.add("rpm", -rpm_side, -200, width + rpm_side, total + 200)
    terminals = {}
    half = CONTACT // 2
    slots = (width + 100 - slot_width) // (slot_width + slot_space) + 1
    first = snap((width - slots * slot_width - (slots - 1) * slot_space) // 2)
    for key, start in (("a", (head - slot) // 2), ("b", head + body + (head - slot) // 2)):
        for index in range(slots):
            x = first + index * (slot_width + slot_space)
            drawing.add("licon", x, start, x + slot_width, start + slot)
        drawing.add("li1", 0, start - LI_END, width, start + slot + LI_END)
        centre = snap(width // 2)
        mcons = db.Box(centre - half, start, centre + half, start + slot)
        _cut_array(drawing, "mcon", mcons, CONTACT, MCON_SPACE)
        rows = _row(start, start + slot, CONTACT, MCON_SPACE)
        terminals[key] = drawing.add("met1", centre - half - MET1_END, rows[0] - MET1_END,
                                     centre + half + MET1_END, rows[-1] + CONTACT + MET1_END)
    name = _name(model, "w", w, "l", l)
    shift = db.Trans(db.Vector(-drawing.bbox().left, -drawing.bbox().bottom))
    result = {key: um(box.transformed(shift)) for key, box in terminals.items()}
    if layout.has_cell(name):
        return layout.cell(name), result
    cell = layout.create_cell(name)
    drawing.insert(layout, cell, shift)
    return cell, result


def res_high_po_0p35(layout, l):
    """sky130_fd_pr__res_high_po_0p35 with body length l (um); see res_high_po."""
    return res_high_po(layout, 0.35, l, "res_high_po_0p35")
