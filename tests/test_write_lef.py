import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import write_lef  # noqa: E402

METAL1, METAL2, METAL3, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (126, 0)
METAL2_PIN, METAL3_PIN, TOPMETAL1_PIN = (10, 2), (30, 2), (126, 2)
LEF_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


class Sketch:
    """A small layout typed box by box, in um."""

    def __init__(self, name="block"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def save(self, folder, name="sketch.gds"):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


def block():
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 20, 10)
    # a, a Metal2 line from the west edge with its pin shape at the end
    sketch.box(METAL2, 0, 4, 6, 4.4)
    sketch.box(METAL2_PIN, 0, 4, 0.4, 4.4)
    sketch.label(METAL2_PIN, "a", 0.2, 4.2)
    # vss, a label alone, whose pin is the Metal3 strap under it
    sketch.box(METAL3, 14, 0, 14.4, 10)
    sketch.label(METAL3_PIN, "vss", 14.2, 9.8)
    # a TopMetal1 plate of no port
    sketch.box(TOPMETAL1, 8, 2, 12, 8)
    return sketch


def region(rects):
    result = db.Region()
    for left, bottom, right, top in rects:
        result.insert(db.DBox(left, bottom, right, top).to_itype(0.001))
    result.merge()
    return result


def parse(text):
    """Pins as {net: (direction, use, {layer: region})} and the obstruction as {layer: region}."""
    pins, obstruction = {}, {}
    section, layer, rects = None, None, {}
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            section = words[1]
            pins[section] = [None, None, {}]
        elif words[0] == "OBS":
            section = "OBS"
        elif words[0] == "DIRECTION":
            pins[section][0] = words[1]
        elif words[0] == "USE":
            pins[section][1] = words[1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rects.setdefault((section, layer), []).append(tuple(float(v) for v in words[1:5]))
    for (section, layer), boxes in rects.items():
        if section == "OBS":
            obstruction[layer] = region(boxes)
        else:
            pins[section][2][layer] = region(boxes)
    return {net: tuple(value) for net, value in pins.items()}, obstruction


class WriteLef(unittest.TestCase):
    def assertSameShape(self, first, second, message=None):
        self.assertTrue((first ^ second).is_empty(), message or f"{first} against {second}")

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.out = os.path.join(self.folder.name, "out", "block.lef")

    def run_writer(self, path, *options):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            status = write_lef.main([path, "--out", self.out, *options])
        return status, errors.getvalue()

    def written(self, sketch, *options):
        status, errors = self.run_writer(sketch.save(self.folder.name), *options)
        self.assertEqual(status, 0, errors)
        with open(self.out) as handle:
            return handle.read()

    def test_size_and_class(self):
        text = self.written(block())
        self.assertIn("VERSION 5.8 ;", text)
        self.assertIn("MACRO block", text)
        self.assertIn("CLASS BLOCK ;", text)
        self.assertIn("ORIGIN 0 0 ;", text)
        self.assertIn("SIZE 20 BY 10 ;", text)

    def test_pins_on_their_metal(self):
        pins, _ = parse(self.written(block(), "--pin", "vss=inout:ground", "--pin", "a=input"))
        self.assertEqual(sorted(pins), ["a", "vss"])
        self.assertEqual(pins["a"][:2], ("INPUT", "SIGNAL"))
        self.assertEqual(pins["vss"][:2], ("INOUT", "GROUND"))
        self.assertEqual(list(pins["a"][2]), ["Metal2"])
        self.assertSameShape(pins["a"][2]["Metal2"], region([(0, 4, 0.4, 4.4)]))
        self.assertSameShape(pins["vss"][2]["Metal3"], region([(14, 0, 14.4, 10)]))

    def test_pin_from_metal(self):
        pins, _ = parse(self.written(block(), "--pin-shape", "metal"))
        self.assertSameShape(pins["a"][2]["Metal2"], region([(0, 4, 6, 4.4)]))
        self.assertEqual(pins["a"][:2], ("INOUT", "SIGNAL"))

    def test_obstruction_on_every_layer(self):
        pins, obstruction = parse(self.written(block()))
        self.assertEqual(sorted(obstruction), sorted(LEF_LAYERS))
        frame = region([(0, 0, 20, 10)])
        for layer in ["Metal1", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]:
            self.assertSameShape(obstruction[layer], frame, layer)

        # the pin and the space around it are open, the rest of the line is not
        pin = pins["a"][2]["Metal2"]
        self.assertTrue((obstruction["Metal2"] & pin).is_empty())
        self.assertTrue((obstruction["Metal2"] & region([(0, 3.8, 0.6, 3.99)])).is_empty())
        self.assertEqual((region([(0, 4, 6, 4.4)]) - pin - obstruction["Metal2"]).area(), 0)
        self.assertTrue((obstruction["Metal3"] & pins["vss"][2]["Metal3"]).is_empty())
        self.assertFalse((obstruction["Metal2"] & region([(0, 3, 1, 3.5)])).is_empty())

    def test_table_of_agr_top(self):
        sketch = Sketch("agr_top")
        names = list(write_lef.PINS["agr_top"])
        for index, name in enumerate(names):
            sketch.box(METAL3, 0, index, 2, index + 0.4)
            sketch.label(METAL3_PIN, name, 0.2, index + 0.2)
        pins, _ = parse(self.written(sketch))
        self.assertEqual(pins["avdd"][:2], ("INOUT", "POWER"))
        self.assertEqual(pins["vss"][:2], ("INOUT", "GROUND"))
        self.assertEqual(pins["test_en"][0], "INPUT")
        self.assertEqual(pins["flag"][0], "OUTPUT")
        self.assertEqual(pins["out"][0], "OUTPUT")

        # one pin of the table left out
        sketch = Sketch("agr_top")
        sketch.box(METAL3, 0, 0, 2, 0.4)
        sketch.label(METAL3_PIN, "vin", 0.2, 0.2)
        status, errors = self.run_writer(sketch.save(self.folder.name))
        self.assertEqual(status, 1)
        self.assertIn("no label for pin avdd", errors)

    def test_no_pin_labels(self):
        sketch = Sketch()
        sketch.box(METAL1, 0, 0, 20, 10)
        sketch.label(METAL1, "a", 1, 1)
        status, errors = self.run_writer(sketch.save(self.folder.name))
        self.assertEqual(status, 1)
        self.assertIn("no pin label", errors)
        self.assertFalse(os.path.exists(self.out))

    def test_label_off_metal(self):
        sketch = block()
        sketch.label(TOPMETAL1_PIN, "b", 2, 2)
        status, errors = self.run_writer(sketch.save(self.folder.name))
        self.assertEqual(status, 1)
        self.assertIn("label b on TopMetal1.pin at (2, 2): no TopMetal1 metal under it", errors)

    def test_garbled_file(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x00\x03not a layout")
        status, errors = self.run_writer(path)
        self.assertEqual(status, 1)
        self.assertIn("not readable as a layout", errors)

    def test_garbled_pin_option(self):
        status, errors = self.run_writer(block().save(self.folder.name), "--pin", "a=sideways")
        self.assertEqual(status, 1)
        self.assertIn("--pin a=sideways", errors)

    def test_missing_cell(self):
        status, errors = self.run_writer(block().save(self.folder.name), "--cell", "other")
        self.assertEqual(status, 1)
        self.assertIn("no cell other", errors)

    def test_corner_away_from_origin(self):
        sketch = block()
        sketch.cell.transform(db.DTrans(db.DVector(-5, 2)))
        path = sketch.save(self.folder.name)
        status, errors = self.run_writer(path)
        self.assertEqual(status, 1)
        self.assertIn("lower-left corner at (-5, 2), not 0,0", errors)

        status, errors = self.run_writer(path, "--shift")
        self.assertEqual(status, 0, errors)
        with open(self.out) as handle:
            pins, _ = parse(handle.read())
        self.assertSameShape(pins["a"][2]["Metal2"], region([(0, 4, 0.4, 4.4)]))

    def test_enclosed_pin_is_reported(self):
        sketch = block()
        sketch.box(METAL2_PIN, 9, 4.8, 9.2, 5.0)
        sketch.box(METAL2, 9, 4.8, 9.2, 5.0)
        sketch.label(METAL2_PIN, "c", 9.1, 4.9)
        status, errors = self.run_writer(sketch.save(self.folder.name))
        self.assertEqual(status, 0, errors)
        self.assertIn("pin c on Metal2 is enclosed", errors)
        self.assertNotIn("pin a on", errors)

    def test_command_fails_on_missing_file(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "write_lef.py"),
                                 os.path.join(self.folder.name, "absent.gds"), "--out", self.out],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("absent.gds: no such file", result.stderr)
        self.assertFalse(os.path.exists(self.out))


if __name__ == "__main__":
    unittest.main()
