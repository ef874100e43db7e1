import math
import os
import tempfile
import unittest

import numpy as np

import agr_thd_sweep as sweep
from agr_measure import MeasureError
import agr_model
from agr_model import ModelError

PERIOD = 200e-9
DVDD = 1.2


def held_record(path, signal_bin, second):
    """CLK pin and an output that holds each sample from one falling edge to
    the next, for one warm-up and 64 read periods."""
    time = np.arange(0, 66 * PERIOD, 0.5e-9)
    phase = np.mod(time, PERIOD)
    clk = DVDD * np.clip(np.minimum(phase / 0.5e-9, (100e-9 - phase) / 0.5e-9 + 1), 0, 1)
    index = np.floor((time - 100.25e-9) / PERIOD) - 1
    x = 2 * math.pi * signal_bin * index / 64
    out = 1.65 + 0.8 * np.sin(x) + second * np.sin(2 * x)
    with open(path, "w") as handle:
        handle.write("time clk dvdd out\n")
        for row in zip(time, clk, np.full_like(time, DVDD), out):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


class Bins(unittest.TestCase):
    def test_odd_bins_to_half_the_rate(self):
        self.assertEqual(sweep.sweep_bins(), list(range(1, 32, 2)))

    def test_frequency_of_a_bin(self):
        self.assertAlmostEqual(sweep.bin_mhz(31), 2.421875)
        self.assertAlmostEqual(sweep.bin_mhz(7), 0.546875)

    def test_corner_pair(self):
        self.assertEqual(sweep.corner_pair("ss_hot:3.0"), ("ss_hot", 3.0))
        for text in ("ss_hot", "ss_hot:", ":3.0"):
            with self.assertRaises(Exception):
                sweep.corner_pair(text)
        with self.assertRaises(ModelError):
            sweep.corner_pair("ss_hot:three")


class Transistors(unittest.TestCase):
    def test_known_second_harmonic_at_bin_31(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "thd.txt")
            held_record(path, 31, 8e-3)
            self.assertAlmostEqual(agr_model.transistor_thd(path, 31), -40.0, places=1)
            held_record(path, 31, 16e-3)
            self.assertAlmostEqual(agr_model.transistor_thd(path, 31), -33.98, places=1)

    def test_missing_and_garbled_records_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "thd.txt")
            with self.assertRaises(ModelError):
                agr_model.transistor_thd(path, 31)
            with open(path, "w") as handle:
                handle.write("time clk dvdd out\n0 0 1.2 1.65\n1e-9 x 1.2 1.65\n")
            with self.assertRaises(MeasureError):
                agr_model.transistor_thd(path, 31)

    def test_missing_parameters_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ModelError):
                sweep.model_sweep("none.vvp", os.path.join(folder, "nokit.par"), 3.3, [31], folder)


class Worst(unittest.TestCase):
    def test_highest_thd_in_both_orders(self):
        rows = [{"corner": "tt", "bin": 31, "model": -66.0, "transistor": -65.0},
                {"corner": "ss_hot", "bin": 31, "model": -58.0, "transistor": -59.0}]
        for order in (rows, rows[::-1]):
            self.assertEqual(sweep.worst_corner(order, 31, "model"), ("ss_hot", -58.0))
            self.assertEqual(sweep.worst_corner(order, 31, "transistor"), ("ss_hot", -59.0))

    def test_no_figure_fails(self):
        rows = [{"corner": "tt", "bin": 31, "model": -66.0, "transistor": None}]
        with self.assertRaises(ModelError):
            sweep.worst_corner(rows, 31, "transistor")


if __name__ == "__main__":
    unittest.main()
