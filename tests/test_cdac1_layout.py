"""Tests of the stage-1 array layout, read back from its GDS."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "draw_cdac1_array.py"

COUNTS = {"b5": 224, "b4": 112, "b3": 56, "b2": 28, "b1": 14, "b0": 7, "bd": 7, "bf": 64}
DUMMIES = 34 * 34 - 32 * 32
PITCH_X = 2.7


def cells_by_net(path, drop_via2=False):
    """[(top net, bottom net, x, y)] of every capm cell, from the GDS's own connectivity."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    if drop_via2:
        shapes = top.shapes(layout.layer(69, 44))
        shapes.erase(next(iter(shapes.each())))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, spec in {"m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
                       "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44)}.items():
        layers[name] = l2n.make_layer(layout.layer(*spec), name)
    texts = {name: l2n.make_text_layer(layout.layer(*spec), name + "_text")
             for name, spec in {"m1": (68, 5), "m3": (70, 5), "m4": (71, 5)}.items()}

    # A via3 on capm reaches the top plate; one beside it, the bottom plate
    top_cut = layers["via3"] & layers["capm"]
    bottom_cut = layers["via3"] - layers["capm"]
    l2n.register(top_cut, "top_cut")
    l2n.register(bottom_cut, "bottom_cut")

    for layer in [*layers.values(), top_cut, bottom_cut]:
        l2n.connect(layer)
    for lower, cut, upper in (("m1", "via1", "m2"), ("m2", "via2", "m3")):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.connect(layers["m3"], bottom_cut)
    l2n.connect(bottom_cut, layers["m4"])
    l2n.connect(layers["capm"], top_cut)
    l2n.connect(top_cut, layers["m4"])
    for name, text in texts.items():
        l2n.connect(layers[name], text)
    l2n.extract_netlist()

    cells = []
    for polygon in layers["capm"].each():
        centre = polygon.bbox().center()
        point = db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu)
        upper = l2n.probe_net(layers["capm"], point)
        lower = l2n.probe_net(layers["m3"], point)
        cells.append((upper.name if upper else None, lower.name if lower else None, point.x, point.y))
    return cells


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


class Layout(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.gds = Path(cls.folder.name) / "cdac1_array.gds"
        print("drawing the array")
        subprocess.run([sys.executable, str(SCRIPT), "--out", str(cls.gds)], check=True, capture_output=True)
        print("reading it back")
        cls.cells = cells_by_net(cls.gds)
        xs = [x for *_, x, _ in cls.cells]
        ys = [y for *_, y in cls.cells]
        cls.centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def group(self, net):
        return [(x, y) for upper, lower, x, y in self.cells if lower == net]

    def test_counts_and_top_plates(self):
        print("cell count of every group, on its own summing node")
        for side, summing in (("p", "xp"), ("n", "xn")):
            for name, count in COUNTS.items():
                cells = [upper for upper, lower, *_ in self.cells if lower == side + name]
                self.assertEqual(len(cells), count, side + name)
                self.assertEqual(set(cells), {summing}, side + name)

    def test_dummies_shorted_to_vssa(self):
        print("dummy ring, both plates on vssa")
        dummies = [cell for cell in self.cells if cell[1] == "vssa"]
        self.assertEqual(len(dummies), DUMMIES)
        self.assertEqual({upper for upper, *_ in dummies}, {"vssa"})
        self.assertEqual(len(self.cells), 2 * 512 + DUMMIES)

    def test_centroids_on_the_centre(self):
        print("centroid of every group on the array's centre")
        for side in "pn":
            for name in COUNTS:
                if name in ("b0", "bd"):
                    continue
                x, y = centroid(self.group(side + name))
                self.assertAlmostEqual(x, self.centre[0], places=3, msg=side + name)
                self.assertAlmostEqual(y, self.centre[1], places=3, msg=side + name)

    def test_seven_cell_groups(self):
        print("b0 and the dummy: mirror images about the centre, together on it")
        for side in "pn":
            b0 = centroid(self.group(side + "b0"))
            bd = centroid(self.group(side + "bd"))
            for axis in (0, 1):
                self.assertAlmostEqual(b0[axis] + bd[axis], 2 * self.centre[axis], places=3, msg=side)
                self.assertLess(abs(b0[axis] - self.centre[axis]), 2.5, side)

    def test_sides_matched(self):
        print("p and n groups in the same columns")
        for name in COUNTS:
            columns = [sorted(round(x, 3) for x, _ in self.group(side + name)) for side in "pn"]
            self.assertEqual(columns[0], columns[1], name)

    def test_reader_sees_a_lost_via(self):
        print("a cell without its via2 is found")
        cells = cells_by_net(self.gds, drop_via2=True)
        counted = sum(1 for _, lower, *_ in cells if lower and lower[1:] in COUNTS)
        self.assertEqual(counted, 2 * 512 - 1)


if __name__ == "__main__":
    unittest.main()
