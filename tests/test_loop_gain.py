import os
import re
import subprocess
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "tian_known_loop.spice")
BENCH = os.path.join(ROOT, "benches", "loop.spice")


def analytic():
    frequency = np.logspace(3, 10, 200001)
    s = 2j * np.pi * frequency
    load = 1 / (1 / 20e3 + s * 2e-12)
    output = 1 / (1 / 1e6 + s * 1e-12 + 1 / (2e3 + load))
    loop = 1e-3 * 0.5 * output * load / (2e3 + load)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 20 * np.log10(abs(loop[0])), frequency[index], np.angle(loop[index], deg=True)


def tian_line(path):
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip().startswith("define tian")]
    if len(lines) != 1:
        raise AssertionError(f"{path}: {len(lines)} tian definitions")
    return lines[0]


class TianLoopGain(unittest.TestCase):
    def test_bench_uses_the_tested_formula(self):
        self.assertEqual(tian_line(BENCH), tian_line(CASE))

    def test_known_loop(self):
        result = subprocess.run(["ngspice", "-b", CASE], capture_output=True, text=True, timeout=120,
                                env={**os.environ, "HOME": os.environ.get("HOME", "/tmp")})
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
        for name in ("gain_db", "crossover_hz", "lag_deg"):
            self.assertIn(name, figures, result.stdout)
        gain, crossover, lag = analytic()
        # 19.8 dB, 25.5 MHz, -95.9 deg; a factor of 2 moves the gain by 6 dB,
        # and a sign slip in the formula moves the phase by 180 deg
        self.assertAlmostEqual(float(figures["gain_db"]), gain, delta=0.05)
        self.assertAlmostEqual(float(figures["crossover_hz"]) / crossover, 1.0, delta=0.005)
        self.assertAlmostEqual(float(figures["lag_deg"]), lag, delta=0.5)


if __name__ == "__main__":
    unittest.main()
