#!/usr/bin/env python3
"""Capacitance of the sampler's top plate X and of its replica xr to every other net.

    python3 measure/agr_coupling.py build/extracted/agr_top.spice

Reads the capacitors (C lines) of an extracted netlist, sums every capacitor
between the same two nets, prints a table of X's and xr's coupling to each net
and the figures x_out_ff and xr_x_mismatch_ff. Device capacitors (cap_cmim, MOS
junctions) are in the schematic too and are not counted.
"""

import argparse
import re
import sys
from collections import defaultdict

# nets that swing or hold at AVDD, whose coupling onto X must be matched on xr.
# out and vin carry the signal, not AVDD: out to X has a figure of its own, and
# vin reaches X through Cs.
AVDD_NETS = ["p1", "p1b", "p1a", "p1ab", "p2", "p2b", "avdd"]

# the clock generator's own nets on AVDD, flattened under its instance
CLOCK_PREFIX = "xclock_"
CLOCK_AVDD_NETS = [
    "ls_hold", "ls_track", "track", "hold", "track_copy", "delay1", "delay_rc", "track_delayed",
    "extend_n", "extend_mid", "p1_drive", "p1_sense", "p1_seen", "p2_drive", "p2_sense", "p2_seen",
    "gate1", "gate1_mid", "gate1a", "gate1a_mid", "gate2", "gate2_mid", "pre1", "pre1a", "pre2",
]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
NODE_FIELDS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3}


class CouplingError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * (SUFFIXES[match[2].lower()] if match[2] else 1.0)


def statements(handle):
    """Lines joined at '+' continuations, comments dropped, as (line number, words)."""
    joined = []
    for number, line in enumerate(handle, 1):
        text = line.split(";")[0].strip()
        if text.startswith("+") and joined:
            joined[-1][1].extend(text[1:].split())
        elif text and text[0] != "*":
            joined.append((number, text.split()))
    return joined


def read(path):
    """Capacitance between each pair of nets, in farads, and every net named."""
    pairs = defaultdict(float)
    nets = set()
    try:
        with open(path, encoding="utf-8") as handle:
            lines = statements(handle)
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"{path}: not readable ({error})")

    for number, words in lines:
        words = [word.lower() for word in words]
        head = words[0]
        if head == ".subckt":
            nets.update(words[2:])
            continue
        if head.startswith("."):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        letter = head[0]
        if letter == "x":
            nets.update(positional[:-1])
        elif letter in NODE_FIELDS:
            nets.update(positional[:NODE_FIELDS[letter]])
        if letter != "c":
            continue

        if len(positional) < 3:
            raise CouplingError(f"{path}:{number}: a capacitor needs two nets and a value")
        first, second, raw = positional[:3]
        try:
            farads = value(raw)
        except ValueError:
            raise CouplingError(f"{path}:{number}: '{raw}' is not a capacitance")
        if farads < 0:
            raise CouplingError(f"{path}:{number}: negative capacitance")
        if first != second:
            pairs[frozenset((first, second))] += farads

    if not pairs:
        raise CouplingError(f"{path}: no capacitor between two nets")
    return pairs, nets


def couplings(pairs, net):
    """Capacitance from net to every other net, in fF."""
    result = {}
    for pair, farads in pairs.items():
        if net in pair:
            (other,) = pair - {net}
            result[other] = farads * 1e15
    return result


def compared_nets(nets):
    """The nets that swing or hold at AVDD, with the clock generator's where it is in the netlist."""
    missing = [net for net in AVDD_NETS if net not in nets]
    if missing:
        raise CouplingError(f"no net {', '.join(missing)} in the netlist")
    compared = list(AVDD_NETS)
    clock = [CLOCK_PREFIX + net for net in CLOCK_AVDD_NETS]
    if any(net.startswith(CLOCK_PREFIX) for net in nets):
        # a renamed net of the clock generator would read as no coupling at all
        absent = [net for net in clock if net not in nets]
        if absent:
            raise CouplingError(f"clock generator nets {', '.join(absent)} not in the netlist")
        compared += clock
    return compared


def figures(path):
    pairs, nets = read(path)
    plates = {}
    for plate in ("x", "xr"):
        plates[plate] = couplings(pairs, plate)
        if not plates[plate]:
            raise CouplingError(f"{path}: no capacitor on {plate}")
    x, xr = plates["x"], plates["xr"]

    compared = compared_nets(nets)
    differences = {net: abs(x.get(net, 0.0) - xr.get(net, 0.0)) for net in compared}
    worst = max(differences, key=differences.get)

    rows = []
    for net in sorted(set(x) | set(xr), key=lambda net: -max(x.get(net, 0.0), xr.get(net, 0.0))):
        mark = "avdd" if net in differences else ""
        rows.append(f"{net:<24} {x.get(net, 0.0):10.4f} {xr.get(net, 0.0):10.4f} {mark}")
    table = [f"{'net':<24} {'x_ff':>10} {'xr_ff':>10}", *rows,
             f"compared on AVDD: {len(compared)} nets, largest difference on {worst}"]
    values = {"x_out_ff": x.get("out", 0.0),
              "xr_out_ff": xr.get("out", 0.0),
              "xr_x_mismatch_ff": differences[worst],
              "x_total_ff": sum(x.values()),
              "xr_total_ff": sum(xr.values())}
    return table, values


def main(argv=None):
    parser = argparse.ArgumentParser(description="coupling of X and xr in an extracted netlist")
    parser.add_argument("netlist", help="flat extracted netlist of the macro")
    args = parser.parse_args(argv)
    try:
        table, values = figures(args.netlist)
    except CouplingError as error:
        print(f"error: coupling: {error}", file=sys.stderr)
        return 1
    for line in table:
        print(line)
    for name, number in values.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
