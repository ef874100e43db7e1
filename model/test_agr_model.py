import os
import re
import tempfile
import unittest

import numpy as np

import agr_model
from agr_measure import MeasureError


def write_table(folder, name, columns):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def clock(time, dvdd=1.2, period=200e-9):
    phase = np.mod(time, period)
    return np.where(phase < period / 2, dvdd, 0.0)


class Records(unittest.TestCase):
    def test_switch_table(self):
        text = "x\nswitch 1.0 0.004 3e-14 1.1e-12 -2e-15\nswitch 1.1 0.002 3e-14 1.1e-12 -2e-15\n"
        table = agr_model.switch_table(text)
        self.assertEqual(table.shape, (2, 5))
        self.assertAlmostEqual(1 / table[1, 1], 500.0)

    def test_switch_garbled(self):
        with self.assertRaises(agr_model.ModelError):
            agr_model.switch_table("switch 1.0 0.004 3e-14 x -2e-15\nswitch 1.1 0.002 3e-14 1e-12 0\n")
        with self.assertRaises(agr_model.ModelError):
            agr_model.switch_table("switch 1.0 0.004 3e-14 1e-12\nswitch 1.1 0.002 3e-14 1e-12\n")
        with self.assertRaises(agr_model.ModelError):
            agr_model.switch_table("switch 1.0 0.004 3e-14 1e-12 0\n")

    def test_loop_table_in_linear_gain(self):
        text = "loop 0.85 60 4e7\nloop 1.65 80 5e7\nloop 2.45 66 6e7\n"
        table, unity = agr_model.loop_table(text)
        self.assertAlmostEqual(table[1, 1], 1e4)
        self.assertAlmostEqual(table[0, 1], 1e3)
        self.assertAlmostEqual(unity, 5e7)

    def test_slew(self):
        rates = agr_model.slew("slew_rise 2.6e7\nslew_fall 1.3e7\n")
        self.assertEqual(rates, {"slew_rise": 2.6e7, "slew_fall": 1.3e7})
        with self.assertRaises(agr_model.ModelError):
            agr_model.slew("slew_rise 2.6e7\n")
        with self.assertRaises(agr_model.ModelError):
            agr_model.slew("slew_rise 2.6e7\nslew_fall -1e7\n")

    def test_phase_timing(self):
        text = ("clk_fall_to_p2_rise_ns = 7.5\nclk_rise_to_p2_fall_ns = 3.2\n"
                "p1a_advance_ns = 2.0\ngap_p1_p2_ns = 1.9\ngap_p2_p1_ns = 1.8\ngap_p2_p1a_ns = 2.4\n")
        timing = agr_model.phase_timing(text)
        self.assertAlmostEqual(timing["p1_fall_ns"], 5.6)
        self.assertAlmostEqual(timing["p1a_fall_ns"], 3.6)
        self.assertAlmostEqual(timing["read_ns"], 3.2)
        self.assertAlmostEqual(timing["p1a_after_p2_ns"], 2.4)
        with self.assertRaises(agr_model.ModelError):
            agr_model.phase_timing(text.replace("gap_p2_p1a_ns = 2.4", "gap_p2_p1a_ns = nan"))
        with self.assertRaises(agr_model.ModelError):
            agr_model.phase_timing(text.replace("p1a_advance_ns", "advance"))

        self.assertEqual(set(timing), set(agr_model.PHASE_PARAMETERS))

    def test_overlay_needs_every_phase_line(self):
        timing = {name: 1.0 for name in agr_model.PHASE_PARAMETERS}
        with open(agr_model.TYPED_PARAMETERS) as handle:
            template = handle.read()
        text = agr_model.overlay_timing(template, timing, "# test")
        self.assertIn("\nread_ns 1\n", text)
        self.assertNotIn("read_ns 3.217", text)
        self.assertIn("\nr_column 2000\n", text)
        short = "\n".join(line for line in template.splitlines() if not line.startswith("p1_fall_ns"))
        with self.assertRaises(agr_model.ModelError):
            agr_model.overlay_timing(short, timing, "# test")
        del timing["hold_start_ns"]
        with self.assertRaises(agr_model.ModelError):
            agr_model.overlay_timing(template, timing, "# test")

class Waveforms(unittest.TestCase):
    def test_pedestal_removes_the_loop_error(self):
        # held output = level + 3 mV + 1 mV/V^2 * (level - vcm)^2, loop gain 1000
        vcm = 1.65
        time = np.arange(0, 2010e-9, 0.5e-9)
        clk = clock(time)
        falls = 100e-9 + 200e-9 * np.arange(10)
        levels = vcm + np.array([0, -0.8, -0.6, -0.4, -0.2, 0, 0.2, 0.4, 0.6, 0.8])
        source = levels[np.clip(np.searchsorted(falls, time + 150e-9, side="right") - 1, 0, 9)]
        out = np.full_like(time, vcm)
        for fall, level in zip(falls, levels):
            held = level + 3e-3 + 1e-3 * (level - vcm) ** 2
            held -= (held - vcm) / 1000
            out[(time > fall + 5e-9) & (time < fall + 101e-9)] = held
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "transfer.txt", {"time": time, "clk": clk, "dvdd": np.full_like(time, 1.2),
                                                 "vsrc": source, "out": out})
            loop = np.array([[0.5, 1000.0], [3.0, 1000.0]])
            table = agr_model.pedestal_table(folder, loop, vcm)
        self.assertEqual(table.shape, (9, 2))
        expected = 3e-3 + 1e-3 * (table[:, 0] - vcm) ** 2
        np.testing.assert_allclose(table[:, 1], expected, atol=2e-6)

    def test_pedestal_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                agr_model.pedestal_table(folder, np.array([[0.5, 1e3], [3.0, 1e3]]), 1.65)

    def droop_table(self, folder, slope):
        time = np.arange(0, 12400e-9, 1e-9)
        clk = clock(time)
        p2 = np.where(clk > 0, 0.0, 3.3)
        stretch = (time > 1100e-9) & (time < 11200e-9)
        p2[stretch] = 3.3
        held = (time > 1100e-9) & (time < 11250e-9)
        out = np.full_like(time, 2.0)
        out[held] = 2.0 + slope * (time[held] - 1100e-9)
        return write_table(folder, "droop.txt", {"time": time, "vdd": np.full_like(time, 3.3),
                                                 "dvdd": np.full_like(time, 1.2), "p2": p2,
                                                 "clk": clk, "out": out})

    def test_droop_rate_keeps_its_sign(self):
        for slope in (-50.0, 20.0):
            with tempfile.TemporaryDirectory() as folder:
                self.droop_table(folder, slope)
                self.assertAlmostEqual(agr_model.droop_rate(folder) / slope, 1.0, places=3)

    def test_droop_needs_a_stretch(self):
        with tempfile.TemporaryDirectory() as folder:
            time = np.arange(0, 2000e-9, 1e-9)
            clk = clock(time)
            write_table(folder, "droop.txt", {"time": time, "vdd": np.full_like(time, 3.3),
                                              "dvdd": np.full_like(time, 1.2),
                                              "p2": np.where(clk > 0, 0.0, 3.3), "clk": clk,
                                              "out": np.full_like(time, 2.0)})
            with self.assertRaises(agr_model.ModelError):
                agr_model.droop_rate(folder)


class Decks(unittest.TestCase):
    """The co-simulator's file in a run folder whose path has capitals."""

    def netlist(self, folder):
        path = os.path.join(folder, "cells.spice")
        with open(path, "w") as handle:
            handle.write(".subckt agr_core avdd vss iref inp inn out\n.ends\n")
        return path

    def test_logic_named_by_a_link(self):
        with tempfile.TemporaryDirectory(prefix="Run_Folder_") as base:
            folder = os.path.join(base, "Offset")
            os.makedirs(folder)
            text = agr_model.deck_text("offset", "/dev/null", self.netlist(base), folder)
            arguments = re.findall(r'sim_args=\["([^"]*)"\]', text)
            self.assertEqual(arguments, [agr_model.LOGIC_LINK])
            self.assertTrue(os.path.lexists(os.path.join(folder, agr_model.LOGIC_LINK)))
            self.assertNotIn("$ROOT", text)

    def test_capitals_in_sim_args_refused(self):
        with tempfile.TemporaryDirectory(prefix="Run_Folder_") as folder:
            logic = os.path.join(folder, "Logic.vvp")
            open(logic, "w").close()
            deck = f'a1 [a] [b] logic\n.model logic d_cosim simulation="ivlng" sim_args=["{logic}"]\n'
            with self.assertRaises(agr_model.ModelError) as caught:
                agr_model.check_sim_args(deck, folder)
            self.assertIn(logic.lower(), str(caught.exception))
            open(os.path.join(folder, "logic.vvp"), "w").close()
            agr_model.check_sim_args(deck.replace(logic, "logic.vvp"), folder)
            with self.assertRaises(agr_model.ModelError):
                agr_model.check_sim_args(deck.replace(logic, "missing.vvp"), folder)

    def test_cosim_failures_found(self):
        good = "Circuit: offset\nDoing analysis at TEMP = 27.000000\nNo. of Data Rows : 12\n"
        self.assertIsNone(agr_model.cosim_failure(good))
        missing = good + "/tmp/x/agr_logic.vvp: Unable to open input file.\n"
        self.assertIn("Unable to open", agr_model.cosim_failure(missing))
        counts = good + "Error: mismatched XSPICE/co-simulator input counts: 2/0.\n"
        self.assertIn("2/0", agr_model.cosim_failure(counts))

    def test_hanging_run_stopped(self):
        # a stand-in ngspice that reports the missing logic and then waits, as
        # ngspice does
        with tempfile.TemporaryDirectory(prefix="Run_Folder_") as base:
            tools = os.path.join(base, "tools")
            os.makedirs(tools)
            fake = os.path.join(tools, "ngspice")
            with open(fake, "w") as handle:
                handle.write("#!/bin/sh\necho 'agr_logic.vvp: Unable to open input file.'\nexec sleep 60\n")
            os.chmod(fake, 0o755)
            path = os.environ["PATH"]
            os.environ["PATH"] = tools + os.pathsep + path
            try:
                with self.assertRaises(agr_model.ModelError) as caught:
                    agr_model.run_deck("offset", "/dev/null", self.netlist(base), base)
            finally:
                os.environ["PATH"] = path
            self.assertIn("no logic", str(caught.exception))


class Grid(unittest.TestCase):
    def test_even_grid(self):
        table = np.array([[0.0, 0.0, 10.0], [1.0, 2.0, 10.0], [3.0, 6.0, 10.0]])
        grid = agr_model.even_grid(table, 4)
        np.testing.assert_allclose(grid[:, 0], [0, 1, 2, 3])
        np.testing.assert_allclose(grid[:, 1], [0, 2, 4, 6])


if __name__ == "__main__":
    unittest.main()
