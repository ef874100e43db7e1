import contextlib
import io
import os
import shutil
import tempfile
import unittest

import agr_phases_cosim

LOG = """\
Circuit: agr_clockgen phase timing across one stretch from the test logic
t_clk_rise          =  7.00050e-07
clk_high_ns = 1.0000000000e+02
clk_rise_to_p2_fall_ns = 3.2170000000e+00
clk_fall_to_p2_rise_ns = 7.4960000000e+00
p2_fall_to_p1_rise_ns = 1.992
p2_fall_to_p1a_rise_ns = 2.401
clk_fall_to_p1a_fall_ns = 3.466
clk_fall_to_p1_fall_ns = 5.493
p1a_advance_ns = 2.027
stretch_rise_ns = 1000.4
stretch_high_ns = 10000
stretch_p2_high_ns = 10095.8
stretch_clocks = 50
stretch_p1a_max_v = 0.001
flag_delay_ns = 0.01
"""


class PhasesCosim(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write_log(self, text):
        with open(os.path.join(self.folder.name, "run.log"), "w") as handle:
            handle.write(text)

    def test_known_figures(self):
        self.write_log(LOG)
        deck = agr_phases_cosim.read_log(os.path.join(self.folder.name, "run.log"))
        self.assertEqual(deck["clk_rise_to_p2_fall_ns"], 3.217)
        model = {"stretch_rise_ns": 1000.0, "stretch_p2_high_ns": 10095.721, "flag_delay_ns": 0.0}
        errors = agr_phases_cosim.compare(deck, model)
        self.assertAlmostEqual(errors["stretch_p2_error_ns"], 0.079, places=9)
        self.assertAlmostEqual(errors["flag_delay_error_ns"], 0.01, places=9)

    def test_parameters_from_deck(self):
        self.write_log(LOG)
        deck = agr_phases_cosim.read_log(os.path.join(self.folder.name, "run.log"))
        with open(agr_phases_cosim.TEMPLATE) as handle:
            text = agr_phases_cosim.model_parameters(handle.read(), deck)
        self.assertIn("\nhold_start_ns 7.496\n", text)
        self.assertIn("\nr_column 2000\n", text)

    @unittest.skipUnless(shutil.which("iverilog"), "no Icarus")
    def test_model_on_deck_timing(self):
        self.write_log(LOG)
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(agr_phases_cosim.main(["--folder", self.folder.name]), 0)
        self.assertIn("stretch_p2_error_ns = 0.079000\n", printed.getvalue())
        with open(os.path.join(self.folder.name, "agr_phases_cosim_model.log")) as handle:
            model = agr_phases_cosim.read_figures(handle.read(), agr_phases_cosim.MODEL_FIGURES, "model")
        self.assertAlmostEqual(model["stretch_p2_high_ns"], 10100 + 3.217 - 7.496, places=6)
        self.assertEqual(model["flag_delay_ns"], 0.0)

    def test_missing_log(self):
        with self.assertRaises(agr_phases_cosim.CosimError):
            agr_phases_cosim.read_log(os.path.join(self.folder.name, "run.log"))
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(agr_phases_cosim.main(["--folder", self.folder.name]), 1)

    def test_missing_figure(self):
        self.write_log(LOG.replace("flag_delay_ns = 0.01\n", ""))
        with self.assertRaises(agr_phases_cosim.CosimError):
            agr_phases_cosim.read_log(os.path.join(self.folder.name, "run.log"))

    def test_garbled_figure(self):
        for value in ("nan", "1.2.3", "", "inf"):
            with self.subTest(value=value):
                self.write_log(LOG.replace("stretch_p2_high_ns = 10095.8", "stretch_p2_high_ns = " + value))
                with self.assertRaises(agr_phases_cosim.CosimError):
                    agr_phases_cosim.read_log(os.path.join(self.folder.name, "run.log"))

    def test_other_sequence(self):
        self.write_log(LOG)
        deck = agr_phases_cosim.read_log(os.path.join(self.folder.name, "run.log"))
        model = {"stretch_rise_ns": 1200.0, "stretch_p2_high_ns": 10095.721, "flag_delay_ns": 0.0}
        with self.assertRaises(agr_phases_cosim.CosimError):
            agr_phases_cosim.compare(deck, model)


if __name__ == "__main__":
    unittest.main()
