import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from agr_draw import begin, box, gds, layout, pcell, place, stack, write

gds.update({"Metal5.pin": (67, 2), "TopMetal2": (134, 0), "TopMetal2.pin": (134, 2), "TopVia2": (133, 0)})
LOGIC_GDS = "build/flow/results/ihp-sg13g2/agr_logic/base/6_final.gds"
PIN_LAYERS = {10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}

ring_width = 4.8      # under the 5 um at which TopMetal2 needs wide spacing
ring_gap = 3.0
margin = 4.0          # blocks to the inner ring


def read_block(name, path):
    """A block's GDS and top cell, with its port labels in its own frame. The
    layout is returned too, because its cells live only as long as it does."""
    source = pya.Layout()
    source.read(path)
    cell = source.cell(name)
    found = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text() and info.layer in PIN_LAYERS and info.datatype in (2, 25):
                found[shape.text.string] = (shape.dtext.x, shape.dtext.y, PIN_LAYERS[info.layer])
    return source, cell, found


def block(name, path, origin):
    """A block copied in with its hierarchy, its own origin at origin."""
    _, source, found = read_block(name, path)
    cell = layout.create_cell(name)
    cell.copy_tree(source)
    place(cell, *origin)
    pins = {net: (origin[0] + x, origin[1] + y, metal) for net, (x, y, metal) in found.items()}
    return pins, cell.dbbox().moved(*origin)


def hline(y, x1, x2, metal, half=0.2):
    box(f"Metal{metal}" if isinstance(metal, int) else metal, x1, y - half, x2, y + half)


def vline(x, y1, y2, metal, half=0.2):
    box(f"Metal{metal}" if isinstance(metal, int) else metal, x - half, y1, x + half, y2)


def up(x, y, low, high, columns=1, rows=1):
    place(pcell("via_stack", b_layer=low, t_layer=high, vn_columns=columns, vn_rows=rows), x, y)


def dogleg(start, end, column, horizontal=3, vertical=2):
    """start and end on the horizontal layer, joined by a vertical run at column."""
    (x1, y1), (x2, y2) = start, end
    hline(y1, min(x1, column) - 0.2, max(x1, column) + 0.2, horizontal)
    vline(column, min(y1, y2) - 0.2, max(y1, y2) + 0.2, vertical)
    hline(y2, min(x2, column) - 0.2, max(x2, column) + 0.2, horizontal)
    stack(column, y1, min(horizontal, vertical), max(horizontal, vertical))
    stack(column, y2, min(horizontal, vertical), max(horizontal, vertical))


top = begin("agr_top")

# floor plan, relative to the core's origin. The amplifier's input pair sits
# level with the sampler's axis, so x and xr reach it over equal runs.
channel = 16.0
core_pins, core_box = block("agr_core", "build/layout/agr_core.gds", (0.0, 0.0))
pair = {"xr": core_pins["inp"][1], "x": core_pins["inn"][1]}
core_shields = (pair["xr"] - 1.6, pair["x"] + 1.6)
pair_axis = sum(pair.values()) / 2
_, sampler_cell, sampler_local = read_block("agr_sampler", "build/layout/agr_sampler.gds")
sampler_axis = (sampler_local["x"][1] + sampler_local["xr"][1]) / 2
sampler_origin = (core_box.left - channel - sampler_cell.dbbox().right, pair_axis - sampler_axis)
sampler_pins, sampler_box = block("agr_sampler", "build/layout/agr_sampler.gds", sampler_origin)

# x and xr: TopMetal1 from the sampler's edge under the sampler's VSS shield,
# which goes on over them, down to Metal5 in the channel, and on Metal4 into
# the core's input buses between VSS shields. xr comes down from above and x
# up from below, over equal lengths.
east = sampler_box.right
columns = {"xr": east + 5.0, "x": east + 7.0}
core_bus_start = core_pins["inp"][0] + 0.2
for net in ("x", "xr"):
    x_pin, y_pin, _ = sampler_pins[net]
    column = columns[net]
    box("TopMetal1", east - 0.5, y_pin - 1.0, column + 1.0, y_pin + 1.0)
    box("TopMetal2", east - 1.0, y_pin - 3.0, max(columns.values()) + 2.5, y_pin + 3.0)
    up(column, y_pin, "Metal5", "TopMetal1")
    vline(column, min(y_pin, pair[net]), max(y_pin, pair[net]), 5, 0.25)
    stack(column, pair[net], 4, 5)
    hline(pair[net], column - 0.2, core_bus_start, 4)

# shields: the core's VSS lines beside the pair run on through the channel,
# and VSS Metal5 lines flank each riser, tied to them where they cross
for y in core_shields:
    hline(y, east + 1.0, core_box.left + 1.0, 4)
y_x, y_xr = sampler_pins["x"][1], sampler_pins["xr"][1]
flanks = [(columns["xr"] - 1.0, pair["xr"] - 0.6, y_xr + 1.6, core_shields[1]),
          (columns["xr"] + 1.0, pair["x"] + 1.0, y_xr + 1.6, core_shields[1]),
          (columns["x"] + 1.0, y_x - 1.6, pair["x"] + 0.6, core_shields[0]),
          (columns["x"] - 1.0, y_x - 1.6, pair["xr"] - 1.0, core_shields[0])]
for x, y1, y2, tie in flanks:
    vline(x, y1, y2, 5)
    stack(x, tie, 4, 5)

# out leaves the sampler low, from its out riser, and crosses the core on
# TopMetal2 to the top plate of the load capacitor, well away from the pair
out_riser = sampler_box.left + 30.0
out_y = sampler_box.bottom + 8.25
out_column = east + 3.0
hline(out_y, out_riser - 0.25, out_column + 0.4, 3, 0.25)
up(out_column, out_y, "Metal3", "TopMetal2", 2, 2)
# the load capacitor's TopMetal1 plate in the core, with its tab, the largest
# TopMetal1 shape there; the core sits at the origin
plates = pya.Region(layout.cell("agr_core").begin_shapes_rec(layout.layer(*gds["TopMetal1"]))).merged()
plate = max((piece.bbox() for piece in plates.each()), key=lambda b: b.area()).to_dtype(layout.dbu)
plate_x = plate.left + 8.0
box("TopMetal2", out_column - 1.5, out_y - 1.5, plate_x + 1.5, out_y + 1.5)
box("TopMetal2", plate_x - 1.5, out_y - 1.5, plate_x + 1.5, plate.center().y + 1.5)
up(plate_x, plate.center().y, "TopMetal1", "TopMetal2")

# iref leaves the core west on Metal4 and drops to the south edge on Metal5,
# east of the x riser
iref_x, iref_y, _ = core_pins["iref"]
iref_column = east + 11.0
hline(iref_y, iref_column - 0.2, iref_x + 0.2, 4)
stack(iref_column, iref_y, 4, 5)

# clock generator west of the sampler, its p2 level with the sampler's; the
# routed logic west of it
phase_gap = 10.0
logic_gap = 8.0
_, clock_cell, clock_local = read_block("agr_clockgen", "build/layout/agr_clockgen.gds")
clock_origin = (sampler_box.left - phase_gap - clock_cell.dbbox().right, sampler_pins["p2"][1] - clock_local["p2"][1])
clock_pins, clock_box = block("agr_clockgen", "build/layout/agr_clockgen.gds", clock_origin)
logic_origin = (clock_box.left - logic_gap - 120.0, core_box.bottom)
logic_pins, logic_box = block("agr_logic", LOGIC_GDS, logic_origin)

# supply rings on TopMetal2, VSS inside AVDD, around every block
blocks = core_box + sampler_box + clock_box + logic_box
inner = blocks.enlarged(margin, margin)
outer = inner.enlarged(2 * ring_width + ring_gap, 2 * ring_width + ring_gap)
edge = outer.enlarged(2.0, 2.0)


def ring(bound):
    w = ring_width
    for b in (pya.DBox(bound.left - w, bound.bottom - w, bound.right + w, bound.bottom),
              pya.DBox(bound.left - w, bound.top, bound.right + w, bound.top + w),
              pya.DBox(bound.left - w, bound.bottom, bound.left, bound.top),
              pya.DBox(bound.right, bound.bottom, bound.right + w, bound.top)):
        box("TopMetal2", b.left, b.bottom, b.right, b.top)
    return {"south": bound.bottom - w / 2, "north": bound.top + w / 2,
            "west": bound.left - w / 2, "east": bound.right + w / 2}


vss_ring = ring(inner)
avdd_ring = ring(inner.enlarged(ring_width + ring_gap, ring_width + ring_gap))


def tap(x, y_from, y_to, metal, half):
    """A vertical supply run on a lower metal from a block to a ring side."""
    box(metal, x - half, min(y_from, y_to), x + half, max(y_from, y_to))
    up(x, y_to, metal, "TopMetal2", 2, 2)


# block supplies
tap(core_box.left + 0.75, core_box.bottom + 1.0, vss_ring["south"], "Metal2", 0.75)
tap(core_box.left + 0.75, core_box.top - 1.5, avdd_ring["north"], "Metal2", 0.75)
tap(sampler_box.left + 0.9, sampler_box.bottom + 1.0, vss_ring["south"], "Metal2", 0.5)
tap(sampler_box.left + 31.2, sampler_box.bottom + 13.9, avdd_ring["south"], "Metal2", 0.5)

# pins on the macro's edges
vin_x, vin_y, _ = sampler_pins["vin"]
vline(vin_x, edge.bottom, vin_y + 0.2, 2, 0.15)
vline(iref_column, edge.bottom, iref_y + 0.2, 5)
box("TopMetal1", plate.right - 2.0, plate.center().y - 1.0, edge.right, plate.center().y + 1.0)

# vcm leaves the sampler west, above the phase lines, and rises to the north edge
vcm_x, vcm_y, _ = sampler_pins["vcm"]
vcm_column = sampler_box.left - 1.5
hline(vcm_y, vcm_column - 0.2, vcm_x + 0.2, 3)
stack(vcm_column, vcm_y, 2, 3)
vline(vcm_column, vcm_y - 0.2, edge.top, 2)

# logic supplies: its VDD ring drops to the south edge as the DVDD pin, its VSS
# ring to the VSS ring
logic_left = logic_box.left
box("TopMetal1", logic_left + 1.26, edge.bottom, logic_left + 6.26, logic_box.bottom + 5.0)
box("TopMetal1", logic_left + 8.26, vss_ring["south"] - 2.0, logic_left + 13.26, logic_box.bottom + 12.0)
for x in (logic_left + 9.76, logic_left + 11.76):
    up(x, vss_ring["south"], "TopMetal1", "TopMetal2")

# logic signals
test_x, test_y, _ = logic_pins["test_en"]
hline(test_y, edge.left, test_x + 0.5, 3)
flag_x, flag_y, _ = logic_pins["flag"]
flag_column = logic_box.right + 1.5
hline(flag_y, flag_x - 0.5, flag_column + 0.2, 3)
stack(flag_column, flag_y, 2, 3)
vline(flag_column, edge.bottom, flag_y + 0.2, 2)
clk_x, clk_y, _ = logic_pins["clk"]
vline(clk_x, clk_y - 0.5, edge.top, 2)


# phase lines across the gap on Metal3, with a Metal2 jog where the two ends
# differ in height. They stay west of the sampler, never over its plates.
gap_east = sampler_box.left
jogs = {"p1": gap_east - 3.0, "p1b": gap_east - 4.0, "p1a": gap_east - 4.0, "p1ab": gap_east - 3.0}
for net in ("p2", "p2b", "p1b", "p1", "p1a", "p1ab"):
    start = (clock_pins[net][0] - 0.2, clock_pins[net][1])
    end = (sampler_pins[net][0] + 0.2, sampler_pins[net][1])
    if abs(start[1] - end[1]) < 0.01:
        hline(start[1], start[0], end[0], 3)
    else:
        dogleg(start, end, jogs[net])

# clock generator supplies: vss and avdd straps down to their rings, dvdd
# from the logic's VDD ring on TopMetal2
clock_left = clock_box.left
tap(clock_left + 0.6, clock_box.bottom + 1.5, vss_ring["south"], "Metal2", 0.6)
tap(clock_left + 2.4, clock_box.bottom + 14.3, avdd_ring["south"], "Metal2", 0.6)
# The via sits in the gap, above the clock generator's stretch pin, because
# the standard-cell row carries its own Metal3 and Metal4 over the dvdd rail.
dvdd_x, dvdd_y = clock_left - 1.5, clock_box.top + 0.6
box("TopMetal2", logic_box.right - 6.0, dvdd_y - 1.2, dvdd_x + 1.2, dvdd_y + 1.2)
up(dvdd_x, dvdd_y, "Metal2", "TopMetal2", 2, 2)
box("Metal2", dvdd_x - 0.5, clock_box.top - 0.6, clock_left + 1.1, dvdd_y + 0.5)

# stretch and clk from the logic to the clock generator's west pins
stretch_x, stretch_y, _ = logic_pins["stretch"]
dogleg((stretch_x - 0.5, stretch_y), (clock_pins["stretch"][0] - 0.2, clock_pins["stretch"][1]),
       logic_box.right + 3.0)
clock_branch = clk_y + 3.0
dogleg((clk_x, clock_branch), (clock_pins["clk"][0] - 0.2, clock_pins["clk"][1]), logic_box.right + 5.0)
stack(clk_x, clock_branch, 2, 3)


def pin(net, layer, x1, y1, x2, y2):
    box(f"{layer}.pin", x1, y1, x2, y2)
    top.shapes(layout.layer(*gds[f"{layer}.pin"])).insert(pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


south, north = edge.bottom, edge.top

# supply pins: the AVDD ring reaches the south edge on TopMetal2, the VSS ring
# on TopMetal1 under it
avdd_pin = logic_left + 40.0
box("TopMetal2", avdd_pin, south, avdd_pin + 10.0, avdd_ring["south"])
pin("avdd", "TopMetal2", avdd_pin, south, avdd_pin + 10.0, south + 1.0)
vss_pin = logic_left + 22.0
box("TopMetal1", vss_pin, south, vss_pin + 10.0, vss_ring["south"] + 2.0)
for x in (vss_pin + 2.0, vss_pin + 5.0, vss_pin + 8.0):
    up(x, vss_ring["south"], "TopMetal1", "TopMetal2")
pin("vss", "TopMetal1", vss_pin, south, vss_pin + 10.0, south + 1.0)
pin("dvdd", "TopMetal1", logic_left + 1.26, south, logic_left + 6.26, south + 1.0)
pin("vin", "Metal2", vin_x - 0.15, south, vin_x + 0.15, south + 1.0)
pin("iref", "Metal5", iref_column - 0.2, south, iref_column + 0.2, south + 1.0)
pin("flag", "Metal2", flag_column - 0.2, south, flag_column + 0.2, south + 1.0)
pin("clk", "Metal2", clk_x - 0.2, north - 1.0, clk_x + 0.2, north)
pin("vcm", "Metal2", vcm_column - 0.2, north - 1.0, vcm_column + 0.2, north)
pin("test_en", "Metal3", edge.left, test_y - 0.2, edge.left + 1.0, test_y + 0.2)
pin("out", "TopMetal1", edge.right - 2.0, plate.center().y - 1.0, edge.right, plate.center().y + 1.0)

# the macro's lower-left corner at the origin, as its LEF has it
top.transform(pya.DTrans(-edge.left, -edge.bottom))
write()
