import unittest

from agr_logic_bench import BenchError, read_figure

BENCH = """\
FAIL at 11200.100 ns: first stretch: stretch lasted 49 clocks
failures = 3
../../benches/agr_logic_tb.sv:447: $finish called at 168800000 (1ps)
"""

RESET = """\
reset_unknowns = 0
../../benches/agr_logic_reset_tb.sv:55: $finish called at 12250100 (1ps)
"""


class ReadFigure(unittest.TestCase):
    def test_known_output(self):
        self.assertEqual(read_figure(BENCH, "failures"), 3)
        self.assertEqual(read_figure(RESET, "reset_unknowns"), 0)

    def test_failures_missing(self):
        text = BENCH.replace("failures = 3\n", "")
        with self.assertRaises(BenchError):
            read_figure(text, "failures")

    def test_reset_unknowns_missing(self):
        text = RESET.replace("reset_unknowns = 0\n", "")
        with self.assertRaises(BenchError):
            read_figure(text, "reset_unknowns")

    def test_garbled_number(self):
        for value in ("x", "", "3x", "-1", "1.5", "nan"):
            with self.subTest(value=value), self.assertRaises(BenchError):
                read_figure(BENCH.replace("failures = 3", "failures = " + value), "failures")

    def test_two_lines(self):
        with self.assertRaises(BenchError):
            read_figure(BENCH + "failures = 0\n", "failures")


if __name__ == "__main__":
    unittest.main()
