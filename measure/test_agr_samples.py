import math
import os
import tempfile
import unittest

import agr_samples


class Samples(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, values, log="post.log", name="offset_mv"):
        for number, value in enumerate(values, start=1):
            folder = os.path.join(self.folder.name, f"tt_sample_{number}")
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, log), "w") as handle:
                handle.write(f"other = 7\n{name} = {value}\n")

    def test_known_statistics(self):
        self.write([1, 2, 3, 6])
        result = agr_samples.summary(self.folder.name, "tt", "offset_mv")
        self.assertEqual(result["samples"], 4)
        self.assertAlmostEqual(result["mean"], 3.0)
        # sample sigma, (4 + 1 + 0 + 9) / 3 under the root
        self.assertAlmostEqual(result["sigma"], math.sqrt(14 / 3))
        self.assertEqual(result["worst_sample"], 4)
        self.assertEqual(result["worst"], 6)

    def test_largest_magnitude_in_both_orders(self):
        for values, sample in (([-5, 4], 1), ([4, -5], 2)):
            with self.subTest(values=values):
                self.setUp()
                self.write(values)
                result = agr_samples.summary(self.folder.name, "tt", "offset_mv")
                self.assertEqual(result["worst"], -5)
                self.assertEqual(result["worst_sample"], sample)

    def test_run_log_when_no_post(self):
        self.write([0.5, -0.25], log="run.log")
        self.assertAlmostEqual(agr_samples.summary(self.folder.name, "tt", "offset_mv")["mean"], 0.125)

    def test_sample_without_figure(self):
        self.write([1, 2])
        self.write([3], name="gain_db")
        with self.assertRaises(agr_samples.SampleError):
            agr_samples.summary(self.folder.name, "tt", "offset_mv")

    def test_garbled_value(self):
        self.write(["1.2.3"])
        with self.assertRaises(agr_samples.SampleError):
            agr_samples.summary(self.folder.name, "tt", "offset_mv")

    def test_no_samples(self):
        with self.assertRaises(agr_samples.SampleError):
            agr_samples.summary(self.folder.name, "tt", "offset_mv")
        self.write([1])
        with self.assertRaises(agr_samples.SampleError):
            agr_samples.summary(self.folder.name, "ss_hot", "offset_mv")


if __name__ == "__main__":
    unittest.main()
