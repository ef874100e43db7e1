import os
import subprocess
import sys
import tempfile
import unittest
from decimal import Decimal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_fingers.py")
CASE = os.path.join(ROOT, "tests", "cases", "merge_fingers.spice")
GARBLED = os.path.join(ROOT, "tests", "cases", "merge_fingers_garbled.spice")
FLOATING = os.path.join(ROOT, "tests", "cases", "merge_fingers_floating.spice")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402


def run(source, target):
    return subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True)


def devices(lines):
    """MOS lines by name, as nodes and parameters."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X") and words[5].startswith("sg13_"):
            values = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], values)
    return found


class Merged(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.target = os.path.join(cls.folder.name, "sketch_merged.spice")
        cls.result = run(CASE, cls.target)
        with open(CASE) as handle:
            cls.source = handle.read().splitlines()
        with open(cls.target) as handle:
            cls.lines = handle.read().splitlines()
        cls.devices = devices(cls.lines)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def assertSizes(self, name, expected):
        values = self.devices[name][1]
        for key, number in expected.items():
            got = Decimal(values[key]) if key == "ng" else merge_fingers.value(values[key])
            self.assertEqual(got, Decimal(number), f"{name} {key}={values[key]}")

    def test_runs(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr)
        self.assertIn("8 MOS devices merged into 5", self.result.stdout)

    def test_device_count(self):
        self.assertEqual(sorted(self.devices), ["X0", "X3", "X5", "X6", "X7"])

    def test_fingers_summed(self):
        self.assertEqual(self.devices["X0"][0], ["out", "inp", "tail", "vss"])
        self.assertSizes("X0", {"w": "20e-6", "l": "0.6e-6", "ng": 4, "ad": "3.8e-12", "as": "4.55e-12",
                                "pd": "21.52e-6", "ps": "26.82e-6"})

    def test_swapped_fingers(self):
        self.assertEqual(self.devices["X3"][0], ["out", "vbp", "avdd", "avdd"])
        self.assertSizes("X3", {"w": "30e-6", "ng": 2, "ad": "5.13e-12", "pd": "27.76e-6", "as": "9.18e-12",
                                "ps": "55.36e-6"})

    def test_length_and_gate_apart(self):
        self.assertEqual(self.devices["X5"][1]["l"], "2u")
        self.assertEqual(self.devices["X6"][1]["l"], "1u")
        self.assertEqual(self.devices["X7"][0][1], "iref")
        for name in ("X5", "X6", "X7"):
            self.assertNotIn("ng", self.devices[name][1])
            self.assertEqual(self.devices[name][1]["w"], "2.06u")

    def test_single_device_unchanged(self):
        for name in ("X5", "X6", "X7"):
            self.assertIn(next(line for line in self.source if line.startswith(name + " ")), self.lines)

    def test_other_lines_kept_in_order(self):
        # net_9_3 is loose metal, tied to ground only through its Rfloat
        kept = [line for line in self.source if (not line.split()[0].startswith("X") or "sg13_" not in line)
                and not line.startswith("Rfloat0 net_9_3")]
        self.assertEqual([line for line in self.lines if line in kept], kept)
        self.assertNotIn("Rfloat0 net_9_3 0 1e15", self.lines)
        capacitors = [line for line in self.source if line.startswith("C")]
        self.assertEqual(len(capacitors), 4)
        self.assertEqual([line for line in self.lines if line.startswith("C")], capacitors)


class Floating(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.target = os.path.join(self.folder.name, "loose_merged.spice")
        self.result = run(FLOATING, self.target)
        with open(self.target) as handle:
            self.names = [line.split()[0] for line in handle if line.strip() and line[0] in "CRX"]

    def tearDown(self):
        self.folder.cleanup()

    def test_loose_metal_taken_out(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr)
        self.assertEqual(self.names, ["X0", "Cw0", "Cw5", "Rfloat2", "X1", "Cfloat0", "Cfloat1", "Cfloat2"])
        self.assertIn("2 floating nets taken out in series, 0.1 fF less", self.result.stdout)

    def test_series_capacitance(self):
        # net_3_4 between net_1_2 (3 aF) and out (20 aF) leaves 2.6087 aF from
        # net_1_2 to out, and net_1_2 then splits its 70, 50 and 2.6087 aF
        with open(self.target) as handle:
            found = {tuple(line.split()[1:3]): float(line.split()[3]) for line in handle
                     if line.startswith("Cfloat")}
        total = 7e-17 + 5e-17 + 3e-18 * 2e-17 / 2.3e-17
        expected = {("avdd", "vss"): 7e-17 * 5e-17 / total,
                    ("out", "vss"): 7e-17 * 2.6087e-18 / total,
                    ("avdd", "out"): 5e-17 * 2.6087e-18 / total}
        self.assertEqual(set(found), set(expected))
        for pair, farads in expected.items():
            self.assertAlmostEqual(found[pair] / farads, 1.0, places=4)

    def test_net_with_a_device_kept(self):
        # tail has an Rfloat too, but a device drain below it
        self.assertIn("Rfloat2", self.names)
        self.assertIn("Cw5", self.names)

    def test_capacitor_without_value_refused(self):
        with open(FLOATING) as handle:
            text = handle.read().replace("Cw2 avdd net_1_2 5e-17", "Cw2 avdd net_1_2")
        path = os.path.join(self.folder.name, "edited.spice")
        with open(path, "w") as handle:
            handle.write(text)
        result = run(path, os.path.join(self.folder.name, "edited_merged.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("line 6:", result.stderr)


class Refused(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.target = os.path.join(self.folder.name, "merged.spice")

    def tearDown(self):
        self.folder.cleanup()

    def refused(self, source, line_number=None):
        result = run(source, self.target)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(self.target))
        if line_number:
            self.assertIn(f"line {line_number}:", result.stderr)
        return result

    def edited(self, old, new):
        with open(CASE) as handle:
            text = handle.read()
        self.assertIn(old, text)
        path = os.path.join(self.folder.name, "edited.spice")
        with open(path, "w") as handle:
            handle.write(text.replace(old, new, 1))
        return path

    def test_missing_field(self):
        result = self.refused(GARBLED, 5)
        self.assertIn("X1 out inp tail", result.stderr)

    def test_not_a_number(self):
        self.refused(self.edited("w=10u", "w=tenu"), 6)

    def test_unknown_model(self):
        self.refused(self.edited("sg13_hv_pmos ad=4.08p", "sg13_hv_pfet ad=4.08p"), 9)

    def test_unknown_element(self):
        self.refused(self.edited("Cw3 tail vss", "Vw3 tail vss"), 16)

    def test_missing_node(self):
        self.refused(self.edited("X5 tail vbn vss vss", "X5 tail vbn vss"), 10)

    def test_missing_input(self):
        result = self.refused(os.path.join(self.folder.name, "absent.spice"))
        self.assertIn("absent.spice", result.stderr)

    def test_old_output_left_alone(self):
        with open(self.target, "w") as handle:
            handle.write("* earlier\n")
        result = run(GARBLED, self.target)
        self.assertNotEqual(result.returncode, 0)
        with open(self.target) as handle:
            self.assertEqual(handle.read(), "* earlier\n")


if __name__ == "__main__":
    unittest.main()
