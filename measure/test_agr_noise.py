import os
import tempfile
import unittest

import agr_noise
import agr_stress

CELLS = """\
.subckt agr_core avdd vss iref inp inn out
X1 fold inp tail vss sg13_hv_nmos w=4u l=0.6u
X2 out inn tail vss sg13_hv_nmos w=4u l=0.6u
X3 out inn tail vss sg13_hv_nmos w=4u l=0.6u
X4 fold vbp source avdd sg13_hv_pmos w=8u l=0.5u
X5 avdd source vss rppd w=2u l=20u
X6 tail iref vss vss sg13_hv_nmos w=4u l=2u
.ends agr_core
"""

DECK = """\
* spot noise
.include cells.spice
Xcore avdd 0 iref inp x out agr_core
.end
"""

SPOT = """\
frequency = 1.000000e+07
inoise_spectrum = 1.0e-08
onoise_n.xcore.x1.nsg13_hv_nmos = 4.0e-09
onoise_n.xcore.x1.nsg13_hv_nmos_idid = 3.0e-09
onoise_n.xcore.x2.nsg13_hv_nmos = 2.0e-09
onoise_n.xcore.x2.nsg13_hv_nmos_idid = 2.0e-09
onoise_n.xcore.x3.nsg13_hv_nmos = 2.0e-09
onoise_n.xcore.x3.nsg13_hv_nmos_idid = 2.0e-09
onoise_n.xcore.x4.nsg13_hv_pmos_idid = 9.0e-09
onoise_n.xcore.x5.nr1 = 5.0e-09
onoise_n.xcore.x5.nr1_body thermal noise = 5.0e-09
onoise_spectrum = 1.0e-08
"""


class NoiseFactor(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        for name, text in (("cells.spice", CELLS), ("run.sp", DECK), ("spot.txt", SPOT)):
            self.write(name, text)

    def write(self, name, text):
        with open(os.path.join(self.folder.name, name), "w") as handle:
            handle.write(text)

    def result(self):
        leaves = []
        devices, nodes, nets = agr_stress.ip_devices(os.path.join(self.folder.name, "run.sp"), "agr_core", leaves)
        values = agr_noise.read_spot(os.path.join(self.folder.name, "spot.txt"))
        return agr_noise.noise_factor(values, devices, leaves, nets)

    def test_known_factor(self):
        result = self.result()
        # the pair is x1 on inp and the two fingers x2, x3 on inn (the port bound to x)
        self.assertEqual(result["pair_devices"], 3)
        # channel noise 9 + 4 + 4 = 17, total 100 (in 1e-18 V2/Hz)
        self.assertAlmostEqual(result["noise_factor"], 100 / 17)
        self.assertAlmostEqual(result["noise_factor_pair_all"], 100 / 24)
        self.assertAlmostEqual(result["resistors_over_pair"], 25 / 17)

    def test_missing_contribution(self):
        self.write("spot.txt", SPOT.replace("onoise_n.xcore.x3.nsg13_hv_nmos_idid = 2.0e-09\n", ""))
        with self.assertRaises(agr_noise.NoiseError):
            self.result()

    def test_garbled_value(self):
        self.write("spot.txt", SPOT.replace("= 3.0e-09", "= 3.0e-0x"))
        with self.assertRaises(agr_noise.NoiseError):
            self.result()

    def test_no_total(self):
        self.write("spot.txt", SPOT.replace("onoise_spectrum", "onoise_other"))
        with self.assertRaises(agr_noise.NoiseError):
            self.result()

    def test_missing_spot_file(self):
        os.remove(os.path.join(self.folder.name, "spot.txt"))
        with self.assertRaises(agr_noise.NoiseError):
            self.result()

    def test_pair_not_found(self):
        self.write("run.sp", DECK.replace("iref inp x out", "iref vcm x out"))
        self.write("cells.spice", CELLS.replace("X2 out inn", "X2 out vbp").replace("X3 out inn", "X3 out vbp"))
        with self.assertRaises(agr_noise.NoiseError):
            self.result()


if __name__ == "__main__":
    unittest.main()
