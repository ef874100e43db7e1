import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import agr_coupling as coupling

PORTS = "avdd dvdd vss vin clk iref vcm test_en out flag"

# x to out 0.3f + 200a + 0.1f = 0.6 fF, both orders of the names
# p1: x 0.25 fF, xr 0.05 fF, difference 0.2 fF
# p2b: x 0.1 fF, xr 0.8 fF in two pieces, difference 0.7 fF, the worst
# vss is no AVDD net: its difference of 2 fF is not compared
KNOWN = f"""* agr_top, extracted
.subckt agr_top {PORTS}
X0 x p1a out vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=3.5u l=0.45u
X1 x b cap_cmim l=25.8u w=25.8u
X2 xr vss cap_cmim l=25.8u w=25.8u
C0 x out 0.3f
C1 out x 200a
C2 x out 1e-16
C3 x p1 0.25f
C4 p1 xr 5e-17
C5 x p2b 0.1f
C6 xr p2b 0.5f
C7 p2b xr
+ 0.3f
C8 x vss 3f
C9 vss xr 1f
C10 x p1a 0.2f
C11 xr p1a 0.2f
C12 avdd p1ab 1f
C13 vin p2 0.1f
C14 p1b vss 1f
.ends agr_top
"""


def write(directory, text, name="agr_top.spice"):
    path = os.path.join(directory, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(path):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = coupling.main([path])
    figures = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, number = line.split(" = ")
            figures[name] = float(number)
    return status, figures, err.getvalue()


class Known(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_summed_in_both_orders(self):
        status, figures, _ = run(write(self.folder.name, KNOWN))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["x_out_ff"], 0.6, places=9)
        self.assertAlmostEqual(figures["xr_out_ff"], 0.0, places=9)

    def test_worst_net_taken_whichever_plate_is_larger(self):
        status, figures, _ = run(write(self.folder.name, KNOWN))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["xr_x_mismatch_ff"], 0.7, places=9)

    def test_larger_on_x_also_counts(self):
        text = KNOWN.replace("C3 x p1 0.25f", "C3 x p1 1.25f")
        status, figures, _ = run(write(self.folder.name, text))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["xr_x_mismatch_ff"], 1.2, places=9)

    def test_net_off_the_avdd_list_not_compared(self):
        text = KNOWN.replace("C8 x vss 3f", "C8 x vss 30f")
        status, figures, _ = run(write(self.folder.name, text))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["xr_x_mismatch_ff"], 0.7, places=9)

    def test_out_judged_on_its_own(self):
        # 0.6 fF from x to out and none from xr is no AVDD mismatch
        text = KNOWN.replace("C2 x out 1e-16", "C2 x out 2.1e-15")
        status, figures, _ = run(write(self.folder.name, text))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["x_out_ff"], 2.6, places=9)
        self.assertAlmostEqual(figures["xr_x_mismatch_ff"], 0.7, places=9)

    def test_clock_generator_nets_compared(self):
        # x 0.9 fF to the advance delay's capacitor, xr none
        nets = " ".join(coupling.CLOCK_PREFIX + net for net in coupling.CLOCK_AVDD_NETS)
        text = KNOWN.replace(".ends", f"Xclock {nets} clock_nets\nC20 xclock_delay_rc x 0.9f\n.ends")
        status, figures, _ = run(write(self.folder.name, text))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["xr_x_mismatch_ff"], 0.9, places=9)

    def test_table_lists_every_net(self):
        out = io.StringIO()
        with redirect_stdout(out):
            coupling.main([write(self.folder.name, KNOWN)])
        listed = {line.split()[0] for line in out.getvalue().splitlines()[1:] if " = " not in line}
        self.assertTrue({"out", "p1", "p2b", "vss", "p1a"} <= listed)


class Refused(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def assertRefused(self, path, words):
        status, figures, err = run(path)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn(words, err)

    def test_missing_netlist(self):
        self.assertRefused(os.path.join(self.folder.name, "absent.spice"), "not readable")

    def test_capacitor_without_value(self):
        self.assertRefused(write(self.folder.name, KNOWN.replace("C3 x p1 0.25f", "C3 x p1")),
                           "two nets and a value")

    def test_value_that_is_no_number(self):
        self.assertRefused(write(self.folder.name, KNOWN.replace("0.25f", "0.2.5f")), "not a capacitance")

    def test_binary_file(self):
        path = os.path.join(self.folder.name, "agr_top.spice")
        with open(path, "wb") as handle:
            handle.write(bytes(range(256)) * 4)
        self.assertRefused(path, "coupling")

    def test_no_capacitors(self):
        text = "\n".join(line for line in KNOWN.splitlines() if not line.startswith(("C", "+")))
        self.assertRefused(write(self.folder.name, text), "no capacitor")

    def test_missing_x(self):
        text = "\n".join(line for line in KNOWN.splitlines()
                         if not (line.startswith("C") and " x " in f" {line} "))
        self.assertRefused(write(self.folder.name, text), "no capacitor on x\n")

    def test_missing_xr(self):
        text = KNOWN.replace(" xr ", " xq ").replace("p2b xr\n", "p2b xq\n")
        self.assertRefused(write(self.folder.name, text), "no capacitor on xr\n")

    def test_missing_avdd_net(self):
        self.assertRefused(write(self.folder.name, KNOWN.replace("p1b", "p1c")), "no net p1b")

    def test_clock_generator_net_renamed(self):
        nets = " ".join(coupling.CLOCK_PREFIX + net for net in coupling.CLOCK_AVDD_NETS)
        nets = nets.replace("xclock_delay_rc", "xclock_delay_node")
        text = KNOWN.replace(".ends", f"Xclock {nets} clock_nets\n.ends")
        self.assertRefused(write(self.folder.name, text), "xclock_delay_rc")


if __name__ == "__main__":
    unittest.main()
