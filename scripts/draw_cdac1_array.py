#!/usr/bin/env python3
"""Stage-1 capacitor array layout."""

import argparse
import itertools
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from gen_cdac1_array import SECTIONS  # noqa: E402

TOP = "cdac1_array"

# SKY130 layers (number, datatype)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = {MET1: (68, 5), MET3: (70, 5), MET4: (71, 5)}

# Unit cell, in um
UNIT = 1.2
PLATE = UNIT + 2 * 0.14          # capm.3: met3 encloses capm by 0.14
CUT = 0.2                        # via2 and via3
PAD = 0.75                       # met4 over a top plate's via3 pair, along the row
TAB = 0.34                       # bottom-plate tab down to its track, via2 inside by 0.07
TAB_OFFSET = 0.4                 # upper-row tabs left of the cell centre, lower-row tabs right
EXTENSION = 0.6                  # dummy plate widened outward to carry its via3

# Spacing of met3 that is not a cell's own plate from any capm: 1.34 um in
# Magic's rules, 1.2 um from the plate in the kit's KLayout deck. Every gap
# below is that figure plus a margin.
CAPM_CLEAR = 1.34 + 0.02

# Array pitch: plates 1.22 um apart, above capm.2b's 1.2 um. Rows of
# opposite sides face each other across a wider gap, which keeps the xp and
# xn strips apart.
PITCH_X = PLATE + 1.22
GAP = 2.4

# Bottom-plate tracks on met2, one per net present in a channel, spread over
# a band under a met4 shield. Small bits alternate with large ones.
TRACK_ORDER = ["b5", "b1", "b4", "b0", "b3", "bd", "b2", "bf"]
TRACK_W = 0.28
TRACK_PITCH = 0.42
# The band keeps 1 um more than the tabs need from the rows, which moves the
# met4 shield away from the top-plate strips.
TRACK_FIRST = CAPM_CLEAR - 0.14 + 0.165 + 1.0
CHANNEL = 2 * TRACK_FIRST + (len(TRACK_ORDER) - 1) * TRACK_PITCH
SHIELD_INSET = TRACK_FIRST - TRACK_W / 2 - 0.1    # met4 shield over the tracks alone

STRIP_W = 0.4                    # met4 top-plate strip along a row
EXIT_W = 0.3
SPINE_W = 0.5

# Bus fields beside the array: met1 buses under a met3 vssa plane
BUS_W = 0.3
BUS_PITCH = 0.6
VIA1_CUT = 0.15

CORE = 32                        # core rows and columns
SIDE_ROWS = 16                   # rows of each side


# Row pairs of the p side; the n side takes the others. Both sets are
# symmetric about the centre, and the rows of a pair share one channel.
P_PAIRS = {0, 2, 4, 6, 9, 11, 13, 15}

# Upper half of each side, local rows 0 to 7, as (group, cells) per row; rows
# 8 to 15 are the point mirror. The flip section sits at the mean square
# distance of the array from its centre, and the small bits at the centre on
# short tracks. "mixed" cells hold b0 or the dummy, one of each mirrored pair.
ROW_PLAN = [
    [("b5", 16), ("b4", 16)],
    [("b4", 32)],
    [("b5", 32)],
    [("bf", 32)],
    [("b5", 32)],
    [("b5", 32)],
    [("b3", 24), ("b4", 8)],
    [("b2", 14), ("b1", 7), ("mixed", 7), ("b3", 4)],
]


def side_of(row):
    return "p" if row // 2 in P_PAIRS else "n"


def side_rows(side):
    return [row for row in range(CORE) if side_of(row) == side]


def local_to_global(side, local):
    """Global row of a side's local row."""
    return side_rows(side)[local]


def dither(count):
    """Bit-reversed visiting order of count = 2**n positions."""
    bits = count.bit_length() - 1
    return [int(f"{index:0{bits}b}"[::-1], 2) for index in range(count)]


def assign_groups():
    """Group of every cell of one side's 16 x 32 grid, point-symmetric about its centre.

    Each row of ROW_PLAN is filled in dither order, each column going to the
    group furthest behind its share, and mirrored into the lower half. The
    two 7-cell groups share 7 mirrored pairs, one cell each, oriented to keep
    each centroid within a small fraction of a pitch of the centre.
    """
    grid = [[None] * CORE for _ in range(SIDE_ROWS)]
    mixed = []
    for row, plan in enumerate(ROW_PLAN):
        shares = dict(plan)
        assert sum(shares.values()) == CORE
        taken = dict.fromkeys(shares, 0)
        for index, column in enumerate(dither(CORE)):
            name = max(shares, key=lambda n: (shares[n] * (index + 1) / CORE - taken[n], shares[n]))
            taken[name] += 1
            if name == "mixed":
                mixed.append((row, column))
            else:
                grid[row][column] = name
                grid[SIDE_ROWS - 1 - row][CORE - 1 - column] = name

    # Orient the shared pairs
    def mirror(cell):
        return SIDE_ROWS - 1 - cell[0], CORE - 1 - cell[1]

    def offset(choice):
        cells = [cell if flip == 0 else mirror(cell) for cell, flip in zip(mixed, choice)]
        dx = sum(column for _, column in cells) / len(cells) - (CORE - 1) / 2
        dy = sum(physical_row(row) for row, _ in cells) / len(cells)
        return (dx * PITCH_X) ** 2 + dy ** 2, choice

    _, best = min(offset(choice) for choice in itertools.product((0, 1), repeat=len(mixed)))
    for cell, flip in zip(mixed, best):
        b0 = cell if flip == 0 else mirror(cell)
        bd = mirror(b0)
        grid[b0[0]][b0[1]] = "b0"
        grid[bd[0]][bd[1]] = "bd"

    # Check against the schematic's sections
    for name, count in SECTIONS:
        placed = sum(row.count(name) for row in grid)
        if placed != count:
            raise ValueError(f"{name}: {placed} cells placed, the schematic has {count}")
    return grid


class Stack:
    """Vertical positions: ring row, row pairs around their channels with gaps between pairs, ring row."""

    def __init__(self):
        rows = list(range(-1, CORE + 1))
        self.separation = {}
        for upper, lower in zip(rows, rows[1:]):
            paired = 0 <= upper and lower < CORE and upper % 2 == 0
            self.separation[upper] = CHANNEL if paired else GAP
        y, self.y = 0.0, {}
        for row in rows:
            self.y[row] = y
            if row in self.separation:
                y -= PLATE + self.separation[row]
        centre = (self.y[rows[0]] + self.y[rows[-1]]) / 2
        self.y = {row: round(value - centre, 3) for row, value in self.y.items()}

    def channel_below(self, row):
        return self.separation.get(row) == CHANNEL

    def channel_above(self, row):
        return self.separation.get(row - 1) == CHANNEL

    def channel_top(self, upper):
        """Top edge of the channel below row upper."""
        return self.y[upper] - PLATE / 2


_STACK = None


def physical_row(local):
    """Mean height of a side's local row over both sides, for centroid sums."""
    global _STACK
    if _STACK is None:
        _STACK = Stack()
    return (_STACK.y[local_to_global("p", local)] + _STACK.y[local_to_global("n", local)]) / 2


def track_depths(grid):
    """Depth of each net's track below the top of each channel: {(pair, name): um}.

    The nets of a channel are spread evenly over the track band, in
    TRACK_ORDER, and the mirrored channel takes them in reverse, so that a
    cell and its mirror have tabs of equal length.
    """
    depths = {}
    span = CHANNEL - 2 * TRACK_FIRST
    for pair in range(SIDE_ROWS // 2):
        names = {grid[row][column] for row in (2 * pair, 2 * pair + 1) for column in range(CORE)}
        order = [name for name in TRACK_ORDER if name in names]
        if pair >= SIDE_ROWS // 4:
            order.reverse()
        step = span / (len(order) - 1) if len(order) > 1 else 0
        for index, name in enumerate(order):
            depth = TRACK_FIRST + index * step if len(order) > 1 else CHANNEL / 2
            depths[pair, name] = round(depth * 200) / 200
    return depths


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, left, bottom, right, top):
        shape = db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.top.shapes(self.layer(spec)).insert(shape)

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, spec, text, x, y):
        self.top.shapes(self.layer(LABEL[spec])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def column_x(column):
    return (column - (CORE - 1) / 2) * PITCH_X


def draw():
    drawing = Drawing()
    stack = Stack()
    grid = assign_groups()
    depths = track_depths(grid)

    def channel_of(row):
        """Upper row and pair index of the channel that row shares."""
        upper = row if row % 2 == 0 else row - 1
        return upper, side_rows(side_of(row)).index(upper) // 2

    # Core cells, each tab down or up to its net's track
    print(f"drawing {CORE * CORE} array cells")
    reach = {}
    for side in ("p", "n"):
        for local in range(SIDE_ROWS):
            row = local_to_global(side, local)
            upper, pair = channel_of(row)
            for column in range(CORE):
                name = grid[local][column]
                x, y = column_x(column), stack.y[row]
                unit_cell(drawing, x, y)
                end = stack.channel_top(upper) - depths[pair, name]
                if row == upper:
                    tab_x = x - TAB_OFFSET
                    drawing.box(MET3, tab_x - TAB / 2, y - PLATE / 2, tab_x + TAB / 2, end - CUT / 2 - 0.07)
                else:
                    tab_x = x + TAB_OFFSET
                    drawing.box(MET3, tab_x - TAB / 2, y + PLATE / 2, tab_x + TAB / 2, end + CUT / 2 + 0.07)
                drawing.square(VIA2, tab_x, end, CUT)
                reach.setdefault((side, upper, name, end), []).append(tab_x)

    # Dummy ring
    ring = [(row, column) for row in (-1, CORE) for column in range(-1, CORE + 1)]
    ring += [(row, column) for row in range(CORE) for column in (-1, CORE)]
    print(f"drawing {len(ring)} dummy cells")
    for row, column in ring:
        x, y = column_x(column), stack.y[row]
        unit_cell(drawing, x, y)
        if row in (-1, CORE):
            dx, dy = 0, 1 if row < 0 else -1
        else:
            dx, dy = (-1 if column < 0 else 1), 0
        dummy_tie(drawing, x, y, dx, dy)

    # Field geometry, left side; the right side is its mirror
    plate_edge = column_x(-1) - UNIT / 2 - CAPM_CLEAR - 0.03
    buses = {name: plate_edge - 0.5 - index * BUS_PITCH for index, name in enumerate(TRACK_ORDER)}
    field_end = min(buses.values()) - 0.6
    shield_end = field_end + 0.3
    spine_x = field_end - 1.0
    array_top = stack.y[-1] + PLATE / 2 + EXTENSION
    array_bottom = stack.y[CORE] - PLATE / 2 - EXTENSION

    def mirrored(x, side):
        return x if side == "p" else -x

    # Tracks from each net's furthest cell in a channel to its bus
    print(f"drawing {len(reach)} tracks")
    spans = {}
    for (side, upper, name, y), tabs in reach.items():
        bus = mirrored(buses[name], side)
        if side == "p":
            drawing.box(MET2, bus - 0.25, y - TRACK_W / 2, max(tabs) + 0.3, y + TRACK_W / 2)
        else:
            drawing.box(MET2, min(tabs) - 0.3, y - TRACK_W / 2, bus + 0.25, y + TRACK_W / 2)
        drawing.square(VIA1, bus, y, VIA1_CUT)
        spans.setdefault((side, name), []).append(y)

    # Channel shields on met4, tied to the planes
    for upper, separation in stack.separation.items():
        if separation != CHANNEL:
            continue
        top = stack.channel_top(upper)
        shield_top, shield_bottom = top - SHIELD_INSET, top - CHANNEL + SHIELD_INSET
        drawing.box(MET4, shield_end, shield_bottom, -shield_end, shield_top)
        for x in (shield_end + 0.3, -shield_end - 0.3):
            for y in (shield_top - 0.4, shield_bottom + 0.4):
                drawing.square(VIA3, x, y, CUT)

    # Ring rows: met4 strips tied to the planes
    for row in (-1, CORE):
        y = stack.y[row]
        outward = 1 if row < 0 else -1
        drawing.box(MET4, shield_end, y - outward * STRIP_W / 2,
                    -shield_end, y + outward * (PLATE / 2 + EXTENSION / 2 + CUT / 2 + 0.065))
        for x in (shield_end + 0.3, -shield_end - 0.3):
            drawing.square(VIA3, x, y + outward * (PLATE / 2 + EXTENSION / 2), CUT)

    # Ring columns: stubs to the channel shields
    for row in range(CORE):
        y = stack.y[row]
        if stack.channel_below(row):
            reach = stack.channel_top(row) - SHIELD_INSET - 0.1
        else:
            reach = stack.channel_top(row - 1) - CHANNEL + SHIELD_INSET + 0.1
        for column in (-1, CORE):
            x = column_x(column)
            drawing.box(MET4, x - STRIP_W / 2, y, x + STRIP_W / 2, reach)

    # Top-plate strips, exits through the gaps, spines
    print("drawing top-plate routing")
    exits = {"p": [], "n": []}
    for row in range(CORE):
        side, y = side_of(row), stack.y[row]
        drawing.box(MET4, column_x(0), y - STRIP_W / 2, column_x(CORE - 1), y + STRIP_W / 2)
        neighbour = row - 1 if row % 2 == 0 else row + 1
        gap_y = (y + stack.y[neighbour]) / 2
        jog = column_x(CORE - 1) + PITCH_X / 2
        end, spine = column_x(CORE - 1), -spine_x
        if side == "n":
            jog, end, spine = -jog, -end, spine_x
        toward = 1 if gap_y > y else -1
        drawing.box(MET4, end, y - STRIP_W / 2, jog, y + STRIP_W / 2)
        drawing.box(MET4, jog - EXIT_W / 2, y - toward * STRIP_W / 2, jog + EXIT_W / 2, gap_y + toward * EXIT_W / 2)
        drawing.box(MET4, jog, gap_y - EXIT_W / 2, spine, gap_y + EXIT_W / 2)
        exits[side].append(gap_y)

    for side, net in (("p", "xp"), ("n", "xn")):
        x = -spine_x if side == "p" else spine_x
        drawing.box(MET4, x - SPINE_W / 2, min(exits[side]) - EXIT_W / 2, x + SPINE_W / 2, max(exits[side]) + EXIT_W / 2)
        drawing.label(MET4, net, x, min(exits[side]))

    # Bottom-plate buses over their tracks' span, labelled at the lower end
    print("drawing bottom-plate buses and vssa planes")
    for (side, name), ys in spans.items():
        x = mirrored(buses[name], side)
        drawing.box(MET1, x - BUS_W / 2, min(ys) - 0.3, x + BUS_W / 2, max(ys) + 0.3)
        drawing.label(MET1, side + name, x, min(ys))

    # vssa planes over the bus fields
    for sign in (1, -1):
        drawing.box(MET3, sign * field_end, array_bottom, sign * plate_edge, array_top)
    drawing.label(MET3, "vssa", field_end + 0.5, array_top - 0.5)

    return drawing.layout


def unit_cell(drawing, x, y):
    drawing.square(CAPM, x, y, UNIT)
    drawing.square(MET3, x, y, PLATE)
    for dx in (-0.2, 0.2):
        drawing.square(VIA3, x + dx, y, CUT)
    drawing.box(MET4, x - PAD / 2, y - STRIP_W / 2, x + PAD / 2, y + STRIP_W / 2)


def dummy_tie(drawing, x, y, dx, dy):
    """Widen a dummy's plate outward and tie it to the met4 over its top plate."""
    near, far = PLATE / 2, PLATE / 2 + EXTENSION
    centre = PLATE / 2 + EXTENSION / 2
    reach = centre + CUT / 2 + 0.065
    if dx:
        drawing.box(MET3, x + dx * near, y - PLATE / 2, x + dx * far, y + PLATE / 2)
        drawing.box(MET4, x, y - PAD / 2, x + dx * reach, y + PAD / 2)
        for offset in (-0.2, 0.2):
            drawing.square(VIA3, x + dx * centre, y + offset, CUT)
    else:
        drawing.box(MET3, x - PLATE / 2, y + dy * near, x + PLATE / 2, y + dy * far)
        drawing.box(MET4, x - PAD / 2, y, x + PAD / 2, y + dy * reach)
        for offset in (-0.2, 0.2):
            drawing.square(VIA3, x + offset, y + dy * centre, CUT)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/cdac1_array.gds")
    args = parser.parse_args(argv)

    layout = draw()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = layout.top_cell().dbbox()
    print(f"wrote {out}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
