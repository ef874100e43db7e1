import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rule_figures  # noqa: E402

ACTIV, PSD, CONT, METAL1, METAL2, METAL3, TOPMETAL2 = (1, 0), (14, 0), (6, 0), (8, 0), (10, 0), (30, 0), (134, 0)


class Sketch:
    """A small layout typed box by box, in um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("sketch")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left, bottom, right, top)
        self.box(CONT, left + 0.1, bottom + 0.1, left + 0.26, bottom + 0.26)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))

    def save(self, folder, name="sketch.gds"):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


def clean_sketch():
    sketch = Sketch()
    sketch.nplus(0, 0, 2, 2)
    sketch.tie(12, 0, 13, 2)
    # wide lines with legal neighbours, and two thin lines close together
    sketch.box(METAL1, 0, 10, 5, 10.5)
    sketch.box(METAL1, 0, 10.75, 5, 10.95)
    sketch.box(METAL1, 0, 12, 5, 12.2)
    sketch.box(METAL1, 0, 12.4, 5, 12.6)
    sketch.box(METAL2, 0, 20, 5, 20.5)
    sketch.box(METAL2, 0, 20.75, 5, 20.95)
    return sketch


class RuleFigures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def figures(self, sketch):
        return rule_figures.figures(sketch.save(self.folder.name))

    def test_clean_layout(self):
        result = self.figures(clean_sketch())
        # the corner of the N+ square farthest from the tie is 12 um away
        self.assertAlmostEqual(result["lub_distance_um"], 12.0, delta=0.01)
        self.assertEqual(result["wide_space_violations"], 0)
        self.assertAlmostEqual(result["metal1_wide_space_um"], 0.25, delta=0.001)
        self.assertAlmostEqual(result["metal2_wide_space_um"], 0.25, delta=0.001)

    def test_far_nplus(self):
        sketch = clean_sketch()
        sketch.nplus(-30, 5, -1, 6)
        sketch.tie(-33, 5, -32, 6)
        sketch.nplus(30, 0, 55, 1)
        result = self.figures(sketch)
        # the far end of the strip from 30 to 55 um is 42 um from the tie ending at 13 um
        self.assertAlmostEqual(result["lub_distance_um"], 42.0, delta=0.01)

    def test_worst_area_in_both_orders(self):
        for order in (1, -1):
            sketch = Sketch()
            areas = [(0, 0, 5, 1), (40, 0, 55, 1)][::order]
            for area in areas:
                sketch.nplus(*area)
            sketch.tie(-1, 0, 0, 1)
            sketch.tie(30, 0, 31, 1)
            result = self.figures(sketch)
            # 5 um from the first tie, 24 um from the second
            self.assertAlmostEqual(result["lub_distance_um"], 24.0, delta=0.01)

    def test_no_tie(self):
        sketch = Sketch()
        sketch.nplus(0, 0, 1, 1)
        sketch.box(CONT, 0.2, 0.2, 0.36, 0.36)
        self.assertEqual(self.figures(sketch)["lub_distance_um"], float("inf"))

    def test_metal1_space_beside_wide_line(self):
        sketch = clean_sketch()
        sketch.box(METAL1, 20, 0, 25, 0.5)
        sketch.box(METAL1, 20, 0.7, 25, 0.9)
        result = self.figures(sketch)
        self.assertEqual(result["wide_space_violations"], 1)
        self.assertAlmostEqual(result["metal1_wide_space_um"], 0.2, delta=0.001)

    def test_short_run_is_legal(self):
        sketch = clean_sketch()
        sketch.box(METAL1, 20, 0, 25, 0.5)
        sketch.box(METAL1, 20, 0.7, 20.8, 0.9)
        self.assertEqual(self.figures(sketch)["wide_space_violations"], 0)

    def test_metal2_space_beside_wide_line(self):
        sketch = clean_sketch()
        sketch.box(METAL2, 20, 0, 25, 0.5)
        sketch.box(METAL2, 20, 0.73, 25, 0.93)
        result = self.figures(sketch)
        self.assertEqual(result["wide_space_violations"], 1)
        self.assertAlmostEqual(result["metal2_wide_space_um"], 0.23, delta=0.001)

    def test_closest_space_in_both_orders(self):
        for order in (1, -1):
            sketch = clean_sketch()
            neighbours = [(20, 0.8, 25, 1.0), (20, -0.5, 25, -0.3)][::order]
            sketch.box(METAL2, 20, 0, 25, 0.5)
            for neighbour in neighbours:
                sketch.box(METAL2, *neighbour)
            self.assertAlmostEqual(self.figures(sketch)["metal2_wide_space_um"], 0.25, delta=0.001)

    def test_very_wide_lines(self):
        sketch = clean_sketch()
        sketch.box(METAL3, 0, 40, 11, 51)
        sketch.box(METAL3, 11.5, 40, 12, 51)
        result = self.figures(sketch)
        # 0.5 um clears the 0.24 um rule but not the 0.6 um one
        self.assertEqual(result["wide_space_violations"], 1)

    def test_topmetal2(self):
        sketch = clean_sketch()
        sketch.box(TOPMETAL2, 0, 100, 60, 106)
        sketch.box(TOPMETAL2, 0, 110, 60, 112)
        result = self.figures(sketch)
        self.assertEqual(result["wide_space_violations"], 1)
        self.assertAlmostEqual(result["topmetal2_wide_space_um"], 4.0, delta=0.001)

    def test_missing_file(self):
        with self.assertRaises(rule_figures.RuleError):
            rule_figures.figures(os.path.join(self.folder.name, "absent.gds"))

    def test_garbled_file(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x00\x03not a layout")
        with self.assertRaises(rule_figures.RuleError):
            rule_figures.figures(path)

    def test_layout_without_active(self):
        sketch = Sketch()
        sketch.box(METAL1, 0, 0, 1, 1)
        with self.assertRaises(rule_figures.RuleError):
            self.figures(sketch)

    def test_ports_against_netlist(self):
        sketch = clean_sketch()
        sketch.label(METAL1, "a", 1, 10.25)
        path = sketch.save(self.folder.name)
        netlist = os.path.join(self.folder.name, "sketch.spice")
        with open(netlist, "w") as handle:
            handle.write(".subckt sketch a\n+ b\nR1 a b 1k\n.ends sketch\n")
        with self.assertRaises(rule_figures.RuleError):
            rule_figures.figures(path, netlist=netlist)
        sketch.label(METAL2, "b", 1, 20.25)
        path = sketch.save(self.folder.name)
        self.assertEqual(rule_figures.figures(path, netlist=netlist)["wide_space_violations"], 0)
        with self.assertRaises(rule_figures.RuleError):
            rule_figures.figures(path, "sketch", os.path.join(self.folder.name, "absent.spice"))

    def test_command_fails_on_missing_file(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "rule_figures.py"),
                                 os.path.join(self.folder.name, "absent.gds")], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
