#!/usr/bin/env python3
"""Two layout rules of IHP SG13G2, measured on a GDS by the project's own code.

LU.b: every part of an N+ area outside NWell lies within 20 um of a substrate
tie. The kit's deck only asks that each N+ area touch the sized ties somewhere,
so the distance is measured here point by point.

Wide-line spacing: the space beside a line wider than 0.3 um (Metal1) or
0.39 um (Metal2 to Metal5) is at least 0.22 um (Metal1) or 0.24 um over a
parallel run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on
TopMetal2 where width passes 5 um and the run 50 um.

Prints "name = number" lines. A missing or unreadable file, or a layout without
the layers that the rules need, is an error. With --netlist, every port of the
cell's subcircuit in that netlist must be labelled in the layout's top cell, so
that the figures belong to the circuit being signed off.
"""

import argparse
import math
import os
import sys

import klayout.db as db
import numpy as np

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)

LUB_LIMIT_UM = 20.0
GRID_UM = 0.25

# figure, layer, width above which a line is wide, run above which it counts, space
WIDE_RULES = [
    ("metal1_wide", (8, 0), 0.3, 1.0, 0.22),
    ("metal1_wide10", (8, 0), 10.0, 10.0, 0.6),
    ("metal2_wide", (10, 0), 0.39, 1.0, 0.24),
    ("metal2_wide10", (10, 0), 10.0, 10.0, 0.6),
    ("metal3_wide", (30, 0), 0.39, 1.0, 0.24),
    ("metal3_wide10", (30, 0), 10.0, 10.0, 0.6),
    ("metal4_wide", (50, 0), 0.39, 1.0, 0.24),
    ("metal4_wide10", (50, 0), 10.0, 10.0, 0.6),
    ("metal5_wide", (67, 0), 0.39, 1.0, 0.24),
    ("metal5_wide10", (67, 0), 10.0, 10.0, 0.6),
    ("topmetal2_wide", (134, 0), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not readable as a layout ({error})")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def to_um(layout, value):
    return value * layout.dbu


def substrate_ties(layout, cell):
    activ = region(layout, cell, ACTIV)
    ties = (activ & region(layout, cell, PSD)) - region(layout, cell, NWELL)
    return ties.interacting(region(layout, cell, CONT))


def nplus_areas(layout, cell):
    activ = region(layout, cell, ACTIV)
    return activ - region(layout, cell, PSD) - region(layout, cell, NWELL)


def sample_points(layout, area):
    """Vertices of every polygon and a grid inside it, in um."""
    step = int(round(GRID_UM / layout.dbu))
    points = []
    for polygon in area.each():
        for point in polygon.each_point_hull():
            points.append((point.x, point.y))
        box = polygon.bbox()
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                if polygon.inside(db.Point(x, y)):
                    points.append((x, y))
    return np.array(points, dtype=float) * layout.dbu


def segments(layout, area):
    rows = []
    for polygon in area.each():
        for edge in polygon.each_edge():
            rows.append((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    return np.array(rows, dtype=float) * layout.dbu


def distance_to_segments(points, lines):
    start = lines[None, :, 0:2]
    direction = lines[None, :, 2:4] - start
    offset = points[:, None, :] - start
    length2 = np.sum(direction * direction, axis=2)
    along = np.clip(np.sum(offset * direction, axis=2) / np.where(length2 > 0, length2, 1), 0, 1)
    nearest = start + along[:, :, None] * direction
    return np.min(np.linalg.norm(points[:, None, :] - nearest, axis=2), axis=1)


def lub_distance_um(layout, cell):
    """Largest distance from any point of an N+ area outside NWell to the nearest substrate tie."""
    nplus = nplus_areas(layout, cell)
    if nplus.is_empty():
        raise RuleError("no N+ area outside NWell: nothing for LU.b to measure")
    ties = substrate_ties(layout, cell)
    if ties.is_empty():
        return math.inf
    # N+ excludes pSD, so no sample lies inside a tie and the boundary distance is the distance
    points = sample_points(layout, nplus)
    lines = segments(layout, ties)
    worst = 0.0
    for chunk in range(0, len(points), 2000):
        worst = max(worst, float(np.max(distance_to_segments(points[chunk:chunk + 2000], lines))))
    return worst


def wide_space(layout, cell, layer, width, run, space):
    """Violations of the space beside lines wider than width, and the closest such space seen."""
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return 0, math.inf
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, math.inf
    limit = int(round(run / layout.dbu)) + 1
    found = metal.separation_check(wide, int(round(space / layout.dbu)), False, db.Metrics.Euclidian,
                                   None, limit, None)
    seen = metal.separation_check(wide, int(round(4 * space / layout.dbu)), False, db.Metrics.Euclidian,
                                  None, limit, None)
    closest = min((pair.distance() for pair in seen.each()), default=None)
    return found.count(), math.inf if closest is None else to_um(layout, closest)


def subcircuit_ports(netlist, name):
    if not os.path.isfile(netlist):
        raise RuleError(f"{netlist}: no such file")
    lines = []
    with open(netlist) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise RuleError(f"{netlist}: no subcircuit {name}")


def check_ports(layout, cell, netlist):
    labels = set()
    for index in layout.layer_indexes():
        labels.update(shape.text_string for shape in cell.shapes(index).each() if shape.is_text())
    missing = [port for port in subcircuit_ports(netlist, cell.name) if port not in labels]
    if missing:
        raise RuleError(f"{cell.name}: no label in the top cell for port {', '.join(missing)} of {netlist}")


def figures(path, cell_name=None, netlist=None):
    layout, cell = load(path, cell_name)
    if netlist:
        check_ports(layout, cell, netlist)
    for layer in (ACTIV, CONT):
        if region(layout, cell, layer).is_empty():
            raise RuleError(f"{path}: no shapes on layer {layer[0]}/{layer[1]}")
    result = {"lub_distance_um": lub_distance_um(layout, cell)}
    violations = 0
    for name, layer, width, run, space in WIDE_RULES:
        count, closest = wide_space(layout, cell, layer, width, run, space)
        violations += count
        if math.isfinite(closest):
            result[f"{name}_space_um"] = closest
    result["wide_space_violations"] = violations
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", help="netlist whose subcircuit CELL the layout must carry the ports of")
    args = parser.parse_args(argv)
    try:
        result = figures(args.gds, args.cell, args.netlist)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
