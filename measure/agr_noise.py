#!/usr/bin/env python3
"""Noise factor of the amplifier from a spot .noise, found without device names.

The block noise bench prints every noise vector of its spot analysis into
spot.txt. The input pair is every MOS device of the core whose gate sits on the
core's inp or inn port, and the degeneration is every rppd of the core, so the
same code serves the schematic and an extracted netlist that renumbers its
devices (a pair drawn as many fingers is many devices).
"""

import argparse
import math
import os
import re
import sys

import agr_stress


class NoiseError(Exception):
    pass


def read_spot(path):
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\S.*?) = (\S+)$", line.strip())
            if not match:
                continue
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{path}: {match.group(1)} is not a number")
    if "onoise_spectrum" not in values:
        raise NoiseError(f"{path}: no onoise_spectrum")
    return values


def contribution(values, key):
    if key not in values:
        raise NoiseError(f"no noise vector {key}")
    if not math.isfinite(values[key]) or values[key] < 0:
        raise NoiseError(f"{key} is {values[key]}")
    return values[key] ** 2


def noise_factor(values, devices, leaves, nets):
    gates = {nets["inp"], nets["inn"]}
    pair = [device for device in devices if device[5] in gates]
    if len(pair) < 2:
        raise NoiseError(f"{len(pair)} devices with a gate on inp or inn")
    model = {"n": "nsg13_hv_nmos", "p": "nsg13_hv_pmos"}
    channel = sum(contribution(values, f"onoise_n.{name}.{model[kind]}_idid")
                  for name, kind, *rest in pair)
    own = sum(contribution(values, f"onoise_n.{name}.{model[kind]}") for name, kind, *rest in pair)
    resistors = [name for name, cell, nodes in leaves if cell == "rppd"]
    degeneration = sum(contribution(values, f"onoise_n.{name}.nr1") for name in resistors)
    total = values["onoise_spectrum"] ** 2
    if channel <= 0:
        raise NoiseError("the pair makes no channel noise")
    return {
        "pair_devices": len(pair),
        "noise_factor": total / channel,
        "noise_factor_pair_all": total / own,
        "resistors_over_pair": degeneration / channel,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--spot", default="spot.txt")
    parser.add_argument("--cell", default="agr_core")
    args = parser.parse_args(argv)
    try:
        leaves = []
        devices, nodes, nets = agr_stress.ip_devices(os.path.join(args.folder, args.deck), args.cell, leaves)
        result = noise_factor(read_spot(os.path.join(args.folder, args.spot)), devices, leaves, nets)
    except (NoiseError, agr_stress.StressError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
