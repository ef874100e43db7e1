#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db

# LEF name, drawing layer, pin layer, space kept around a pin in the obstruction
# (the kit's space beside a wide line over a short run)
ROUTING = [
    ("Metal1", (8, 0), (8, 2), 0.22),
    ("Metal2", (10, 0), (10, 2), 0.24),
    ("Metal3", (30, 0), (30, 2), 0.24),
    ("Metal4", (50, 0), (50, 2), 0.24),
    ("Metal5", (67, 0), (67, 2), 0.24),
    ("TopMetal1", (126, 0), (126, 2), 1.64),
    ("TopMetal2", (134, 0), (134, 2), 2.0),
]

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")

# pin directions and uses of the macros that are handed over
PINS = {
    "agr_top": {
        "avdd": ("INOUT", "POWER"),
        "dvdd": ("INOUT", "POWER"),
        "vss": ("INOUT", "GROUND"),
        "vin": ("INPUT", "ANALOG"),
        "clk": ("INPUT", "CLOCK"),
        "iref": ("INPUT", "ANALOG"),
        "vcm": ("INPUT", "ANALOG"),
        "test_en": ("INPUT", "SIGNAL"),
        "out": ("OUTPUT", "ANALOG"),
        "flag": ("OUTPUT", "SIGNAL"),
    },
}


class LefError(Exception):
    pass


def parse_pin(text):
    name, _, kind = text.partition("=")
    direction, _, use = kind.partition(":")
    direction, use = direction.upper(), (use or "SIGNAL").upper()
    if not name or direction not in DIRECTIONS or use not in USES:
        raise LefError(f"--pin {text}: expected NAME=DIRECTION[:USE], DIRECTION one of {', '.join(DIRECTIONS)}, "
                       f"USE one of {', '.join(USES)}")
    return name, (direction, use)


def load(path, cell_name):
    if not os.path.isfile(path):
        raise LefError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LefError(f"{path}: not readable as a layout ({error})")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            names = ", ".join(sorted(c.name for c in layout.top_cells()))
            raise LefError(f"{path}: no cell {cell_name} (top cells: {names or 'none'})")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LefError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise LefError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def merged(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def labels(layout, cell):
    # only the top cell's own labels are ports; those inside subcells are not
    found = []
    for name, drawing, pin, space in ROUTING:
        index = layout.find_layer(*pin)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                disp = shape.text.trans.disp
                found.append((shape.text.string, name, db.Point(disp.x, disp.y)))
    return found


def pin_shapes(layout, cell, found, from_metal):
    layers = {name: (drawing, pin) for name, drawing, pin, space in ROUTING}
    metal, pins = {}, {}
    shapes = {}
    for net, name, point in found:
        drawing, pin = layers[name]
        if name not in metal:
            metal[name] = merged(layout, cell, drawing)
            pins[name] = merged(layout, cell, pin)
        spot = db.Region(db.Box(point, point).enlarged(1, 1))
        where = f"label {net} on {name}.pin at ({point.x * layout.dbu:g}, {point.y * layout.dbu:g})"
        under = metal[name].interacting(spot)
        if under.is_empty():
            raise LefError(f"{where}: no {name} metal under it")
        shape = under if from_metal else pins[name].interacting(spot)
        if shape.is_empty():
            shape = under
        elif not (shape - metal[name]).is_empty():
            raise LefError(f"{where}: its pin shape is not wholly on {name} metal")
        shapes.setdefault(net, {}).setdefault(name, db.Region()).insert(shape)
    for layer_shapes in shapes.values():
        for region in layer_shapes.values():
            region.merge()
    return shapes


def enclosed(layout, cell, shapes):
    # a pin whose cut-out does not open onto an edge can be reached by no route,
    # since every layer around it is obstructed
    frame = cell.bbox()
    spaces = {name: space for name, drawing, pin, space in ROUTING}
    for net, layer_shapes in sorted(shapes.items()):
        for name, region in layer_shapes.items():
            margin = int(round(spaces[name] / layout.dbu))
            reach = region.bbox().enlarged(db.Vector(margin, margin))
            if reach.left > frame.left and reach.bottom > frame.bottom and reach.right < frame.right \
                    and reach.top < frame.top:
                yield f"pin {net} on {name} is enclosed by the obstruction, away from every edge"


def rectangles(region):
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            if piece.is_box():
                yield piece.bbox()
            else:
                yield piece


def number(value, dbu):
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


def geometry(shape, dbu):
    if isinstance(shape, db.Box):
        return "RECT " + " ".join(number(v, dbu) for v in (shape.left, shape.bottom, shape.right, shape.top))
    return "POLYGON " + " ".join(f"{number(p.x, dbu)} {number(p.y, dbu)}" for p in shape.each_point())


def write_lef(layout, cell, shapes, kinds, out):
    dbu = layout.dbu
    frame = cell.bbox()
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {number(frame.width(), dbu)} BY {number(frame.height(), dbu)} ;"]

    for net in sorted(shapes):
        direction, use = kinds[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name, region in shapes[net].items():
            lines.append(f"      LAYER {name} ;")
            lines += [f"        {geometry(piece, dbu)} ;" for piece in rectangles(region)]
        lines += ["    END", f"  END {net}"]

    # every routing layer obstructed over the whole macro, each pin cut out with
    # a space around it, and the metal left in that space obstructed again
    lines.append("  OBS")
    for name, drawing, pin, space in ROUTING:
        holes = db.Region()
        for layer_shapes in shapes.values():
            if name in layer_shapes:
                holes += layer_shapes[name]
        pins = holes.dup()
        holes = holes.sized(int(round(space / dbu)))
        blocked = db.Region(frame) - holes
        blocked += (merged(layout, cell, drawing) & holes) - pins
        blocked.merge()
        lines.append(f"    LAYER {name} ;")
        lines += [f"      {geometry(piece, dbu)} ;" for piece in rectangles(blocked)]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]

    folder = os.path.dirname(out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(out, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a LEF 5.8 macro (CLASS BLOCK) from a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the macro's cell (default: the only top cell)")
    parser.add_argument("--out", required=True, help="the LEF file to write")
    parser.add_argument("--pin", action="append", default=[], metavar="NAME=DIRECTION[:USE]",
                        help="a pin's direction and use, over the script's own table (repeatable)")
    parser.add_argument("--pin-shape", choices=("pin", "metal"), default="pin",
                        help="pin geometry: the shape on the .pin layer under the label (the metal when there "
                             "is none), or the whole metal shape under the label")
    parser.add_argument("--shift", action="store_true",
                        help="move a cell whose bounding box does not start at 0,0 so that it does")
    args = parser.parse_args(argv)

    try:
        given = dict(parse_pin(text) for text in args.pin)
        layout, cell = load(args.gds, args.cell)
        low = cell.bbox().p1
        if low != db.Point(0, 0):
            where = f"({low.x * layout.dbu:g}, {low.y * layout.dbu:g})"
            if not args.shift:
                raise LefError(f"{args.gds}: {cell.name} has its lower-left corner at {where}, not 0,0; move the "
                               f"cell's origin there, or give --shift and place its GDS moved alike")
            cell.transform(db.Trans(db.Vector(-low.x, -low.y)))
            print(f"{cell.name}: moved by {-low.x * layout.dbu:g}, {-low.y * layout.dbu:g} um so that its "
                  f"lower-left corner is at 0,0; the GDS must be placed moved alike", file=sys.stderr)

        found = labels(layout, cell)
        if not found:
            layers = ", ".join(f"{name}.pin {pin[0]}/{pin[1]}" for name, drawing, pin, space in ROUTING)
            raise LefError(f"{args.gds}: {cell.name} has no pin label on any of {layers}")
        shapes = pin_shapes(layout, cell, found, args.pin_shape == "metal")

        table = PINS.get(cell.name, {})
        for name in list(table) + list(given):
            if name not in shapes:
                raise LefError(f"{args.gds}: {cell.name} has no label for pin {name}")
        kinds = {}
        for net in shapes:
            kinds[net] = given.get(net) or table.get(net)
            if kinds[net] is None:
                kinds[net] = ("INOUT", "SIGNAL")
                print(f"{cell.name}: pin {net} is not in the table, written as INOUT SIGNAL", file=sys.stderr)

        for note in enclosed(layout, cell, shapes):
            print(f"{cell.name}: {note}", file=sys.stderr)
        write_lef(layout, cell, shapes, kinds, args.out)
    except LefError as error:
        print(f"write_lef: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}: {cell.name}, {len(shapes)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
