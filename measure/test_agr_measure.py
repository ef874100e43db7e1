import io
import math
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

import agr_measure as measure

PERIOD = 200e-9
DVDD = 1.2
VDD = 3.3


def clock(time, lows=None):
    """1.2 V clock, high in the first half of each 200 ns period, with 0.5 ns edges."""
    phase = np.mod(time, PERIOD)
    return DVDD * np.clip(np.minimum(phase / 0.5e-9, (100e-9 - phase) / 0.5e-9 + 1), 0, 1)


def write(columns, directory):
    path = os.path.join(directory, "bench.txt")
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def run(argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = measure.main(argv)
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, err.getvalue()


def settling_record(up_error, down_error):
    time = np.linspace(0, 3.3e-6, 66001)
    p2 = np.zeros_like(time)
    out = np.full_like(time, 1.65)
    for start, target, error in ((1.1e-6, 2.45, up_error), (2.2e-6, 0.85, down_error)):
        hold = (time >= start) & (time < start + 1e-6)
        p2[hold] = VDD
        tau = 10e-9
        # exponential tail sized so that the error at 80 ns is exactly the given value
        elapsed = time[hold] - start
        out[hold] = target + error * np.exp(-(elapsed - 80e-9) / tau)
    return {"time": time, "vdd": np.full_like(time, VDD), "p2": p2, "out": out}


class Thd(unittest.TestCase):
    def held(self, second, third):
        n = np.arange(64)
        x = 2 * math.pi * 7 * n / 64
        return 0.8 * np.sin(x) + second * np.cos(2 * x) + third * np.sin(3 * x)

    def test_known_harmonics(self):
        # 8 mV and 4 mV against 0.8 V: 10 log10((1e-4 + 2.5e-5)) = -39.03 dBc
        self.assertAlmostEqual(measure.thd_db(self.held(8e-3, 4e-3), 7), -39.031, places=2)

    def test_factor_two_in_amplitude_moves_six_db(self):
        single = measure.thd_db(self.held(8e-3, 0), 7)
        double = measure.thd_db(self.held(16e-3, 0), 7)
        self.assertAlmostEqual(single, -40.0, places=2)
        self.assertAlmostEqual(double - single, 6.02, places=2)

    def test_ninth_harmonic_counted_tenth_not(self):
        n = np.arange(64)
        x = 2 * math.pi * 7 * n / 64
        ninth = 0.8 * np.sin(x) + 8e-3 * np.sin(9 * x)
        tenth = 0.8 * np.sin(x) + 8e-3 * np.sin(10 * x)
        self.assertAlmostEqual(measure.thd_db(ninth, 7), -40.0, places=2)
        self.assertLess(measure.thd_db(tenth, 7), -200)

    def test_incoherent_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.thd_db(np.zeros(64), 8)


class Edges(unittest.TestCase):
    def test_rising_and_falling_are_not_swapped(self):
        time = np.linspace(0, 1e-6, 20001)
        rises = measure.crossings(time, clock(time), DVDD / 2, +1)
        falls = measure.crossings(time, clock(time), DVDD / 2, -1)
        self.assertAlmostEqual(rises[1] * 1e9, 200.25, places=2)
        self.assertAlmostEqual(falls[0] * 1e9, 100.25, places=2)

    def test_worst_keeps_largest_magnitude_in_either_order(self):
        self.assertEqual(measure.worst([0.2, -0.7]), -0.7)
        self.assertEqual(measure.worst([-0.7, 0.2]), -0.7)
        self.assertEqual(measure.worst([0.3, 0.9]), 0.9)
        self.assertEqual(measure.worst([0.9, 0.3]), 0.9)


class Benches(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.time = np.linspace(0, 2.4e-6, 48001)

    def tearDown(self):
        self.folder.cleanup()

    def transfer_table(self, error):
        time = self.time
        index = np.floor(time / PERIOD)
        vsrc = 1.65 + 0.1 * index
        # the sample taken at the end of each track is held until the next one
        held = 1.65 + 0.1 * index + error
        out = np.where(np.mod(time, PERIOD) < 100e-9, held - 0.1, held)
        return {"time": time, "clk": clock(time), "dvdd": np.full_like(time, DVDD), "vsrc": vsrc, "out": out}

    def test_transfer_error_sign_and_size(self):
        path = write(self.transfer_table(3e-3), self.folder.name)
        status, figures, _ = run(["transfer", "--file", path, "--first", "3", "--count", "6"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["max_error_mv"], 3.0, places=2)
        self.assertAlmostEqual(figures["mean_error_mv"], 3.0, places=2)
        path = write(self.transfer_table(-1.5e-3), self.folder.name)
        status, figures, _ = run(["offset", "--file", path, "--first", "3", "--count", "6"])
        self.assertAlmostEqual(figures["offset_mv"], -1.5, places=2)

    def test_missing_file_fails(self):
        status, _, error = run(["transfer", "--file", os.path.join(self.folder.name, "none.txt")])
        self.assertEqual(status, 1)
        self.assertIn("no such file", error)

    def test_missing_column_fails(self):
        table = self.transfer_table(0)
        del table["vsrc"]
        status, _, error = run(["transfer", "--file", write(table, self.folder.name)])
        self.assertEqual(status, 1)
        self.assertIn("missing column vsrc", error)

    def test_garbled_line_fails(self):
        path = write(self.transfer_table(0), self.folder.name)
        with open(path, "a") as handle:
            handle.write("1e-6 0.5 nonsense 1 2\n")
        status, _, error = run(["transfer", "--file", path])
        self.assertEqual(status, 1)
        self.assertIn("not a number", error)

    def test_too_few_edges_fails(self):
        path = write(self.transfer_table(0), self.folder.name)
        status, _, error = run(["transfer", "--file", path, "--first", "3", "--count", "40"])
        self.assertEqual(status, 1)
        self.assertIn("falling CLK edges", error)

    def test_settling_picks_worse_direction_in_both_orders(self):
        for up, down in ((0.4e-3, -1.2e-3), (-1.2e-3, 0.4e-3)):
            path = write(settling_record(up, down), self.folder.name)
            status, figures, _ = run(["settling", "--file", path])
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["error_80ns_mv"], 1.2, places=2)
            self.assertAlmostEqual(figures["error_60ns_mv"], 1.2 * math.exp(2), places=1)

    def test_settling_needs_two_long_holds(self):
        table = settling_record(1e-3, 1e-3)
        table["p2"][table["time"] > 2.1e-6] = 0
        status, _, error = run(["settling", "--file", write(table, self.folder.name)])
        self.assertEqual(status, 1)
        self.assertIn("1 long holds", error)

    def test_startup_settle_time(self):
        time = np.linspace(0, 1e-6, 10001)
        vdd = np.clip(time / 20e-9, 0, 1) * VDD
        # vbn is within 1 % at 20 + 10 ns ln(100) = 66.1 ns, and vbp, counted from the
        # supply, at 20 + 20 ns ln(100) = 112.1 ns (92.5 ns if counted from ground)
        vbn = 0.8 * (1 - np.exp(-np.clip(time - 20e-9, 0, None) / 10e-9))
        vbp = vdd - 0.9 * (1 - np.exp(-np.clip(time - 20e-9, 0, None) / 20e-9))
        table = {"time": time, "vdd": vdd, "vbn": vbn, "vbp": vbp}
        status, figures, _ = run(["startup", "--file", write(table, self.folder.name),
                                  "--nodes", "vbn", "vbp", "--from-supply", "vbp"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["bias_settle_ns"], 112.1 - 0.2, delta=0.3)

    def test_droop_over_stretched_hold(self):
        time = np.linspace(0, 12e-6, 120001)
        clk = np.where((time > 0.6e-6) & (time < 10.9e-6), 0.0, clock(time))
        p2 = VDD * (clk < DVDD / 2)
        # 0.1 mV/us from 0.6 us, read from 80 ns into the hold (no droop yet) to the
        # rising edge at 10.9 us that ends it
        out = 2.45 - np.where(time > 0.6e-6, (time - 0.6e-6) * 100.0, 0)
        table = {"time": time, "vdd": np.full_like(time, VDD), "dvdd": np.full_like(time, DVDD),
                 "p2": p2, "clk": clk, "out": out}
        status, figures, _ = run(["droop", "--file", write(table, self.folder.name)])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["droop_mv"], 100.0 * (10.9e-6 - 0.6e-6) * 1e3, delta=0.002)

    def test_power_sign_and_value(self):
        # the window ends on a falling edge with no rising edge after it
        time = np.linspace(0, 1.1e-6, 22001)
        table = {"time": time, "clk": clock(time), "dvdd": np.full_like(time, DVDD),
                 "vdd": np.full_like(time, VDD), "i_avdd": np.full_like(time, -200e-6),
                 "i_dvdd": np.full_like(time, -10e-6)}
        status, figures, _ = run(["power", "--file", write(table, self.folder.name),
                                  "--first", "1", "--count", "3"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["total_mw"], 0.66 + 0.012, places=4)


class Supply(unittest.TestCase):
    RIPPLE_HZ = 937.5e3

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def record(self, column, pin, held, spur=0.0):
        time = np.linspace(0, 3.9e-6, 39001)
        ripple = np.sin(2 * math.pi * self.RIPPLE_HZ * time)
        table = {"time": time, "clk": clock(time), "dvdd": np.full_like(time, DVDD),
                 "vdd": np.full_like(time, VDD)}
        table[column] = table[column] + pin * ripple
        # a spur at bin 5 of the held samples must not be read as the ripple
        table["out"] = 1.65 + held * ripple + spur * np.sin(2 * math.pi * 5 / 16 / PERIOD * time)
        return write(table, self.folder.name)

    def measure(self, path, supply):
        return run(["supply", "--file", path, "--supply", supply, "--first", "3", "--count", "16", "--bin", "3"])

    def test_known_rejection_of_each_supply(self):
        status, figures, _ = self.measure(self.record("vdd", 50e-3, 0.5e-3, spur=5e-3), "vdd")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["rejection_db"], 40.0, delta=0.05)
        self.assertAlmostEqual(figures["held_ripple_mv"], 0.5, delta=0.002)
        status, figures, _ = self.measure(self.record("dvdd", 50e-3, 0.025e-3), "dvdd")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["rejection_db"], 66.02, delta=0.05)

    def test_ripple_read_on_the_named_supply(self):
        # the ripple is on DVDD, and AVDD's record is flat
        status, _, error = self.measure(self.record("dvdd", 50e-3, 0.5e-3), "vdd")
        self.assertEqual(status, 1)
        self.assertIn("no ripple", error)

    def test_missing_record_fails(self):
        status, _, error = self.measure(os.path.join(self.folder.name, "none.txt"), "vdd")
        self.assertEqual(status, 1)
        self.assertIn("no such file", error)

    def test_garbled_record_fails(self):
        path = self.record("vdd", 50e-3, 0.5e-3)
        with open(path, "a") as handle:
            handle.write("1e-6 0.5 1.2\n")
        status, _, _ = self.measure(path, "vdd")
        self.assertEqual(status, 1)


def split(table, common=0.0):
    """Differential columns whose difference is the single-ended out and vsrc, centred on VCM."""
    table = dict(table)
    vcm = np.full_like(table["time"], VDD / 2)
    for name in ("out", "vsrc"):
        if name in table:
            value = table.pop(name) - VDD / 2
            table[name + "p"] = vcm + common + value / 2
            table[name + "n"] = vcm + common - value / 2
    table["vcm"] = vcm
    return table


class Differential(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.time = np.linspace(0, 2.4e-6, 48001)

    def staircase(self, error, common=0.0):
        """Differential input stepping 0.4 V a period from -1.6 V, held with the given error."""
        time = self.time
        index = np.floor(time / PERIOD)
        vd = -1.6 + 0.4 * index
        held = np.where(np.mod(time, PERIOD) < 100e-9, vd - 0.4, vd) + error
        return {"time": time, "clk": clock(time), "dvdd": np.full_like(time, DVDD),
                "vsrc": VDD / 2 + vd, "out": VDD / 2 + held}

    def test_transfer_error_is_read_between_the_outputs(self):
        # a common mode of 20 mV on both outputs leaves the differential error alone
        path = write(split(self.staircase(3e-3), common=20e-3), self.folder.name)
        status, figures, _ = run(["transfer", "common_mode", "--differential", "--file", path,
                                  "--first", "1", "--count", "9"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["max_error_mv"], 3.0, places=3)
        self.assertAlmostEqual(figures["mean_error_mv"], 3.0, places=3)
        self.assertAlmostEqual(figures["cm_error_mv"], 20.0, places=3)

    def test_swapped_outputs_change_the_sign(self):
        time = self.time
        table = split({"time": time, "clk": clock(time), "dvdd": np.full_like(time, DVDD),
                       "vsrc": np.full_like(time, VDD / 2), "out": np.full_like(time, VDD / 2 + 1.5e-3)})
        status, figures, _ = run(["offset", "--differential", "--file", write(table, self.folder.name),
                                  "--first", "1", "--count", "1"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["offset_mv"], 1.5, places=4)
        table["outp"], table["outn"] = table["outn"], table["outp"]
        status, figures, _ = run(["offset", "--differential", "--file", write(table, self.folder.name),
                                  "--first", "1", "--count", "1"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["offset_mv"], -1.5, places=4)

    def test_common_mode_picks_the_worst_read_in_either_order(self):
        for first, second in ((10e-3, -25e-3), (-25e-3, 10e-3)):
            table = split(self.staircase(0))
            time = table["time"]
            # held samples read at 400 ns and 1000 ns take the two values
            shift = np.where((time > 300e-9) & (time < 500e-9), first, 0)
            shift += np.where((time > 900e-9) & (time < 1100e-9), second, 0)
            table["outp"] = table["outp"] + shift
            table["outn"] = table["outn"] + shift
            status, figures, _ = run(["common_mode", "--file", write(table, self.folder.name),
                                      "--first", "1", "--count", "9"])
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["cm_error_mv"], -25.0, places=3)

    def startup_table(self, errors):
        """Common mode errors[k] on the held sample read k + 1 periods after power-up."""
        table = split(self.staircase(0))
        step = np.clip(np.floor((table["time"] - 100e-9) / PERIOD).astype(int), 0, len(errors) - 1)
        common = np.array(errors)[step]
        table["outp"] = table["outp"] + common
        table["outn"] = table["outn"] + common
        return write(table, self.folder.name)

    def test_common_mode_start_up_counts_clocks(self):
        errors = [0.3, 0.1, 0.04, 0.02, 0.011, -0.009, 0.005, 0.002, 0.001, 0.001, 0.001, 0.001]
        window = ["--first", "1", "--count", "10"]
        status, figures, _ = run(["cm_startup", "--file", self.startup_table(errors)] + window)
        self.assertEqual(status, 0)
        self.assertEqual(figures["cm_settle_clocks"], 6)
        errors[8] = -0.012
        status, figures, _ = run(["cm_startup", "--file", self.startup_table(errors)] + window)
        self.assertEqual(figures["cm_settle_clocks"], 10)
        # a read after the window is not counted
        errors[8], errors[9] = 0.001, 0.05
        status, figures, _ = run(["cm_startup", "--file", self.startup_table(errors), "--first", "1", "--count", "8"])
        self.assertEqual(figures["cm_settle_clocks"], 6)
        status, figures, _ = run(["cm_startup", "--file", self.startup_table(errors)] + window)
        self.assertEqual(figures["cm_settle_clocks"], 11)

    def test_common_mode_never_settled_leaves_only_its_figure_out(self):
        status, figures, error = run(["transfer", "cm_startup", "--differential", "--first", "1", "--count", "9",
                                      "--file", self.startup_table([0.3, 0.2, 0.1, 0.05, 0.03, 0.02])])
        self.assertEqual(status, 0)
        self.assertNotIn("cm_settle_clocks", figures)
        self.assertIn("max_error_mv", figures)
        self.assertIn("20 mV from VCM at the last read", error)

    def test_even_harmonics_cancel_and_odd_ones_stay(self):
        time = np.linspace(0, 13.1e-6, 131001)
        x = 2 * math.pi * 7 / 64 / PERIOD * np.floor((time - 100e-9) / PERIOD + 1) * PERIOD
        # 10 mV of second harmonic on both outputs, 8 mV of third in antiphase
        common = 10e-3 * np.cos(2 * x)
        odd = 8e-3 * np.sin(3 * x)
        table = {"time": time, "clk": clock(time), "dvdd": np.full_like(time, DVDD),
                 "outp": VDD / 2 + 0.8 * np.sin(x) + odd + common,
                 "outn": VDD / 2 - 0.8 * np.sin(x) - odd + common}
        status, figures, _ = run(["thd", "--differential", "--file", write(table, self.folder.name),
                                  "--first", "1", "--count", "64", "--bin", "7"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["thd_dbc"], -40.0, places=2)

    def test_differential_rejection(self):
        time = np.linspace(0, 3.9e-6, 39001)
        ripple = np.sin(2 * math.pi * 937.5e3 * time)
        # 0.25 mV in antiphase on each output is 0.5 mV differential; the 2 mV on both cancels
        table = {"time": time, "clk": clock(time), "dvdd": np.full_like(time, DVDD),
                 "vdd": VDD + 50e-3 * ripple,
                 "outp": VDD / 2 + 2e-3 * ripple + 0.25e-3 * ripple,
                 "outn": VDD / 2 + 2e-3 * ripple - 0.25e-3 * ripple}
        status, figures, _ = run(["supply", "--differential", "--file", write(table, self.folder.name),
                                  "--first", "1", "--count", "16", "--bin", "3"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["rejection_db"], 40.0, delta=0.05)

    def test_two_supplies_read_from_one_record(self):
        time = np.linspace(0, 3.9e-6, 39001)
        avdd = np.sin(2 * math.pi * 7 / 16 / PERIOD * time)
        dvdd = np.sin(2 * math.pi * 3 / 16 / PERIOD * time)
        table = {"time": time, "clk": clock(time), "dvdd": DVDD + 50e-3 * dvdd, "vdd": VDD + 50e-3 * avdd,
                 "outp": VDD / 2 + 0.25e-3 * avdd + 0.05e-3 * dvdd, "outn": VDD / 2 - 0.25e-3 * avdd}
        path = write(table, self.folder.name)
        status, figures, _ = run(["supply", "--differential", "--file", path, "--supply", "vdd",
                                  "--first", "1", "--count", "16", "--bin", "7", "--prefix", "avdd_"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["avdd_rejection_db"], 40.0, delta=0.05)
        status, figures, _ = run(["supply", "--differential", "--file", path, "--supply", "dvdd",
                                  "--first", "1", "--count", "16", "--bin", "3", "--prefix", "dvdd_"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["dvdd_rejection_db"], 60.0, delta=0.05)

    def test_settling_of_the_difference_in_both_orders(self):
        for up, down in ((0.4e-3, -1.2e-3), (-1.2e-3, 0.4e-3)):
            table = split(settling_record(up, down), common=50e-3)
            status, figures, _ = run(["settling", "--differential", "--file", write(table, self.folder.name)])
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["error_80ns_mv"], 1.2, places=2)

    def test_missing_output_fails(self):
        table = split(self.staircase(0))
        del table["outn"]
        status, _, error = run(["transfer", "--differential", "--file", write(table, self.folder.name)])
        self.assertEqual(status, 1)
        self.assertIn("missing column outn", error)

    def test_garbled_record_fails(self):
        path = write(split(self.staircase(0)), self.folder.name)
        with open(path, "a") as handle:
            handle.write("1e-6 0.5 1.2 1.65 x 1.6 1.7 1.65\n")
        status, _, error = run(["transfer", "common_mode", "--differential", "--file", path])
        self.assertEqual(status, 1)
        self.assertIn("not a number", error)

    def test_missing_record_fails(self):
        status, _, error = run(["cm_startup", "--file", os.path.join(self.folder.name, "none.txt")])
        self.assertEqual(status, 1)
        self.assertIn("no such file", error)


if __name__ == "__main__":
    unittest.main()
