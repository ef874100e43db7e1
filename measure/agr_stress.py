#!/usr/bin/env python3
"""Largest device voltages and node excursions of the IP in a transient.

Reads the run deck and its cells (run.sp, cells.spice) and the binary rawfile
that the stress bench writes, all in $SIGNOFF_DIR or the folder given. Every MOS
device below the instance of agr_top is found by flattening the netlist, and
its terminal voltages are taken from the saved node voltages. A device node
missing from the rawfile is an error, never a skip.
"""

import argparse
import os
import re
import sys

import numpy as np

MOS = {
    "sg13_hv_nmos": ("n", "hv"), "sg13_lv_nmos": ("n", "lv"),
    "sg13_hv_pmos": ("p", "hv"), "sg13_lv_pmos": ("p", "lv"),
}

# lengths from which the kit rates an hv gate to 3.3 V
RATED_LENGTH_UM = {"n": 0.6, "p": 0.5}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class StressError(Exception):
    pass


def logical_lines(path):
    """Lines of a deck with continuations joined, comments and control blocks dropped.

    Relative .include files (the run's cells) are followed, the kit's absolute ones are not.
    """
    if not os.path.isfile(path):
        raise StressError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for raw in handle:
            if raw.lstrip().startswith("*"):
                continue
            line = re.sub(r"\s\$\s.*$", "", raw.split(";")[0]).strip()
            if not line:
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    result = []
    control = False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word == ".include":
            name = line.split(None, 1)[1].strip().strip("'\"")
            if not os.path.isabs(name):
                result.extend(logical_lines(os.path.join(os.path.dirname(path), name)))
        else:
            result.append(line)
    return result


def parse(lines):
    """Subcircuits as name -> (ports, body) and the top-level lines."""
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = (words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise StressError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise StressError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def length_um(line):
    for word in line.lower().split():
        if word.startswith("l="):
            return round(number(word[2:]) * 1e6, 6)
    raise StressError(f"MOS device without a length: {line}")


def instance(line):
    words = [word.lower() for word in line.split()]
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise StressError(f"instance without nodes: {line}")
    return words[0], plain[:-1], plain[-1]


def flatten(subcircuits, name, path, nets, devices, nodes, leaves=None):
    """Collect MOS devices as (name, kind, family, length, d, g, s, b) and every net below path.

    With leaves, every instance of a kit cell (MOS, resistor, capacitor) is also listed there as
    (name, cell, nodes), and every plain R, C or L element as (name, letter, its two nodes).
    """
    ports, body = subcircuits[name]
    local = dict(nets)
    for port in ports:
        if port not in local:
            raise StressError(f"{path}: port {port} of {name} unconnected")
    for line in body:
        words = line.lower().split()
        if words[0][0] in "crl":
            mapped = [local.get(node, "0" if node == "0" else f"{path}.{node}") for node in words[1:3]]
            nodes.update(mapped)
            if leaves is not None:
                leaves.append((f"{path}.{words[0]}", words[0][0], mapped))
            continue
        if words[0][0] != "x":
            continue
        label, connections, target = instance(line)
        mapped = [local.get(node, "0" if node == "0" else f"{path}.{node}") for node in connections]
        nodes.update(mapped)
        if leaves is not None and target not in subcircuits:
            leaves.append((f"{path}.{label}", target, mapped))
        if target in MOS:
            if len(mapped) != 4:
                raise StressError(f"{path}.{label}: {len(mapped)} terminals on a MOS device")
            kind, family = MOS[target]
            devices.append((f"{path}.{label}", kind, family, length_um(line), *mapped))
        elif target in subcircuits:
            child_ports = subcircuits[target][0]
            if len(child_ports) != len(mapped):
                raise StressError(f"{path}.{label}: {len(mapped)} nodes for {len(child_ports)} ports of {target}")
            flatten(subcircuits, target, f"{path}.{label}", dict(zip(child_ports, mapped)), devices, nodes, leaves)


def ip_devices(deck, cell, leaves=None):
    subcircuits, top = parse(logical_lines(deck))
    if cell not in subcircuits:
        raise StressError(f"{deck}: no subcircuit {cell}")
    devices, nodes = [], set()
    for line in top:
        if not line.lower().startswith("x"):
            continue
        label, connections, target = instance(line)
        if target != cell:
            continue
        ports = subcircuits[cell][0]
        nets = {port: node for port, node in zip(ports, connections)}
        flatten(subcircuits, cell, label, nets, devices, nodes, leaves)
        return devices, nodes, nets
    raise StressError(f"{deck}: no instance of {cell}")


def read_raw(path):
    """Real binary ngspice rawfile as name -> array."""
    if not os.path.isfile(path):
        raise StressError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary rawfile")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path}: complex data, a transient is needed")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: header without variable or point count")
    if count != len(names) or not names or names[0] != "time":
        raise StressError(f"{path}: variable list does not match the header")
    values = np.frombuffer(data[marker + len("Binary:\n"):], dtype="<f8")
    if values.size < count * points or points < 2:
        raise StressError(f"{path}: {values.size} values, {count * points} expected")
    table = values[:count * points].reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: value that is not finite")
    result = {}
    for index, name in enumerate(names):
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        result[key] = table[:, index]
    return result


def voltage(waves, node):
    if node == "0":
        return np.zeros_like(waves["time"])
    if node not in waves:
        raise StressError(f"node {node} is not in the rawfile")
    return waves[node]


def stress(devices, nodes, nets, waves, rating):
    """Worst figures, the device that sets each, and the short hv devices above the gate rating."""
    result = {"short_hv_max_v": 0.0, "lv_max_v": 0.0}
    worst = {}
    above = []
    for name, kind, family, length, drain, gate, source, bulk in devices:
        d, g, s, b = (voltage(waves, node) for node in (drain, gate, source, bulk))
        sign = 1 if kind == "n" else -1
        values = {
            "max_vgs_v": np.max(np.abs(g - s)),
            "max_vgd_v": np.max(np.abs(g - d)),
            "max_vds_v": np.max(np.abs(d - s)),
            "junction_forward_v": np.max(np.maximum(sign * (b - d), sign * (b - s))),
        }
        gate_stress = max(values["max_vgs_v"], values["max_vgd_v"])
        if family == "lv":
            result["lv_max_v"] = max(result["lv_max_v"], gate_stress, float(values["max_vds_v"]))
        elif length < RATED_LENGTH_UM[kind] - 1e-6:
            result["short_hv_max_v"] = max(result["short_hv_max_v"], float(gate_stress))
            if gate_stress > rating:
                above.append(name)
        for key, value in values.items():
            if key not in result or value > result[key]:
                result[key] = float(value)
                worst[key] = name
    if not devices:
        raise StressError("no MOS device below the cell")
    supply = voltage(waves, nets["avdd"])
    ground = voltage(waves, nets["vss"])
    high = max(float(np.max(voltage(waves, node) - supply)) for node in nodes)
    low = max(float(np.max(ground - voltage(waves, node))) for node in nodes)
    result["node_above_avdd_v"] = high
    result["node_below_vss_v"] = low
    result["devices_above_rating"] = len(above)
    return result, worst, above


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--raw", default="stress.raw")
    parser.add_argument("--cell", default="agr_top")
    parser.add_argument("--rating", type=float, default=3.3)
    args = parser.parse_args(argv)
    try:
        devices, nodes, nets = ip_devices(os.path.join(args.folder, args.deck), args.cell)
        waves = read_raw(os.path.join(args.folder, args.raw))
        result, worst, above = stress(devices, nodes, nets, waves, args.rating)
    except StressError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"devices: {len(devices)}, nodes: {len(nodes)}")
    for key in ("max_vgs_v", "max_vgd_v", "max_vds_v", "junction_forward_v"):
        print(f"worst {key}: {worst[key]}")
    print(f"short hv devices above {args.rating:g} V: {' '.join(above) if above else 'none'}")
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
