#!/usr/bin/env python3
"""Draw the phase and control logic of cells/ctrl.spice.

usage: ctrl.py OUT.gds
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices  # noqa: E402
from layers import label, layer, script  # noqa: E402

# GATES
# Each gate is two rows of columns read from the left, NMOS below and PMOS above, alternating a
# diffusion (a net, or "-" for none) and a gate ("net:w" or "net:w:l" in um, or "-" for no device).
# A poly column that has a device on both sides runs across the gap as one gate. Diffusion is shared
# along a row wherever two devices meet on one net. Folded devices are drawn as parallel fingers.


def inverter(a, y, wn, wp, fingers=1):
    n, p = ["vss"], ["vdd"]
    for index in range(fingers):
        n += [f"{a}:{wn / fingers:g}", y if index % 2 == 0 else "vss"]
        p += [f"{a}:{wp / fingers:g}", y if index % 2 == 0 else "vdd"]
    return " ".join(n), " ".join(p)


def latch(name, data, clock_n, clock_p, out_b, out):
    """Clocked writer into out_b, then the output inverter and its long keeper."""
    write = (f"{out_b} {clock_n}:0.84 {name}_wr_ns {data}:0.84 vss - -",
             f"- - vdd {data}:1.26 {name}_wr_ps {clock_p}:1.26 {out_b}")
    hold = (f"{out} {out_b}:0.42 vss {out}:0.42:1 {out_b}",
            f"{out} {out_b}:0.84 vdd {out}:0.42:1 {out_b}")
    return [(f"{name}_wr", *write), (f"{name}_hold", *hold)]


def nor2(out, a, b, wn, wp):
    """NMOS in parallel, the PMOS series pair folded in two, so its middle node is joined on a track."""
    half = f"{wp / 2:g}"
    return (f"{out} {a}:{wn:g} vss {b}:{wn:g} {out} - - - -",
            f"vdd {a}:{half} {out}_1 {b}:{half} {out} {b}:{half} {out}_1 {a}:{half} vdd")


def nand(phase, enable, stack, out):
    return (f"vss {enable}:2.5 {stack} {phase}:1.25 {out} {phase}:1.25 {stack} {enable}:2.5 vss",
            f"- - vdd {phase}:2.6 {out} {phase}:2.6 vdd {enable}:0.42 {out}")


def mux(dec, force, force_b, decision, value):
    return (f"{decision} {force_b}:0.84 {dec} {force}:0.84 {value} - - - -",
            f"- - - - {value} {force_b}:0.84 {dec} {force}:0.84 {decision}")


def phase_chain(side, clock_b):
    return [
        (f"ps_{side}_buf", *inverter(clock_b, f"ps_{side}", 3, 8, 2)),
        (f"slow_{side}", f"vss {clock_b}:0.42:8 slow_{side} - -", f"- - slow_{side} {clock_b}:1 vdd"),
        (f"psd_{side}_inv", *inverter(f"slow_{side}", f"psd_bar_{side}", 1.5, 4)),
        (f"psd_{side}_buf", *inverter(f"psd_bar_{side}", f"psd_{side}", 3, 8, 2)),
    ]


# ROW
# Stage A's drivers on the left, stage B's on the right, the phase gates in the middle.
STAGE_A = [
    ("dacn_a", *nor2("dacn_a", "p2b", "dec_a", 2, 8)),
    ("dacp_a", *nor2("dacp_a", "p2b", "dec_a_b", 2, 8)),
    ("dec_a_inv", *inverter("dec_a", "dec_a_b", 0.84, 1.68)),
    ("mux_a", *mux("dec_a", "held_force_a", "held_force_a_b", "da", "held_value_a")),
    *latch("value_a", "force_val", "ps_a", "p1b", "held_value_a_b", "held_value_a"),
    *latch("force_a", "force_a", "ps_a", "p1b", "held_force_a_b", "held_force_a"),
    ("selaux_a",
     "selaux_a psd_bar_a:0.75 vss - vss held_zero_a:0.75 selaux_a held_zero_a:0.75 vss - vss psd_bar_a:0.75 "
     "selaux_a held_sel:1.5 vss",
     "vdd psd_bar_a:4.5 selaux_a_1 held_sel:4.5 selaux_a_2 held_zero_a:4.5 selaux_a held_zero_a:4.5 "
     "selaux_a_2 held_sel:4.5 selaux_a_1 psd_bar_a:4.5 vdd - -"),
    ("zero_sw_a", *nor2("zero_sw_a", "psd_bar_a", "held_zero_a_b", 1.5, 6)),
    ("selin_a", *nor2("selin_a", "psd_bar_a", "held_sel_b", 1.5, 6)),
    *latch("zero_a", "zero_a", "ps_b", "p2b", "held_zero_a_b", "held_zero_a"),
    *latch("sel", "sel_in", "ps_b", "p2b", "held_sel_b", "held_sel"),
    *reversed(phase_chain("a", "p1b")),
    ("p1_gate", *nand("p1", "pd_b", "p1_stack", "p1b")),
]
MIDDLE = [("pd_inv", *inverter("pd", "pd_b", 0.42, 0.42))]
STAGE_B = [
    ("p2_gate", *nand("p2", "pd_b", "p2_stack", "p2b")),
    *phase_chain("b", "p2b"),
    *latch("zero_b", "zero_b", "ps_a", "p1b", "held_zero_b_b", "held_zero_b"),
    ("selin_b", *nor2("selin_b", "psd_bar_b", "held_zero_b", 1.5, 6)),
    ("zero_sw_b", *nor2("zero_sw_b", "psd_bar_b", "held_zero_b_b", 1.5, 6)),
    *latch("force_b", "force_b", "ps_b", "p2b", "held_force_b_b", "held_force_b"),
    *latch("value_b", "force_val", "ps_b", "p2b", "held_value_b_b", "held_value_b"),
    ("mux_b", *mux("dec_b", "held_force_b", "held_force_b_b", "db", "held_value_b")),
    ("dec_b_inv", *inverter("dec_b", "dec_b_b", 0.84, 1.68)),
    ("dacp_b", *nor2("dacp_b", "p1b", "dec_b_b", 2, 8)),
    ("dacn_b", *nor2("dacn_b", "p1b", "dec_b", 2, 8)),
    # db flip-flop: the master is open while p2 is low
    *latch("master", "db", "p2b", "ps_b", "master_b", "master"),
    *latch("slave", "master", "ps_b", "p2b", "slave_b", "dbq"),
]
GATES = STAGE_A + MIDDLE + STAGE_B

# PORTS
# Each port is one riser of its net carried on to the edge, a driver's output or a gate's input.
TOP = ["ps_a", "psd_a", "selin_a", "selaux_a", "zero_sw_a", "dacp_a", "dacn_a", "da",
       "ps_b", "psd_b", "selin_b", "zero_sw_b", "dacp_b", "dacn_b", "db"]
BOTTOM = ["p1", "p2", "sel_in", "zero_a", "zero_b", "force_a", "force_b", "force_val", "dbq", "pd"]
RAILS = {"n": "vss", "p": "vdd"}

# DIMENSIONS (nm)
CONTACTED = 670         # diffusion between gates with a licon column: a riser every 410 along the row
INNER = 330             # uncontacted node of a stack
GATE_GAP = 500          # diffusion of one gate to the next
N_MAX, P_MAX = 2500, 4500
TAP = 410
TAP_BOTTOM = 1000
TAP_TO_DIFF = 400
CONTACT_GAP = 260       # diffusion to the gate licons
NWELL_ABOVE_N = 390
RAIL = 550              # met1 over each tap
STRAP = 1200            # met3 supply straps at the sides
ROW_MARGIN = 1800       # strap side to the first gate
STUB = 800
STUB_WIDTH = 400
RISER = 260             # met2
PAD = 320               # via1 landing, along the riser
VIA2_PAD = (280, 370)
TRACK = 340             # met3
TRACK_PITCH = 640
TRACK_END = 200
TRACK_LOW = 1200        # lowest track centre, clear of the bottom stubs
TRACK_TOP_CLEAR = 1200  # highest track centre to the top edge
JOIN = 700              # via2 pads of one net closer than this share one met2 bar

N_BOTTOM = TAP_BOTTOM + TAP + TAP_TO_DIFF
N_TOP = N_BOTTOM + N_MAX
LICON_Y = N_TOP + CONTACT_GAP
P_BOTTOM = LICON_Y + devices.CONTACT + CONTACT_GAP
P_TOP = P_BOTTOM + P_MAX
NTAP_BOTTOM = P_TOP + TAP_TO_DIFF
ROW_TOP = NTAP_BOTTOM + TAP + 200


def nm(value):
    return int(round(value * 1000))


def parse(text):
    """Columns of one row: diffusion nets at even places, (net, w nm, l nm) or None at odd ones."""
    tokens = text.split()
    if len(tokens) % 2 == 0:
        raise ValueError(f"row {text!r} must start and end on diffusion")
    columns = []
    for index, token in enumerate(tokens):
        if token == "-":
            columns.append(None)
        elif index % 2 == 0:
            columns.append(token)
        else:
            net, *size = token.split(":")
            w = nm(float(size[0]))
            l = nm(float(size[1])) if len(size) > 1 else 150
            if w % 5 or l % 5 or w < 420 or w > P_MAX:
                raise ValueError(f"gate {token!r} is off the grid, under 0.42 um or taller than a row")
            columns.append((net, w, l))
    return columns


class Ctrl:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("ctrl")
        self.pins = {}

    def box(self, name, left, bottom, right, top):
        box = db.Box(int(left), int(bottom), int(right), int(top))
        if any(value % devices.GRID for value in (box.left, box.bottom, box.right, box.top)):
            raise ValueError(f"{name} {box} is off the 5 nm grid")
        self.cell.shapes(layer(self.layout, name)).insert(box)
        return box

    # COLUMNS
    def build(self):
        rows = []
        for name, n_text, p_text in GATES:
            n, p = parse(n_text), parse(p_text)
            if len(n) != len(p):
                raise ValueError(f"{name}: rows of {len(n)} and {len(p)} columns")
            rows.append((name, n, p))

        # a node seen once on diffusion and nowhere else stays uncontacted inside its stack
        seen = {}
        for _, n, p in rows:
            for columns in (n, p):
                for index, item in enumerate(columns):
                    if item is None:
                        continue
                    net = item if index % 2 == 0 else item[0]
                    seen[net] = seen.get(net, 0) + (1 if index % 2 == 0 else 2)
        ports = set(TOP + BOTTOM) | set(RAILS.values())
        self.inner = {net for net, count in seen.items() if count == 1 and net not in ports}

        x = ROW_MARGIN + STRAP
        self.columns = []
        for name, n, p in rows:
            for index in range(len(n)):
                column = {"gate": name, "n": n[index], "p": p[index], "diffusion": index % 2 == 0}
                if column["diffusion"]:
                    contacted = any(net is not None and net not in self.inner for net in (n[index], p[index]))
                    width = CONTACTED if contacted else INNER
                    for side in "np":
                        net = column[side]
                        if net in ("vss", "vdd") and net != RAILS[side]:
                            raise ValueError(f"{name}: {net} on the {side} row")
                    signals = {net for net in (n[index], p[index]) if net is not None and net not in self.inner
                               and net not in RAILS.values()}
                    if len(signals) > 1:
                        raise ValueError(f"{name}: column {index} holds {sorted(signals)}, one riser only")
                else:
                    width = max(item[2] for item in (n[index], p[index]) if item is not None) \
                        if (n[index] or p[index]) else 150
                    nets = {item[0] for item in (n[index], p[index]) if item is not None}
                    if len(nets) > 1:
                        raise ValueError(f"{name}: gate column {index} splits into {sorted(nets)}")
                column.update(left=x, right=x + width, centre=x + width // 2)
                self.columns.append(column)
                x += width
            x += GATE_GAP
        self.row_right = x - GATE_GAP
        self.width = self.row_right + ROW_MARGIN + STRAP

    # DEVICES
    def draw_devices(self):
        self.terminals = []     # (net, x, low, high, kind): met1 reach of each riser
        by_gate = {}
        for column in self.columns:
            by_gate.setdefault(column["gate"], []).append(column)
        for columns in by_gate.values():
            for side in "np":
                self.draw_row(columns, side)
            self.draw_gates(columns)

        # NMOS and PMOS drains of one net in one column share their met1 and riser
        merged = {}
        for net, x, low, high, kind in self.terminals:
            if (net, x) in merged:
                _, _, other_low, other_high, _ = merged[(net, x)]
                low, high = min(low, other_low), max(high, other_high)
            merged[(net, x)] = (net, x, low, high, kind)
        self.terminals = list(merged.values())

    def diff_span(self, side, width):
        """Bottom and top of a device of width nm on this row: NMOS from the vss tap, PMOS from vdd."""
        return (N_BOTTOM, N_BOTTOM + width) if side == "n" else (P_TOP - width, P_TOP)

    def draw_row(self, columns, side):
        half = devices.CONTACT // 2
        end = half + devices.DIFF_ENCLOSURE
        for place, column in enumerate(columns):
            if column["diffusion"]:
                continue
            device = column[side]
            if device is None:
                continue
            left, right = columns[place - 1], columns[place + 1]
            shared_left = place > 1 and columns[place - 2][side] is not None
            shared_right = place + 2 < len(columns) and columns[place + 2][side] is not None
            x0 = left["centre"] if shared_left or left[side] in self.inner else left["centre"] - end
            x1 = right["centre"] if shared_right or right[side] in self.inner else right["centre"] + end
            if left[side] is None or right[side] is None:
                raise ValueError(f"{column['gate']}: device without diffusion on both sides")
            if device[1] > (N_MAX if side == "n" else P_MAX):
                raise ValueError(f"{column['gate']}: {device} is wider than its row")
            bottom, top = self.diff_span(side, device[1])
            self.box("diff", x0, bottom, x1, top)

        for place, column in enumerate(columns):
            if not column["diffusion"]:
                continue
            net = column[side]
            if net is None or net in self.inner:
                continue
            widths = [columns[other][side][1] for other in (place - 1, place + 1)
                      if 0 <= other < len(columns) and columns[other][side] is not None]
            bottom, top = self.diff_span(side, min(widths))
            centre = column["centre"]
            rows = devices._row(bottom + devices.DIFF_ENCLOSURE, top - devices.DIFF_ENCLOSURE, devices.CONTACT,
                                devices.LICON_SPACE)
            for y in rows:
                self.box("licon", centre - half, y, centre + half, y + devices.CONTACT)
            li_low, li_high = rows[0] - devices.LI_END, rows[-1] + devices.CONTACT + devices.LI_END
            if net == RAILS[side]:
                # li1 straight into the tap
                if side == "n":
                    li_low = TAP_BOTTOM + devices.TAP_ENCLOSURE
                else:
                    li_high = NTAP_BOTTOM + devices.TAP_ENCLOSURE + devices.CONTACT
                self.box("li1", centre - half, li_low, centre + half, li_high)
                continue
            self.box("li1", centre - half, li_low, centre + half, li_high)
            mcons = devices._row(li_low, li_high, devices.CONTACT, devices.MCON_SPACE)
            for y in mcons:
                self.box("mcon", centre - half, y, centre + half, y + devices.CONTACT)
            low, high = mcons[0] - devices.MET1_END, mcons[-1] + devices.CONTACT + devices.MET1_END
            if high - low < PAD:
                grow = (PAD - (high - low) + 9) // 10 * 5
                low, high = low - grow, high + grow
            self.terminals.append((net, centre, low, high, "diffusion"))

    def draw_gates(self, columns):
        half = devices.CONTACT // 2
        for column in columns:
            if column["diffusion"]:
                continue
            n, p = column["n"], column["p"]
            if n is None and p is None:
                continue
            centre = column["centre"]
            pad_low, pad_high = LICON_Y - devices.POLY_LICON_END, LICON_Y + devices.CONTACT + devices.POLY_LICON_END
            for side, device in (("n", n), ("p", p)):
                if device is None:
                    continue
                width, l = device[1], device[2]
                bottom, top = self.diff_span(side, width)
                if side == "n":
                    self.box("poly", centre - l // 2, bottom - devices.ENDCAP, centre + l // 2, pad_high)
                else:
                    self.box("poly", centre - l // 2, pad_low, centre + l // 2, top + devices.ENDCAP)
            pad = half + devices.POLY_LICON
            self.box("poly", centre - pad, pad_low, centre + pad, pad_high)
            self.box("licon", centre - half, LICON_Y, centre + half, LICON_Y + devices.CONTACT)
            self.box("li1", centre - half, pad_low, centre + half, pad_high)
            self.box("mcon", centre - half, LICON_Y, centre + half, LICON_Y + devices.CONTACT)
            middle = LICON_Y + half
            self.terminals.append(((n or p)[0], centre, middle - PAD // 2, middle + PAD // 2, "gate"))

    # WELLS, IMPLANTS AND RAILS
    def draw_body(self):
        left, right = ROW_MARGIN + STRAP - 400, self.row_right + 400
        tap_left, tap_right = STRAP // 2, self.width - STRAP // 2
        implant = devices.IMPLANT
        self.box("nsdm", left, N_BOTTOM - implant, right, N_TOP + implant)
        self.box("psdm", left, P_BOTTOM - implant, right, P_TOP + implant)
        self.box("npc", left, LICON_Y - devices.NPC_LICON, right, LICON_Y + devices.CONTACT + devices.NPC_LICON)
        well_top = NTAP_BOTTOM + TAP + devices.NWELL
        self.box("nwell", tap_left - devices.NWELL, N_TOP + NWELL_ABOVE_N, tap_right + devices.NWELL, well_top)
        self.rails = {}
        for net, bottom, kind in (("vss", TAP_BOTTOM, "ptap"), ("vdd", NTAP_BOTTOM, "ntap")):
            metal = devices.tap(self.layout, self.cell, devices.um(db.Box(tap_left, bottom, tap_right, bottom + TAP)),
                                kind)
            metal = db.Box(nm(metal.left), nm(metal.bottom), nm(metal.right), nm(metal.top))
            if net == "vss":
                rail = self.box("met1", metal.left, metal.top - RAIL, metal.right, metal.top)
            else:
                rail = self.box("met1", metal.left, metal.bottom, metal.right, metal.bottom + RAIL)
            self.rails[net] = rail

    # ROUTES
    def draw_routes(self):
        by_net = {}
        for net, x, low, high, kind in self.terminals:
            by_net.setdefault(net, []).append((x, low, high, kind))
        xs = sorted(x for net, x, _, _, _ in self.terminals)
        for first, second in zip(xs, xs[1:]):
            if second - first < RISER + 140 + 10:
                raise ValueError(f"risers at {first} and {second} nm are too close")

        # the port riser of each net: a driver's own output column, else its first terminal
        self.port_x = {}
        for net in TOP + BOTTOM:
            if net not in by_net:
                raise ValueError(f"port {net} reaches no device")
            terminals = by_net[net]
            kind = "gate" if net in BOTTOM and net != "dbq" else "diffusion"
            choices = [t for t in terminals if t[3] == kind] or terminals
            self.port_x[net] = choices[len(choices) // 2][0] if net in TOP else choices[0][0]

        # one track per net with two risers or more, packed from the left edge upwards
        spans = []
        for net, terminals in by_net.items():
            places = sorted({x for x, _, _, _ in terminals})
            if len(places) > 1:
                spans.append((places[0] - VIA2_PAD[0] // 2 - TRACK_END, places[-1] + VIA2_PAD[0] // 2 + TRACK_END, net))
        spans.sort()
        ends = []
        self.track = {}
        for low, high, net in spans:
            for index, end in enumerate(ends):
                if end + 300 <= low:
                    ends[index] = high
                    break
            else:
                index = len(ends)
                ends.append(high)
            self.track[net] = (index, low, high)
        self.height = TRACK_LOW + (len(ends) - 1) * TRACK_PITCH + TRACK_TOP_CLEAR
        self.height = max(self.height, ROW_TOP + STUB + 600)
        self.height = (self.height + 9) // 10 * 10

        def track_y(net):
            return TRACK_LOW + self.track[net][0] * TRACK_PITCH

        for net, (index, low, high) in self.track.items():
            y = track_y(net)
            self.box("met3", low, y - TRACK // 2, high, y + TRACK // 2)

        # risers
        for net, terminals in by_net.items():
            via2 = []
            for x, low, high, kind in terminals:
                reach = [low, high]
                target = None
                if net in self.track:
                    target = track_y(net)
                    reach.append(target)
                port = self.port_x.get(net) == x
                if port:
                    reach.append(self.height if net in TOP else 0)
                # via1 at the end of the met1 nearest the way out
                way = target if target is not None else (self.height if net in TOP else 0)
                centre = min(max(way, low + PAD // 2), high - PAD // 2)
                self.box("met1", x - RISER // 2, low, x + RISER // 2, high)
                self.box("via", x - 75, centre - 75, x + 75, centre + 75)
                self.box("met2", x - RISER // 2, min(reach + [centre - PAD // 2]), x + RISER // 2,
                         max(reach + [centre + PAD // 2]))
                if target is not None:
                    via2.append(x)
                    self.box("met2", x - VIA2_PAD[0] // 2, target - VIA2_PAD[1] // 2, x + VIA2_PAD[0] // 2,
                             target + VIA2_PAD[1] // 2)
                    self.box("via2", x - 100, target - 100, x + 100, target + 100)
                if port:
                    edge = self.height if net in TOP else 0
                    stub = db.Box(x - STUB_WIDTH // 2, edge - STUB if edge else 0, x + STUB_WIDTH // 2,
                                  edge if edge else STUB)
                    self.box("met2", stub.left, stub.bottom, stub.right, stub.top)
                    self.pin("met2", stub, net)
                if kind == "diffusion" and net not in self.track and not port:
                    raise ValueError(f"{net} has one terminal and no port")
            via2.sort()
            for first, second in zip(via2, via2[1:]):
                if second - first < JOIN:
                    y = track_y(net)
                    self.box("met2", first, y - VIA2_PAD[1] // 2, second, y + VIA2_PAD[1] // 2)

        stubs = sorted((x, net in TOP) for net, x in self.port_x.items())
        for side in (True, False):
            places = [x for x, top in stubs if top == side]
            for first, second in zip(places, places[1:]):
                if second - first < STUB_WIDTH + 140 + RISER // 2 + 200:
                    raise ValueError(f"port stubs at {first} and {second} nm are too close")

    # SUPPLIES
    def draw_supplies(self):
        for net, left in (("vss", 0), ("vdd", self.width - STRAP)):
            strap = self.box("met3", left, 0, left + STRAP, self.height)
            rail = self.rails[net]
            stack = devices.um(db.Box(left + 100, rail.bottom, left + STRAP - 100, rail.top))
            devices.via_stack(self.layout, self.cell, stack, "met1", "met3")
            self.pin("met3", strap, net)

    def pin(self, name, box, net):
        shape = devices.um(box)
        label(self.layout, self.cell, name, shape, net)
        self.pins.setdefault(net, []).append((name, shape))

    def draw(self):
        self.build()
        self.draw_devices()
        self.draw_body()
        self.draw_routes()
        self.draw_supplies()
        missing = [net for net in TOP + BOTTOM + ["vss", "vdd"] if net not in self.pins]
        if missing:
            raise ValueError(f"ports without a pin: {', '.join(missing)}")
        return self.cell, self.pins


def draw(layout):
    return Ctrl(layout).draw()


if __name__ == "__main__":
    script(draw, __doc__)
