import sys

import klayout.db as db

import devices
from layers import label, layer, write_block

# UNIT
SIDE = 3.52             # capm square
PLATE = 0.5             # met3 bottom plate past capm
INSET = 0.3             # met4 top plate inside capm
PITCH = 5.36            # unit to unit, both directions

# Magic keeps any met3 that is not the plate itself, even of the same net, 1.34 um from capm (capm.11).
# That sets the pitch, since each plate ends 0.5 past its capm.

# FLOORPLAN
# Column kinds of the signal area: P is topp, N is topn, C is cmfb. Column c and column 8 - c
# are mirror images with p and n swapped, and both sides have the same mean column.
COLUMNS = "PNNPCNPPN"
ROWS = 9
SAMPLE_ROWS = {0: (0, 3, 5, 8), 3: (1, 2, 6, 7), 6: (1, 3, 5, 7), 7: (1, 2, 6, 7)}  # C_S rows, the rest C_F
SENSE_ROWS = {"outp": (1, 5, 6), "outn": (2, 3, 7)}                                # the rest are dummies
TOP_NET = {"P": "topp", "N": "topn", "C": "cmfb"}

# BOTTOM PLATE LINES
LINE = 0.4              # met2 under each column
LINE_OFFSET = 1.3       # from the column centre
VIA2_DROP = 0.25        # via2 centre from capm, inside the plate margin
STRAP = 1.6             # met5 below the array and over the cmfb column
JOIN = 0.8              # met4 joining the top plates of a topp or topn column
VIA4 = 0.8

# BUSES BELOW THE ARRAY
BOTTOM_BUS = 0.8        # met3
BOTTOM_BUS_SPACE = 0.4
TOP_BUS = 1.2           # met4
TOP_BUS_SPACE = 0.5
STUB = 1.0              # pin stubs below the lowest bus
BUS_CLEARANCE = 2.0     # around the met4 buses, so topp and topn see the same neighbours
BOTTOM_NETS = ["fp", "sp", "sn", "fn"]
TOP_NETS = ["topp", "topn"]


def snap(value):
    return round(value * 200) / 200


def floorplan():
    """(column, row) -> (top net, bottom net) of every unit in the signal area; dummies are (vss, vss)."""
    units = {}
    for column, kind in enumerate(COLUMNS):
        for row in range(ROWS):
            if kind == "C":
                bottom = next((net for net, rows in SENSE_ROWS.items() if row in rows), None)
                units[column, row] = ("cmfb", bottom) if bottom else ("vss", "vss")
                continue
            source = column if kind == "P" else len(COLUMNS) - 1 - column
            sample = row in SAMPLE_ROWS[source]
            side = "p" if kind == "P" else "n"
            units[column, row] = (TOP_NET[kind], ("s" if sample else "f") + side)
    return units


def centroids(units):
    """(top, bottom) -> (count, sum of columns, sum of rows, sum of squared distances from the centre)."""
    centre_x, centre_y = (len(COLUMNS) - 1) / 2, (ROWS - 1) / 2
    groups = {}
    for (column, row), nets in units.items():
        count, sum_x, sum_y, spread = groups.get(nets, (0, 0, 0, 0.0))
        groups[nets] = (count + 1, sum_x + column, sum_y + row,
                        spread + (column - centre_x) ** 2 + (row - centre_y) ** 2)
    return groups


def check_centroids(units):
    centre_x, centre_y = (len(COLUMNS) - 1) / 2, (ROWS - 1) / 2
    expected = {("topp", "sp"): 16, ("topn", "sn"): 16, ("topp", "fp"): 20, ("topn", "fn"): 20,
                ("cmfb", "outp"): 3, ("cmfb", "outn"): 3}
    groups = centroids(units)
    for nets, count in expected.items():
        found, sum_x, sum_y, _ = groups[nets]
        if found != count:
            raise ValueError(f"{nets}: {found} units, not {count}")
        if sum_x != count * centre_x or sum_y != count * centre_y:
            raise ValueError(f"{nets}: centroid ({sum_x / count}, {sum_y / count}) is off centre")
    return groups


class Array:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, name, left, bottom, right, top):
        box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.cell.shapes(layer(self.layout, name)).insert(box)
        return box

    def square(self, name, x, y, size):
        return self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def mim(self, x, y):
        """Unit with capm at (x, y) lower left."""
        unit, _ = devices.mim(self.layout, SIDE)
        self.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    def short(self, x, y):
        """Ties the top plate of the unit at (x, y) to its bottom plate through a via3 in the top margin."""
        centre = x + SIDE / 2
        self.box("met4", centre - 0.2, y + SIDE - INSET, centre + 0.2, y + SIDE + 0.41)
        self.square("via3", centre, y + SIDE + 0.24, 0.2)


def draw(layout):
    cell = layout.create_cell("caps")
    array = Array(layout, cell)
    units = floorplan()
    check_centroids(units)
    pins = {}

    def pin(name, box, net):
        label(layout, cell, name, box, net)
        pins.setdefault(net, []).append((name, box))

    # VERTICAL PLAN
    bottom_bus_y = {net: STUB + index * (BOTTOM_BUS + BOTTOM_BUS_SPACE) for index, net in enumerate(BOTTOM_NETS)}
    bottom_band = bottom_bus_y[BOTTOM_NETS[-1]] + BOTTOM_BUS
    top_bus_y = {net: bottom_band + BUS_CLEARANCE + index * (TOP_BUS + TOP_BUS_SPACE)
                 for index, net in enumerate(TOP_NETS)}
    top_band = top_bus_y[TOP_NETS[-1]] + TOP_BUS
    ring_y = snap(top_band + BUS_CLEARANCE + PLATE)
    ring_x = PLATE

    def corner(column, row):
        return ring_x + (column + 1) * PITCH, ring_y + (row + 1) * PITCH

    def centre_x(column):
        return corner(column, 0)[0] + SIDE / 2

    # DUMMY RING
    last = len(COLUMNS)
    ring = [(column, row) for column in range(-1, last + 1) for row in range(-1, ROWS + 1)
            if column in (-1, last) or row in (-1, ROWS)]
    for column, row in ring:
        x, y = corner(column, row)
        array.mim(x, y)
        array.short(x, y)
    left, bottom = corner(-1, -1)
    right, top = corner(last, ROWS)
    # Continuous met3 between neighbouring dummies, so Magic sees no unrelated met3 near their capm.
    for low_x, low_y, high_x, high_y in ((left, bottom, right, bottom), (left, top, right, top),
                                         (left, bottom, left, top), (right, bottom, right, top)):
        array.box("met3", low_x - PLATE, low_y - PLATE, high_x + SIDE + PLATE, high_y + SIDE + PLATE)

    # SIGNAL UNITS
    line_x = {}
    for column, kind in enumerate(COLUMNS):
        centre = centre_x(column)
        if kind == "P":
            line_x[column] = {"sp": centre - LINE_OFFSET, "fp": centre + LINE_OFFSET}
        elif kind == "N":
            line_x[column] = {"sn": centre + LINE_OFFSET, "fn": centre - LINE_OFFSET}
        else:
            line_x[column] = {"outp": centre - LINE_OFFSET, "vss": centre, "outn": centre + LINE_OFFSET}
    for (column, row), (top_net, bottom_net) in units.items():
        x, y = corner(column, row)
        array.mim(x, y)
        lane = line_x[column][bottom_net]
        if top_net == "vss":
            array.short(x, y)
            array.square("via2", lane, y - VIA2_DROP, 0.2)
            continue
        array.square("via2", lane, y - VIA2_DROP, 0.2)
        array.square("via2", lane, y + SIDE + VIA2_DROP, 0.2)
        if top_net == "cmfb" or row == 0:
            array.square("via4", x + SIDE / 2, y + SIDE / 2, VIA4)

    # LINES AND STRAPS
    # Every line and strap runs down to the bottom edge, so the p and n nets see the same crossings.
    line_top = corner(0, ROWS - 1)[1] + SIDE + PLATE
    strap_top = corner(0, ROWS - 1)[1] + SIDE - INSET
    for column, kind in enumerate(COLUMNS):
        for net, lane in line_x[column].items():
            array.box("met2", lane - LINE / 2, 0, lane + LINE / 2, line_top)
            pin("met2", db.DBox(snap(lane - LINE / 2), 0, snap(lane + LINE / 2), STUB), net)
        centre = centre_x(column)
        if kind == "C":
            array.box("met5", centre - STRAP / 2, 0, centre + STRAP / 2, strap_top)
        else:
            array.box("met4", centre - JOIN / 2, corner(0, 0)[1] + INSET, centre + JOIN / 2, strap_top)
            array.box("met5", centre - STRAP / 2, 0, centre + STRAP / 2, corner(0, 0)[1] + SIDE / 2 + STRAP / 2)
        pin("met5", db.DBox(snap(centre - STRAP / 2), 0, snap(centre + STRAP / 2), STRAP), TOP_NET[kind])

    # vss line into the bottom dummy row
    _, y = corner(COLUMNS.index("C"), -1)
    array.square("via2", line_x[COLUMNS.index("C")]["vss"], y - VIA2_DROP, 0.2)

    # BOTTOM PLATE BUSES
    for net in BOTTOM_NETS:
        lanes = [lanes[net] for lanes in line_x.values() if net in lanes]
        if len(lanes) < 2:
            continue
        y = bottom_bus_y[net]
        array.box("met3", min(lanes) - 0.3, y, max(lanes) + 0.3, y + BOTTOM_BUS)
        for lane in lanes:
            array.square("via2", lane, y + BOTTOM_BUS / 2, 0.2)

    # TOP PLATE BUSES
    for net in TOP_NETS:
        columns = [column for column, kind in enumerate(COLUMNS) if TOP_NET[kind] == net]
        y = top_bus_y[net]
        array.box("met4", centre_x(min(columns)) - 0.7, y, centre_x(max(columns)) + 0.7, y + TOP_BUS)
        for column in columns:
            array.square("via4", centre_x(column), y + TOP_BUS / 2, VIA4)

    return cell, pins



def main(path):
    groups = check_centroids(floorplan())
    for (top, bottom), (count, sum_x, sum_y, spread) in sorted(groups.items()):
        print(f"{top:5s} {bottom:5s} units {count:2d}  column sum {sum_x:3d}  row sum {sum_y:3d}  "
              f"centroid ({sum_x / count:.2f}, {sum_y / count:.2f})  mean squared radius {spread / count:.2f}")
    write_block(draw, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "caps.gds")
