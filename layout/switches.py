import heapq
import math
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
INTERNAL = {"selin_b", "selaux_b", "psd_b"}
# x of the array's stubs for these nets, when both cells share their left edge
TOP_PINS = {"sp": 22.40, "sn": 35.72, "fp": 25.00, "fn": 33.12, "outp": 27.76, "outn": 30.36}

# WIRING
TRACK = 0.4             # met3
TRACK_PITCH = 0.7
LINE = 0.3              # met2
SPACE = 0.15            # met2 to met2, and met3 to met3 at twice that
LANDING = 0.32          # via1 pad along a strap
VIA2_LANDING = 0.6      # gives met3 its minimum area on a 0.4 track
STUB = 1.0
ROW_GAP = 1.0
LANE_SPACE = 0.3        # met3 lanes to the track bands
CUT_PITCH = {"via": 0.32, "via2": 0.4}

# ROUTER
STEP = 0.1              # grid in x
WINDOW = 12.0           # search reach either side of the start
VIA_COST = 3.0          # in um of wire
ATTEMPTS = 6


def snap(value):
    return round(value * 200) / 200


def mirrored(device):
    name, size, drain, gate, source = device
    prefix, _, suffix = name.rpartition(".")
    name = (prefix + "." if prefix else "") + MIRROR.get(suffix, suffix)
    return name, size, MIRROR.get(drain, drain), MIRROR.get(gate, gate), MIRROR.get(source, source)


def around(x, reach=20.0):
    """x, then places further and further away inside the block."""
    yield snap(x)
    for step in range(1, int(reach / 0.05)):
        for candidate in (x + 0.05 * step, x - 0.05 * step):
            if MARGIN / 2 < candidate < WIDTH - MARGIN / 2:
                yield snap(candidate)


def spread(widths, left, right):
    """x of each item, spread with equal gaps over [left, right]."""
    gap = (right - left - sum(widths)) / (len(widths) - 1) if len(widths) > 1 else 0
    positions, x = [], left
    for width in widths:
        positions.append(snap(x))
        x += width + gap
    return positions


def apart(box, other, space):
    return not (box.left < other.right + space and other.left < box.right + space
                and box.bottom < other.top + space and other.bottom < box.top + space)


def clash(box, other, same, space):
    """Too close for metal of two nets, or a gap under the spacing between two pieces of one net."""
    if apart(box, other, space):
        return False
    return not same or apart(box, other, 0.001)


class Layer:
    """Shapes of one metal, binned by whole um of x."""

    def __init__(self, space):
        self.space = space
        self.bins = {}

    def add(self, box, net):
        item = (box, net)
        for column in range(int(box.left) - 1, int(box.right) + 2):
            self.bins.setdefault(column, []).append(item)

    def clear(self, box, net):
        for column in range(int(box.left) - 1, int(box.right) + 2):
            for other, owner in self.bins.get(column, ()):
                if clash(box, other, owner == net, self.space):
                    return False
        return True


class Router:
    """Two-layer maze router: met2 runs vertically, met3 horizontally on lanes between the track bands."""

    def __init__(self, layout, cell, lanes):
        self.layout, self.cell = layout, cell
        self.drawn = []                         # (layer, box) and (bottom, top, box) of via stacks
        self.met2 = Layer(SPACE)
        self.met3 = Layer(2 * SPACE)
        self.cuts = {"via": [], "via2": []}     # (x, y, net)
        self.lanes = sorted(lanes)
        self.spans = {}                         # net -> x of every via2 on its track
        self.verticals = {}                     # net -> (x, low, high) of its met2 lines

    def box(self, name, box):
        box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        self.drawn.append((name, box))
        return box

    def stack(self, box, bottom, top):
        self.drawn.append((bottom, top, box))

    def finish(self):
        for item in self.drawn:
            if len(item) == 2:
                self.cell.shapes(layer(self.layout, item[0])).insert(item[1])
            else:
                devices.via_stack(self.layout, self.cell, item[2], item[0], item[1])

    def cut_clear(self, kind, x, y, net):
        pitch = CUT_PITCH[kind] - 0.001
        for other_x, other_y, owner in self.cuts[kind]:
            if owner == net and abs(x - other_x) < 0.001 and abs(y - other_y) < 0.001:
                continue
            if abs(x - other_x) < pitch and abs(y - other_y) < pitch:
                return False
        return True

    @staticmethod
    def landing(x, y):
        return db.DBox(x - VIA2_LANDING / 2, y - TRACK / 2, x + VIA2_LANDING / 2, y + TRACK / 2)

    @staticmethod
    def line(x, low, high):
        return db.DBox(x - LINE / 2, min(low, high), x + LINE / 2, max(low, high))

    def via2_clear(self, x, y, net):
        box = self.landing(x, y)
        return self.met2.clear(box, net) and self.met3.clear(box, net) and self.cut_clear("via2", x, y, net)

    def start_clear(self, start, net):
        return start is None or (self.met2.clear(start, net)
                                 and self.cut_clear("via", start.center().x, start.center().y, net))

    def route(self, net, starts, y, target, to_track):
        """Wire from y at one of starts [(x, via1 box or None)] up or down to target, or to a met2 line
        of the same net on the way."""
        starts = [(round(round(x / STEP) * STEP, 3), start) for x, start in starts if self.start_clear(start, net)]
        for x, start in starts:
            if self.met2.clear(self.line(x, y, target), net) and (not to_track or self.via2_clear(x, target, net)):
                return self.commit(net, [("met2", x, y, target)], start, to_track)
        if not starts:
            return None
        path = self.search(net, starts, y, target, to_track)
        if path is None:
            return None
        start, steps, joined = path
        return self.commit(net, steps, start, to_track and not joined)

    def search(self, net, starts, y, target, to_track):
        """Dijkstra over (level, x, layer, count), where the levels are y, the lanes crossed and target.

        On met3 count is the signed number of steps from the via, clamped at the shortest jog allowed.
        On met2 it marks a line that has just left a lane, which may not jog again on the same lane."""
        step = 1 if target > y else -1
        levels = [y] + [lane for lane in self.lanes[::step] if (lane - y) * step > 0.7 and (target - lane) * step > 0.7]
        levels.append(target)
        last = len(levels) - 1
        # A jog is long enough for its two met2 landings to keep their spacing.
        entry = int(math.ceil((VIA2_LANDING + SPACE) / STEP - 0.001))
        memo = {}

        def line_clear(index, x):
            key = ("line", index, x)
            if key not in memo:
                memo[key] = self.met2.clear(self.line(x, levels[index], levels[index + 1]), net)
            return memo[key]

        def lane_clear(index, x):
            key = ("lane", index, x)
            if key not in memo:
                memo[key] = self.met3.clear(self.landing(x, levels[index]), net)
            return memo[key]

        def via_clear(index, x):
            key = ("via2", index, x)
            if key not in memo:
                memo[key] = self.via2_clear(x, levels[index], net)
            return memo[key]

        def joins(index, x):
            return any(abs(x - line_x) < 0.001 and low - 0.001 <= levels[index] <= high + 0.001
                       for line_x, low, high in self.verticals.get(net, ()))

        heap, best, parent = [], {}, {}
        for order, (x, start) in enumerate(starts):
            state = (0, round(x / STEP), "met2", 0)
            heapq.heappush(heap, (order * 0.01, state))
            best[state] = order * 0.01
            parent[state] = (None, start)
        centre = sum(x for x, _ in starts) / len(starts) if starts else 0
        low = max(round(MARGIN / 2 / STEP) + 1, round((centre - WINDOW) / STEP))
        high = min(round((WIDTH - MARGIN / 2) / STEP) - 1, round((centre + WINDOW) / STEP))
        while heap:
            cost, state = heapq.heappop(heap)
            if cost > best.get(state, 1e9):
                continue
            index, column, metal, count = state
            x = round(column * STEP, 3)
            moves = []
            if metal == "met2":
                if index == last:
                    if not to_track or via_clear(index, x):
                        return self.unwind(state, parent, levels, False)
                    continue
                if index > 0 and joins(index, x):
                    return self.unwind(state, parent, levels, True)
                if line_clear(index, x):
                    moves.append(((index + 1, column, "met2", 0), abs(levels[index + 1] - levels[index])))
                if 0 < index < last and count == 0 and via_clear(index, x):
                    moves.append(((index, column, "met3", 0), VIA_COST))
            else:
                # A jog runs one way only, so its clamped step count stays its length.
                for side in ((-1, 1) if count == 0 else ((1,) if count > 0 else (-1,))):
                    reach = column + side
                    if low <= reach <= high and lane_clear(index, reach * STEP):
                        moves.append(((index, reach, "met3", max(-entry, min(entry, count + side))), STEP))
                if abs(count) >= entry and via_clear(index, x):
                    if joins(index, x):
                        return self.unwind(state, parent, levels, True)
                    moves.append(((index, column, "met2", 1), VIA_COST))
            for move, price in moves:
                if cost + price < best.get(move, 1e9):
                    best[move] = cost + price
                    parent[move] = (state, None)
                    heapq.heappush(heap, (cost + price, move))
        return None

    @staticmethod
    def unwind(state, parent, levels, joined):
        states = []
        while state is not None:
            states.append(state)
            state, start = parent[state]
        states.reverse()
        steps = []
        for previous, current in zip(states, states[1:]):
            x0, x1 = round(previous[1] * STEP, 3), round(current[1] * STEP, 3)
            if previous[2] == "met2" and current[2] == "met2":
                steps.append(("met2", x0, levels[previous[0]], levels[current[0]]))
            elif previous[2] == "met3" and current[2] == "met3":
                if steps and steps[-1][0] == "met3":
                    steps[-1] = ("met3", steps[-1][1], x1, levels[current[0]])
                else:
                    steps.append(("met3", x0, x1, levels[current[0]]))
            else:
                steps.append(("via2", x0, levels[current[0]]))
        if joined and states[-1][2] == "met3":
            steps.append(("via2", round(states[-1][1] * STEP, 3), levels[states[-1][0]]))
        return start, steps, joined

    def commit(self, net, steps, start, to_track):
        if start is not None:
            self.stack(start, "met1", "met2")
            self.met2.add(start, net)
            self.cuts["via"].append((start.center().x, start.center().y, net))
        for kind, *values in steps:
            if kind == "met2":
                x, low, high = values
                self.met2.add(self.box("met2", self.line(x, low, high)), net)
                self.verticals.setdefault(net, []).append((x, min(low, high), max(low, high)))
            elif kind == "met3":
                x0, x1, y = values
                box = self.landing(min(x0, x1), y) + self.landing(max(x0, x1), y)
                self.met3.add(self.box("met3", box), net)
            else:
                x, y = values
                self.via2(x, y, net)
        if to_track:
            kind, x, low, high = steps[-1]
            self.via2(x, high, net)
            self.spans.setdefault(net, []).append(x)
        return steps

    def via2(self, x, y, net):
        landing = self.landing(x, y)
        self.stack(landing, "met2", "met3")
        self.met2.add(landing, net)
        self.met3.add(landing, net)
        self.cuts["via2"].append((x, y, net))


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
    # met3 lanes for jogs fill the height between the track bands
    count = int((y - band_top - 2 * LANE_SPACE + (TRACK_PITCH - TRACK)) / TRACK_PITCH)
    lanes = [snap(band_top + LANE_SPACE + TRACK / 2 + index * TRACK_PITCH) for index in range(count)]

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

    # TERMINALS
    def starts(pads, fixed):
        result = []
        for pad in pads:
            if fixed or pad.width() <= LANDING:
                x = snap(pad.center().x)
                landing = pad if fixed else db.DBox(x - LANDING / 2, pad.bottom, x + LANDING / 2, pad.top)
                result.append((x, landing))
                continue
            xs = [pad.left + LANDING / 2 + 0.05 * step for step in range(int((pad.width() - LANDING) / 0.05) + 1)]
            for x in sorted(xs, key=lambda x: abs(x - pad.center().x)):
                x = snap(x)
                result.append((x, db.DBox(x - LANDING / 2, pad.bottom, x + LANDING / 2, pad.top)))
        return result

    # Rows go from the bottom up and each jogs around the ones below. In a row the gates go first, since
    # each has only two places for its via, and the drains that go up to the array last. Pins come after.
    jobs = []
    for (name, _, drain, gate, source), pads, row in placed:
        jobs.append(((0, row, 0), gate, starts([pads["g"], pads["g_right"]], True), pads["g"].center().y, "down"))
        if source not in ("vdd", "vss"):
            jobs.append(((0, row, 1), source, starts([pads["s"]], False), pads["s"].center().y, "down"))
        up = drain in TOP_TRACKS or drain in ("topp", "topn")
        jobs.append(((0, row, 2 if up else 1), drain, starts([pads["d"]], False), pads["d"].center().y,
                     "up" if up else "down"))
    bottom_pins = [net for net in BOTTOM_TRACKS if net not in INTERNAL]
    preferred = dict(zip(bottom_pins, spread([0] * len(bottom_pins), MARGIN + 1, WIDTH - MARGIN - 1)))
    jobs += [((1, 0, 0), net, [(x, None) for x in around(preferred[net])], 0, "pin") for net in bottom_pins]
    jobs += [((1, 0, 0), net, [(x, None) for x in around(want)], height, "pin") for net, want in TOP_PINS.items()]

    def attempt(order):
        router = Router(layout, cell, lanes)
        for line in ties:
            router.met2.add(line, "vss")
        # Every gate pad is held for its net, since each gate has only two places for its via.
        for (_, _, _, gate, _), pads, _ in placed:
            for pad in (pads["g"], pads["g_right"]):
                router.met2.add(pad, gate)
        failed, stubs = [], []
        for index in order:
            _, net, options, y, direction = jobs[index]
            if direction == "up" and net not in top_track_y:
                target, to_track = height, False
            elif direction == "up" or (direction == "pin" and y > 0 and net in top_track_y):
                target, to_track = top_track_y[net], True
            else:
                target, to_track = bottom_track_y[net], True
            steps = router.route(net, options, y, target, to_track)
            if steps is None:
                failed.append(index)
            elif direction == "pin" or not to_track:
                x = steps[0][1] if direction == "pin" else steps[-1][1]
                edge = 0 if direction == "pin" and y == 0 else height - STUB
                stubs.append((net, db.DBox(x - LINE / 2, edge, x + LINE / 2, edge + STUB)))
        return router, failed, stubs

    order = sorted(range(len(jobs)), key=lambda index: jobs[index][0])
    for _ in range(ATTEMPTS):
        router, failed, stubs = attempt(order)
        if not failed:
            break
        # Rip everything up and route the failed ones first.
        order = failed + [index for index in order if index not in failed]
    if failed:
        raise RuntimeError(f"unrouted: {[jobs[index][1:2] + jobs[index][3:] for index in failed]}")
    router.finish()

    # TRACKS
    for net, xs in router.spans.items():
        y = (top_track_y if net in top_track_y else bottom_track_y)[net]
        track = Router.landing(min(xs), y) + Router.landing(max(xs), y)
        cell.shapes(layer(layout, "met3")).insert(db.DBox(snap(track.left), snap(track.bottom), snap(track.right),
                                                          snap(track.top)))

    # PINS
    for net, stub in stubs:
        pin("met2", stub, net)
    for net, rail in rails:
        pin("met1", rail, net)
    return cell, pins



if __name__ == "__main__":
    write_block(draw, sys.argv[1] if len(sys.argv) > 1 else "switches.gds")
