import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

import agr_stress

CELLS = """\
.subckt pair avdd vss in out
XMN out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMP out in avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1
Cw out vss 1f
.ends pair
.subckt agr_top avdd vss vin out flag
Xfirst avdd vss vin mid pair
Xsecond avdd vss mid out pair
XMlong mid vin vss vss sg13_hv_nmos w=1u l=600n ng=1
Xbuffer flag vin avdd vss lvbuf
.ends agr_top
.subckt lvbuf y a vdd vss
XN0 y a vss vss sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
.ends lvbuf
"""

DECK = """\
* run at tt
.include cells.spice
Vavdd avdd 0 3.3
Xdut avdd 0 vin out flag agr_top
XMbench out vin 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
.control
tran 1n 10n
.endc
.end
"""


def write_raw(path, waves):
    names = list(waves)
    points = len(waves["time"])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        label = name if name == "time" else f"v({name})"
        header.append(f"\t{index}\t{label}\t{'time' if name == 'time' else 'voltage'}")
    table = np.column_stack([np.asarray(waves[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(table.astype("<f8").tobytes())


def waves(first_gate, second_gate):
    """Four time points: vin drives the first pair, xdut.mid the second."""
    return {
        "time": [0.0, 1e-9, 2e-9, 3e-9],
        "avdd": [3.3, 3.3, 3.3, 3.3],
        "vin": [0.0, first_gate, 0.0, 0.0],
        "xdut.mid": [3.3, 3.3, second_gate, 3.3],
        "out": [0.0, 0.0, -0.2, 3.7],
        "flag": [0.0, 0.0, 0.0, 1.2],
    }


class Stress(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        with open(os.path.join(self.folder.name, "cells.spice"), "w") as handle:
            handle.write(CELLS)
        with open(os.path.join(self.folder.name, "run.sp"), "w") as handle:
            handle.write(DECK)

    def run_figures(self, table):
        write_raw(os.path.join(self.folder.name, "stress.raw"), table)
        devices, nodes, nets = agr_stress.ip_devices(os.path.join(self.folder.name, "run.sp"), "agr_top")
        return agr_stress.stress(devices, nodes, nets, agr_stress.read_raw(
            os.path.join(self.folder.name, "stress.raw")), 3.3)

    def test_devices_below_the_cell_only(self):
        devices, nodes, nets = agr_stress.ip_devices(os.path.join(self.folder.name, "run.sp"), "agr_top")
        self.assertEqual(sorted(device[0] for device in devices),
                         ["xdut.xbuffer.xn0", "xdut.xfirst.xmn", "xdut.xfirst.xmp", "xdut.xmlong",
                          "xdut.xsecond.xmn", "xdut.xsecond.xmp"])
        self.assertIn(("xdut.xsecond.xmn", "n", "hv", 0.45, "out", "xdut.mid", "0", "0"), devices)
        self.assertIn(("xdut.xmlong", "n", "hv", 0.6, "xdut.mid", "vin", "0", "0"), devices)
        self.assertEqual(nets["vss"], "0")

    def test_leaves_list_kit_cells_and_plain_elements(self):
        leaves = []
        agr_stress.ip_devices(os.path.join(self.folder.name, "run.sp"), "agr_top", leaves)
        self.assertIn(("xdut.xfirst.cw", "c", ["xdut.mid", "0"]), leaves)
        self.assertIn(("xdut.xsecond.cw", "c", ["out", "0"]), leaves)
        self.assertIn(("xdut.xmlong", "sg13_hv_nmos", ["xdut.mid", "vin", "0", "0"]), leaves)
        self.assertNotIn("xdut.xbuffer", [name for name, _, _ in leaves])

    def test_worst_in_both_orders(self):
        # 3.6 V on the first nmos gate against 3.5 V on the second pmos (gate -0.2 V, source 3.3 V)
        for first, second, value, worst in ((3.6, -0.2, 3.6, "xdut.xfirst.xmn"),
                                            (3.5, -0.3, 3.6, "xdut.xsecond.xmp")):
            result, names, above = self.run_figures(waves(first, second))
            self.assertAlmostEqual(result["max_vgs_v"], value, delta=1e-9)
            self.assertEqual(names["max_vgs_v"], worst)

    def test_gate_drain_and_drain_source(self):
        result, names, above = self.run_figures(waves(3.0, 3.3))
        # out reaches 3.7 V with the second nmos source at ground, and -0.2 V under its 3.3 V gate
        self.assertAlmostEqual(result["max_vds_v"], 3.7, delta=1e-9)
        self.assertEqual(names["max_vds_v"], "xdut.xsecond.xmn")
        self.assertAlmostEqual(result["max_vgd_v"], 3.5, delta=1e-9)

    def test_node_excursions_and_junctions(self):
        result, names, above = self.run_figures(waves(3.0, 3.3))
        self.assertAlmostEqual(result["node_above_avdd_v"], 0.4, delta=1e-9)
        self.assertAlmostEqual(result["node_below_vss_v"], 0.2, delta=1e-9)
        # the pmos drain at 3.7 V over its 3.3 V well, the nmos drain 0.2 V under ground
        self.assertAlmostEqual(result["junction_forward_v"], 0.4, delta=1e-9)
        self.assertEqual(names["junction_forward_v"], "xdut.xsecond.xmp")

    def test_rating_count(self):
        result, names, above = self.run_figures(waves(3.6, 3.3))
        # the 0.6 um device sees 3.6 V on its gate too, but is rated for it
        self.assertEqual(sorted(above), ["xdut.xfirst.xmn", "xdut.xsecond.xmn", "xdut.xsecond.xmp"])
        self.assertEqual(result["devices_above_rating"], 3)
        self.assertAlmostEqual(result["short_hv_max_v"], 3.6, delta=1e-9)

    def test_low_voltage_devices(self):
        result, names, above = self.run_figures(waves(1.0, 3.3))
        # the lv buffer's drain reaches 1.2 V on flag while its gate is low
        self.assertAlmostEqual(result["lv_max_v"], 1.2, delta=1e-9)

    def test_length_suffixes(self):
        self.assertAlmostEqual(agr_stress.number("0.45u"), 0.45e-6)
        self.assertAlmostEqual(agr_stress.number("600n"), 600e-9)
        self.assertAlmostEqual(agr_stress.number("6e-07"), 6e-7)
        with self.assertRaises(agr_stress.StressError):
            agr_stress.number("long")

    def test_missing_node(self):
        table = waves(3.0, 3.3)
        del table["xdut.mid"]
        with self.assertRaises(agr_stress.StressError):
            self.run_figures(table)

    def test_garbled_raw(self):
        path = os.path.join(self.folder.name, "stress.raw")
        with open(path, "wb") as handle:
            handle.write(b"Title: test\nNo. Variables: 3\nBinary:\n\x00\x01")
        with self.assertRaises(agr_stress.StressError):
            agr_stress.read_raw(path)

    def test_short_raw(self):
        table = waves(3.0, 3.3)
        path = os.path.join(self.folder.name, "stress.raw")
        write_raw(path, table)
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data[:-16])
        with self.assertRaises(agr_stress.StressError):
            agr_stress.read_raw(path)

    def test_command_fails_without_raw(self):
        result = subprocess.run([sys.executable, "agr_stress.py", "--folder", self.folder.name],
                                capture_output=True, text=True, cwd=os.path.dirname(os.path.abspath(__file__)))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
