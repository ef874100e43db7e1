import os
import re
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "agrtrackhold_fd.toml")
TOP = os.path.join(ROOT, "spice", "agr_top_fd.spice")
PLANTED = os.path.join(ROOT, "tests", "cases", "fd_netlist_floating.spice")

# kit devices by model, with the terminals that must reach another device
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
KIT_DEVICES = {model: (4, ("drain", "gate", "source")) for model in MOS}
KIT_DEVICES.update({
    "rppd": (3, ("plus", "minus")),
    "rhigh": (3, ("plus", "minus")),
    "rsil": (3, ("plus", "minus")),
    "cap_cmim": (2, ("plus", "minus")),
})
TWO_TERMINAL = {"r": "resistor", "c": "capacitor"}

# the test logic is simulated through d_cosim, so it is read as a box of pins
BOXES = ("agr_logic",)


def logical_lines(path):
    """Lines with continuations joined and comments removed, with their line numbers."""
    lines = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = re.split(r";|\s\$\s", line)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            else:
                lines.append((number, line))
    return lines


def read_subcircuits(paths):
    """Subcircuits by name, each as its ports and its elements (name, nodes, model)."""
    found = {}
    for path in paths:
        current = None
        for number, line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            where = f"{os.path.relpath(path, ROOT)} line {number}"
            if keyword == ".subckt":
                current = {"ports": [word for word in words[2:] if "=" not in word], "elements": []}
                found[words[1]] = current
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("."):
                continue
            elif current is None:
                raise ValueError(f"{where}: element outside a subcircuit")
            elif keyword[0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) < 2:
                    raise ValueError(f"{where}: instance without nodes")
                current["elements"].append((words[0], nodes[:-1], nodes[-1]))
            elif keyword[0] in TWO_TERMINAL:
                if len(words) < 4:
                    raise ValueError(f"{where}: {words[0]} needs two nodes and a value")
                current["elements"].append((words[0], words[1:3], TWO_TERMINAL[keyword[0]]))
            else:
                raise ValueError(f"{where}: {words[0]} is no kit device, resistor, capacitor or instance")
    return found


def terminals(subcircuits, top):
    """Every device terminal of the flattened top as (device, terminal, net, checked)."""
    found = []

    def walk(name, prefix, nets):
        for element, nodes, model in subcircuits[name]["elements"]:
            path = prefix + element
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in ("resistor", "capacitor"):
                found.extend((path, end, net, True) for end, net in zip(("plus", "minus"), mapped))
            elif model in KIT_DEVICES:
                count, checked = KIT_DEVICES[model]
                if len(mapped) != count:
                    raise ValueError(f"{path}: {model} takes {count} nodes, not {len(mapped)}")
                names = ("drain", "gate", "source", "bulk") if model in MOS else ("plus", "minus", "bulk")
                found.extend((path, terminal, net, terminal in checked) for terminal, net in zip(names, mapped))
            elif model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(mapped):
                    raise ValueError(f"{path}: {model} has {len(ports)} ports, not {len(mapped)}")
                walk(model, path + ".", dict(zip(ports, mapped)))
            elif model.startswith("sg13g2_") or model in BOXES:
                found.extend((path, f"pin {index + 1}", net, True) for index, net in enumerate(mapped))
            else:
                raise ValueError(f"{path}: no subcircuit {model}")

    walk(top, "", {port: port for port in subcircuits[top]["ports"]})
    return found


def unused(subcircuits, top):
    """Terminals on a net that no other device and no port of the top reaches."""
    devices = {}
    for device, _, net, _ in terminals(subcircuits, top):
        devices.setdefault(net, set()).add(device)
    ports = set(subcircuits[top]["ports"])
    return [f"{device} {terminal} on {net}" for device, terminal, net, checked in terminals(subcircuits, top)
            if checked and net not in ports and devices[net] == {device}]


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
                         ["Xleaf.XMS drain on Xleaf.spare", "Xleaf.XC plus on Xleaf.plate",
                          "Cw_loose plus on loose"])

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
