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

# Array pitch: plates 1.22 um apart, above capm.2b's 1.2 um
PITCH_X = PLATE + 1.22
GAP = 1.22

# Bottom-plate tracks on met2, one per net of the side, in every channel.
# The smallest bits sit mid-channel, furthest from the top-plate rows.
TRACK_ORDER = ["b5", "b3", "b1", "b0", "bd", "b2", "bf", "b4"]
TRACK_W = 0.28
TRACK_PITCH = 0.42
TRACK_FIRST = CAPM_CLEAR - 0.14 + 0.165    # tab end 0.165 past the track centre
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


def side_of(row):
    """Rows run p n n p p n n p ..., so that each side's rows are symmetric about the centre."""
    return "p" if row % 4 in (0, 3) else "n"


def assign_groups():
    """Group of every cell of one side's 16 x 32 grid, point-symmetric about its centre.

    Each upper-half slot and its mirror take the same group. The slots are
    visited in an ordered-dither sequence and each goes to the group furthest
    behind its share, so every group is spread over the whole array. The two
    7-cell groups share 7 mirrored pairs, one cell each, oriented to keep each
    centroid within a small fraction of a pitch of the centre.
    """
    half = SIDE_ROWS // 2
    pairs = {name: count // 2 for name, count in SECTIONS if name not in ("b0", "bd")}
    pairs["b0bd"] = 7
    total = sum(pairs.values())
    assert total == half * CORE

    # Visit slots in dither order
    slots = []
    for index in range(total):
        bits = [(index >> bit) & 1 for bit in range(8)]
        column = (bits[0] << 4) | (bits[2] << 3) | (bits[4] << 2) | (bits[6] << 1) | bits[7]
        row = (bits[1] << 2) | (bits[3] << 1) | bits[5]
        slots.append((row, column))

    # Hand each slot to the group furthest behind
    taken = dict.fromkeys(pairs, 0)
    grid = [[None] * CORE for _ in range(SIDE_ROWS)]
    mixed = []
    for index, (row, column) in enumerate(slots):
        name = max(pairs, key=lambda n: (pairs[n] * (index + 1) / total - taken[n], pairs[n]))
        taken[name] += 1
        if name == "b0bd":
            mixed.append((row, column))
        else:
            grid[row][column] = name
            grid[SIDE_ROWS - 1 - row][CORE - 1 - column] = name

    # Orient the shared pairs
    def offset(choice):
        cells = [cell if flip == 0 else mirror(cell) for cell, flip in zip(mixed, choice)]
        dx = sum(column for _, column in cells) / 7 - (CORE - 1) / 2
        dy = sum(physical_row(row) for row, _ in cells) / 7
        return (dx * PITCH_X) ** 2 + dy ** 2, choice

    def mirror(cell):
        return SIDE_ROWS - 1 - cell[0], CORE - 1 - cell[1]

    _, best = min(offset(choice) for choice in itertools.product((0, 1), repeat=7))
    for cell, flip in zip(mixed, best):
        b0 = cell if flip == 0 else mirror(cell)
        bd = mirror(b0)
        grid[b0[0]][b0[1]] = "b0"
        grid[bd[0]][bd[1]] = "bd"
    return grid


def local_to_global(side, local):
    """Global row of a side's local row."""
    base = 2 * local
    if side == "p":
        return base + (local % 2)
    return base + 1 - (local % 2)


class Stack:
    """Vertical positions: ring row, channel, core rows with gaps and channels, ring row."""

    def __init__(self):
        rows = list(range(-1, CORE + 1))
        self.separation = {}
        for upper, lower in zip(rows, rows[1:]):
            if upper < 0 or lower >= CORE or side_of(upper) == side_of(lower):
                self.separation[upper] = CHANNEL
            else:
                self.separation[upper] = GAP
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


def draw(fault=None):
    drawing = Drawing()
    stack = Stack()
    grid = assign_groups()
    track_depth = {name: TRACK_FIRST + index * TRACK_PITCH for index, name in enumerate(TRACK_ORDER)}

    def track_y(upper, name):
        return stack.channel_top(upper) - track_depth[name]

    # Core cells
    print(f"drawing {2 * CORE * CORE // 2} array cells")
    groups = {}
    for side in ("p", "n"):
        for local in range(SIDE_ROWS):
            row = local_to_global(side, local)
            for column in range(CORE):
                groups[row, column] = side + grid[local][column]

    for (row, column), net in groups.items():
        x, y = column_x(column), stack.y[row]
        unit_cell(drawing, x, y)
        name = net[1:]
        if fault == "short_b5_bf" and (row, column) == (0, 0):
            name = "bf"
        if stack.channel_below(row):
            tab_x, end = x - TAB_OFFSET, track_y(row, name)
            drawing.box(MET3, tab_x - TAB / 2, y - PLATE / 2, tab_x + TAB / 2, end - CUT / 2 - 0.07)
        else:
            tab_x, end = x + TAB_OFFSET, track_y(row - 1, name)
            drawing.box(MET3, tab_x - TAB / 2, y + PLATE / 2, tab_x + TAB / 2, end + CUT / 2 + 0.07)
        drawing.square(VIA2, tab_x, end, CUT)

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

    # Channels: tracks, vias to the buses, met4 shields
    print(f"drawing {len(stack.separation) - list(stack.separation.values()).count(GAP)} channels")
    for upper, separation in stack.separation.items():
        if separation != CHANNEL:
            continue
        side = side_of(upper if upper >= 0 else upper + 1)
        top = stack.channel_top(upper)
        for name in TRACK_ORDER:
            y = top - track_depth[name]
            bus = mirrored(buses[name], side)
            inner = mirrored(column_x(CORE - 1) + TAB_OFFSET + 0.3, side)
            outer = bus - 0.25 if side == "p" else bus + 0.25
            drawing.box(MET2, outer, y - TRACK_W / 2, inner, y + TRACK_W / 2)
            drawing.square(VIA1, bus, y, VIA1_CUT)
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
        neighbour = row + 1 if stack.channel_above(row) or row == 0 else row - 1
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

    label_y = array_bottom - 3.0
    for side, net in (("p", "xp"), ("n", "xn")):
        x = -spine_x if side == "p" else spine_x
        drawing.box(MET4, x - SPINE_W / 2, label_y - 0.5, x + SPINE_W / 2, max(exits[side]) + EXIT_W / 2)
        drawing.label(MET4, net, x, label_y)

    # Bottom-plate buses, labelled below the array
    print("drawing bottom-plate buses and vssa planes")
    for side in ("p", "n"):
        channels = [stack.channel_top(upper) - track_depth[name]
                    for upper, separation in stack.separation.items() if separation == CHANNEL
                    for name in TRACK_ORDER
                    if side_of(upper if upper >= 0 else upper + 1) == side]
        for name in TRACK_ORDER:
            x = mirrored(buses[name], side)
            drawing.box(MET1, x - BUS_W / 2, label_y - 0.5, x + BUS_W / 2, max(channels) + 0.2)
            drawing.label(MET1, side + name, x, label_y)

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
