import unittest

import numpy as np

import agr_spectrum
from agr_measure import MeasureError


class Spectrum(unittest.TestCase):
    def tone(self, second=0.0, third=0.0, points=4096, signal_bin=449):
        phase = 2 * np.pi * signal_bin * np.arange(points) / points
        return 1.65 + 0.8 * np.sin(phase) + 0.8 * second * np.sin(2 * phase) + 0.8 * third * np.sin(3 * phase)

    def test_known_harmonics(self):
        figures = agr_spectrum.spectrum_figures(self.tone(second=1e-3, third=1e-4), 449)
        self.assertAlmostEqual(figures["thd_dbc"], 10 * np.log10(1e-6 + 1e-8), places=2)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, places=2)
        self.assertAlmostEqual(figures["sndr_db"], -10 * np.log10(1e-6 + 1e-8), places=2)

    def test_spur_order_does_not_matter(self):
        one = agr_spectrum.spectrum_figures(self.tone(second=1e-3, third=1e-4), 449)
        other = agr_spectrum.spectrum_figures(self.tone(second=1e-4, third=1e-3), 449)
        self.assertAlmostEqual(one["sfdr_db"], other["sfdr_db"], places=2)

    def test_no_signal(self):
        with self.assertRaises(MeasureError):
            agr_spectrum.spectrum_figures(np.full(4096, 1.65), 449)


class Static(unittest.TestCase):
    def test_known_error(self):
        levels = np.linspace(0.85, 2.45, 1024)
        bow = 0.5e-3 * ((levels - 1.65) / 0.8) ** 2
        held = levels + 3e-3 + 100e-6 * (levels - 1.65) + bow
        figures = agr_spectrum.static_figures(levels, held)
        self.assertAlmostEqual(figures["gain_error_ppm"], 100.0, places=0)
        self.assertAlmostEqual(figures["worst_error_mv"], 3.0 + 0.08 + 0.5, places=2)
        self.assertAlmostEqual(figures["worst_nonlinearity_mv"], 0.5 * 2 / 3, places=2)

    def test_worst_keeps_its_sign_in_both_orders(self):
        levels = np.linspace(0.85, 2.45, 5)
        for held, worst in ((levels + np.array([1, -4, 2, 0, 0]) * 1e-3, -4.0),
                            (levels + np.array([-1, 4, -2, 0, 0]) * 1e-3, 4.0)):
            self.assertAlmostEqual(agr_spectrum.static_figures(levels, held)["worst_error_mv"], worst)


if __name__ == "__main__":
    unittest.main()
