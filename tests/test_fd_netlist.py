import os
import sys
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import agr_stress  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "agrtrackhold_fd.toml")
TOP = os.path.join(ROOT, "spice", "agr_top_fd.spice")
PLANTED = os.path.join(ROOT, "tests", "cases", "fd_netlist_floating.spice")

# terminals that must reach another device, by cell; bulks are left out
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
CHECKED = {model: 3 for model in MOS}
CHECKED.update({"rppd": 2, "rhigh": 2, "rsil": 2, "cap_cmim": 2, "c": 2, "r": 2, "l": 2})

# the test logic runs through d_cosim, so it is read as a box of pins
BOXES = ("agr_logic",)


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        found, top = agr_stress.parse(agr_stress.logical_lines(path))
        if top:
            raise ValueError(f"{os.path.relpath(path, ROOT)}: element outside a subcircuit: {top[0]}")
        subcircuits.update(found)
    return subcircuits


def unused(subcircuits, top):
    """Terminals on a net that no other device and no port of the top reaches."""
    ports = subcircuits[top][0]
    leaves = []
    agr_stress.flatten(subcircuits, top, top, {port: port for port in ports}, [], set(), leaves)
    devices = {}
    for name, cell, nodes in leaves:
        if cell not in CHECKED and not cell.startswith("sg13g2_") and cell not in BOXES:
            raise ValueError(f"{name}: no subcircuit {cell}")
        for net in nodes:
            devices.setdefault(net, set()).add(name)
    return [f"{name} pin {index + 1} on {net}" for name, cell, nodes in leaves
            for index, net in enumerate(nodes[:CHECKED.get(cell, 0)])
            if net not in ports and devices[net] == {name}]


def fd_netlists():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    paths = []
    for cell in config["cell"]:
        schematic = cell["schematic"]
        paths.extend([schematic] if isinstance(schematic, str) else schematic)
    paths.append(os.path.relpath(TOP, ROOT))
    return [os.path.join(ROOT, path) for path in paths]


class TopFd(unittest.TestCase):
    def test_blocks_present(self):
        missing = [os.path.relpath(path, ROOT) for path in fd_netlists() if not os.path.exists(path)]
        self.assertEqual(missing, [])

    def test_no_unused_device(self):
        subcircuits = read_subcircuits(path for path in fd_netlists() if os.path.exists(path))
        self.assertEqual(unused(subcircuits, "agr_top_fd"), [])


class Planted(unittest.TestCase):
    def test_floating_devices_found(self):
        subcircuits = read_subcircuits([PLANTED])
        self.assertEqual(unused(subcircuits, "planted"),
                         ["planted.xleaf.xms pin 1 on planted.xleaf.spare",
                          "planted.xleaf.xc pin 1 on planted.xleaf.plate",
                          "planted.cw_loose pin 1 on planted.loose"])

    def test_clean_once_removed(self):
        with open(PLANTED) as handle:
            kept = [line for line in handle if not line.startswith(("XMS", "XC", "Cw_loose"))]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "clean.spice")
            with open(path, "w") as handle:
                handle.writelines(kept)
            self.assertEqual(unused(read_subcircuits([path]), "planted"), [])

    def test_missing_subcircuit_refused(self):
        subcircuits = read_subcircuits([PLANTED])
        del subcircuits["leaf"]
        with self.assertRaisesRegex(ValueError, "no subcircuit leaf"):
            unused(subcircuits, "planted")


if __name__ == "__main__":
    unittest.main()
