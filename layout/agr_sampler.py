import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from agr_draw import begin, box, cut, gds, label, layout, pcell, place, shapes, stack, via_array, write

# sizes in um and nets, as in spice/agr_sampler.spice
devices = {
    #        type   w     l     ng  drain  gate    source
    "XM1N": ("n", 16.0, 0.45, 4, "vin", "p1", "b_nmos"),
    "XM1P": ("p", 35.0, 0.4, 8, "vin", "p1b", "b"),
    "XM2N": ("n", 20.0, 0.45, 4, "out", "p2", "b"),
    "XM2P": ("p", 40.0, 0.4, 8, "out", "p2b", "b"),
    "XM3N": ("n", 2.0, 0.45, 2, "out", "p1a", "x"),
    "XM3P": ("p", 9.0, 0.4, 2, "out", "p1ab", "x"),
    "XM4N": ("n", 2.0, 0.45, 2, "vcm", "p1a", "xr"),
    "XM4P": ("p", 9.0, 0.4, 2, "vcm", "p1ab", "xr"),
    #        type   w     l     ng  plus   minus
    "XR1N": ("r", 2.0, 1.0, 1, "b_nmos", "b"),
    "XCS":  ("c", 25.8, 25.8, 1, "x", "b"),
    "XCR":  ("c", 25.8, 25.8, 1, "xr", "vss"),
    "XCV":  ("c", 25.8, 25.8, 1, "vcm", "vss"),
}

strap = (0.4, 1.4)
cap_x = 3.0
bus_pitch = 0.8
well_gap = 3.0     # nmos to pmos active, across the NWell edge
s1_gap = 2.0       # the same for s1, narrower so the wide nmos fits west of the pmos
pair_gap = 1.5     # s3 and s4 active to the x or xr axis
vcm_width = 2.0    # vcm riser from s4 to cv
tie_width = 1.0
grid = 0.005


def snap(value):
    return round(round(value / grid) * grid, 3)


def switch(name):
    kind, w, l, ng, *_ = devices[name]
    finger = w / ng
    assert finger >= 0.3 and abs(finger * 200 - round(finger * 200)) < 1e-6, name
    return pcell("nmosHV" if kind == "n" else "pmosHV", w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))


def active(name):
    return switch(name).dbbox_per_layer(layout.layer(*gds["Activ"]))


def draw_switch(name, x0, band, facing):
    cell = switch(name)
    frame = active(name)
    far = band - facing * frame.height()
    right = x0 + frame.width()
    place(cell, x0, min(band, far))
    strips = [x0 + b.center().x for b in shapes(cell, "Metal1")]
    gates = shapes(cell, "GatPoly")

    # gates joined in poly and Metal2 on the band side
    gate_y = band + facing * 0.57
    for g in gates:
        x = x0 + g.center().x
        box("GatPoly", x0 + g.left, band, x0 + g.right, band + facing * 0.78)
        cut("Cont", x, gate_y, 0.08)
        box("Metal1", x - 0.12, gate_y - 0.19, x + 0.12, gate_y + 0.19)
        cut("Via1", x, gate_y)
    box("GatPoly", x0 + gates[0].left, band + facing * 0.36, x0 + gates[-1].right, band + facing * 0.78)
    box("Metal2", x0 - 0.4, gate_y - 0.18, right + 0.4, gate_y + 0.18)

    # drains cross the gate poly to their bar beyond it
    drain_y = band + facing * 1.2
    for x in strips[1::2]:
        box("Metal1", x - 0.08, band, x + 0.08, drain_y)
    box("Metal1", x0, drain_y - 0.2, right, drain_y + 0.2)

    # sources on the far side
    source_y = far - facing * 0.6
    for x in strips[0::2]:
        box("Metal1", x - 0.08, far, x + 0.08, source_y)
    box("Metal1", x0, source_y - 0.2, right, source_y + 0.2)
    return {"left": x0, "right": right, "band": band, "far": far,
            "gate": gate_y, "drain": drain_y, "source": source_y}


def riser(x, y1, y2, metal=2, half=0.15):
    box(f"Metal{metal}", x - half, y1, x + half, y2)


def bus(y, x1, x2, metal=3):
    box(f"Metal{metal}", x1, y - 0.2, x2, y + 0.2)


def tie(kind, x1, y1, x2, y2):
    place(pcell("ptap1" if kind == "p" else "ntap1", w=f"{round(x2 - x1, 3):g}u", l=f"{round(y2 - y1, 3):g}u"), x1, y1)
    box("Metal1", x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03)


begin("agr_sampler")
cap_w, cap_l = devices["XCS"][1:3]
assert devices["XCR"][1:3] == (cap_w, cap_l), "cr mirrors cs"
assert devices["XCV"][1:3] == (cap_w, cap_l), "cv shares the mim cell"
mim = pcell("cmim", w=f"{cap_w:g}u", l=f"{cap_l:g}u")
cx = snap(cap_x + cap_w / 2)
labels = {}

# south row: s1 and s2 with their band below, facing the phase buses
south_buses = {"p2": 2.5, "p2b": 3.3, "p1b": 4.1, "p1": 4.9}
band = max(south_buses.values()) + 0.9 + 1.2
# The row ends under the east edge of cs, where the out line and the avdd strap
# keep their place for the macro.
order = ["XM1N", "XM1P", "XM2P", "XM2N"]
gaps = [s1_gap, pair_gap, well_gap]
span = sum(active(n).width() for n in order) + sum(gaps)
x = snap(cap_x + cap_w + 0.2 - span)
south = {}
for name, gap in zip(order, gaps + [0]):
    south[name] = draw_switch(name, x, band, -1)
    x = south[name]["right"] + gap

out_x = snap(max(cap_x + cap_w + 1.2, south["XM2N"]["right"] + 1.0))
avdd_x = out_x + 1.2
east = avdd_x + 0.8

# south phase buses, each fed at the left end of its gate bar
for name in order:
    s = south[name]
    gate = devices[name][5]
    riser(s["left"] - 0.25, s["gate"], south_buses[gate])
    stack(s["left"] - 0.25, south_buses[gate], 2, 3)
    bus(south_buses[gate], 0, s["left"] - 0.05)
    labels[gate] = (0.2, south_buses[gate], "Metal3.pin")

# vin drops straight to the south edge between the halves of s1
drain_y = south["XM1N"]["drain"]
box("Metal1", south["XM1N"]["left"], drain_y - 0.2, south["XM1P"]["right"], drain_y + 0.2)
vin_x = snap((south["XM1N"]["right"] + south["XM1P"]["left"]) / 2)
stack(vin_x, drain_y, 1, 2)
riser(vin_x, 0, drain_y)
labels["vin"] = (vin_x, 0.2, "Metal2.pin")

# s2 drains to the out line east of cs
drain_y = south["XM2P"]["drain"]
box("Metal1", south["XM2P"]["left"], drain_y - 0.2, out_x + 0.2, drain_y + 0.2)
stack(out_x, drain_y, 1, 3)

# bottom tie strip
tie("p", strap[1] - 0.2, 0.5, east - 0.5, 1.5)
box("Metal1", strap[0], 0.53, strap[1], 1.47)
via_array(1, strap[0], 0.5, strap[1], 1.5)

# s1 and s2 pmos share one NWell, tied above their b bars and fed from the avdd strap
ntap_y = max(south[n]["source"] for n in order) + 0.8
tie("n", south["XM1P"]["left"], ntap_y, south["XM2P"]["right"], ntap_y + tie_width)
box("NWell", south["XM1P"]["left"] - 1.0, band - 1.0, south["XM2P"]["right"] + 1.0, ntap_y + tie_width + 1.0)
box("Metal1", south["XM2P"]["right"] - 1.0, ntap_y + 0.03, avdd_x + 0.5, ntap_y + tie_width - 0.03)
via_array(1, avdd_x - 0.5, ntap_y, avdd_x + 0.5, ntap_y + tie_width)

# b: every source bar but that of the s1 nmos rises to Metal5, which runs on as
# the bottom plate of cs
cap_y = ntap_y + tie_width + 1.0
for name in order[1:]:
    s = south[name]
    count = int((s["right"] - s["left"] - 0.8) // 2) + 1
    for i in range(count):
        stack(snap(s["left"] + 0.4 + i * (s["right"] - s["left"] - 0.8) / max(count - 1, 1)), s["source"], 1, 5)
box("Metal5", south["XM1N"]["left"], min(south[n]["source"] for n in order) - 0.2, south["XM2N"]["right"], cap_y)
place(mim, cap_x, cap_y)

# s1 nmos resistor above its source bar, lengthwise, its far end stacked up to b
_, r_w, r_l, _, *_ = devices["XR1N"]
resistor = pcell("rppd", w=f"{r_w:g}u", l=f"{r_l:g}u")
near, far = sorted(shapes(resistor, "Metal1"), key=lambda b: b.bottom)
s = south["XM1N"]
r_x = snap((s["left"] + s["right"] - r_w) / 2)
r_y = snap(s["source"] + 0.2 - near.bottom)
place(resistor, r_x, r_y)
for i in (-1, 0, 1):
    stack(r_x + far.center().x + 0.65 * i, r_y + far.center().y, 1, 5)

# s3 above cs, nmos and pmos either side of x. The x stack keeps its Metal5
# 0.6 um clear of the bottom plate, the space beside a wide line.
s3_far = cap_y + cap_l + 0.6 + 0.6 + 0.31 + 0.6
s3 = {"XM3N": draw_switch("XM3N", cx - pair_gap - active("XM3N").width(), s3_far + active("XM3N").height(), 1),
      "XM3P": draw_switch("XM3P", cx + pair_gap, s3_far + active("XM3P").height(), 1)}
axis = max(s["drain"] for s in s3.values()) + 0.8 + 1.5 * bus_pitch
middle_buses = {"out": axis - 1.5 * bus_pitch, "p1a": axis - 0.5 * bus_pitch,
                "p1ab": axis + 0.5 * bus_pitch, "vcm": axis + 1.5 * bus_pitch}

# s4 and cr, the mirror image of s3 and cs about the axis of the middle band
s4 = {"XM4N": draw_switch("XM4N", s3["XM3N"]["left"], 2 * axis - s3["XM3N"]["band"], -1),
      "XM4P": draw_switch("XM4P", s3["XM3P"]["left"], 2 * axis - s3["XM3P"]["band"], -1)}
cr_y = 2 * axis - cap_y - cap_l
place(mim, cap_x, cr_y)

# x and xr: source bars joined on the axis of each pair, up to the top plate on TopMetal1
for pair, plate_edge in ((s3, cap_y + cap_l - 0.3), (s4, cr_y + 0.3)):
    first, second = pair.values()
    source_y = first["source"]
    box("Metal1", first["left"], source_y - 0.2, second["right"], source_y + 0.2)
    stack(cx, source_y, 1, 5)
    place(pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1), cx, source_y)
    box("TopMetal1", cx - 0.82, source_y, cx + 0.82, plate_edge)

for net, plate_y in (("x", cap_y), ("xr", cr_y)):
    y = plate_y + cap_l / 2
    box("TopMetal1", cap_x + cap_w - 1.0, y - 1.0, east, y + 1.0)
    labels[net] = (east - 0.3, y, "TopMetal1.pin")

# middle band: p1a and p1ab join the gates at the outer ends of each pair
for lower, upper in (("XM3N", "XM4N"), ("XM3P", "XM4P")):
    a, b = s3[lower], s4[upper]
    gate = devices[lower][5]
    xg = a["left"] - 0.25 if lower.endswith("N") else a["right"] + 0.25
    riser(xg, a["gate"], b["gate"])
    stack(xg, middle_buses[gate], 2, 3)
    bus(middle_buses[gate], 0, xg + 0.2)
    labels[gate] = (0.2, middle_buses[gate], "Metal3.pin")

# out and vcm rise near the axis, each on the bus next to its own pair
for pair, net in ((s3, "out"), (s4, "vcm")):
    for name, s in pair.items():
        xd = s["right"] - 0.3 if name.endswith("N") else s["left"] + 0.3
        stack(xd, s["drain"], 1, 2)
        riser(xd, s["drain"], middle_buses[net])
        stack(xd, middle_buses[net], 2, 3)
bus(middle_buses["out"], s3["XM3N"]["right"] - 0.5, east)
box("Metal3", out_x - 0.25, south["XM2P"]["drain"], out_x + 0.25, middle_buses["out"])
labels["out"] = (east - 0.2, middle_buses["out"], "Metal3.pin")
vcm_x = snap(out_x - 0.25 + vcm_width / 2)
bus(middle_buses["vcm"], 0, vcm_x + vcm_width / 2)
labels["vcm"] = (0.2, middle_buses["vcm"], "Metal3.pin")

# s3 and s4 pmos in one NWell, tied on its east side to the avdd strap
pmos = [s3["XM3P"], s4["XM4P"]]
ntap_x = pmos[0]["right"] + 1.0
low, high = min(s["far"] for s in pmos), max(s["far"] for s in pmos)
tie("n", ntap_x, low, ntap_x + tie_width, high)
box("NWell", pmos[0]["left"] - 1.0, low - 1.0, ntap_x + tie_width + 1.0, high + 1.0)
box("Metal1", ntap_x, axis - 0.5, avdd_x + 0.5, axis + 0.5)
via_array(1, avdd_x - 0.5, axis - 0.5, avdd_x + 0.5, axis + 0.5)
box("Metal2", avdd_x - 0.5, ntap_y, avdd_x + 0.5, axis + 0.5)
labels["avdd"] = (avdd_x, axis, "Metal2.pin")

# s3 and s4 nmos tied on their west side to the vss strap
nmos = [s3["XM3N"], s4["XM4N"]]
ptap_x = nmos[0]["left"] - 1.6 - tie_width
low, high = min(s["far"] for s in nmos), max(s["far"] for s in nmos)
tie("p", ptap_x, low, ptap_x + tie_width, high)
box("Metal1", strap[0], axis - 0.5, ptap_x + 0.5, axis + 0.5)
via_array(1, strap[0], axis - 0.5, strap[1], axis + 0.5)

# bottom plate of cr on a tie strip above it
top_y = cr_y + cap_l + 1.0
tie("p", strap[1] - 0.2, top_y, east - 0.5, top_y + 1.0)
box("Metal1", strap[0], top_y + 0.03, strap[1], top_y + 0.97)
via_array(1, strap[0], top_y, strap[1], top_y + 1.0)
for xb in (cap_x + 1.0, cx, cap_x + cap_w - 1.0):
    stack(xb, top_y + 0.5, 1, 5)

# cv above the strip, its bottom plate joined to that of cr. The space between
# the top plates of cr and cv keeps xr's coupling to vcm close to x's to out.
cv_y = top_y + 2.6
place(mim, cap_x, cv_y)
box("Metal5", cap_x - 0.6, cr_y + cap_l, cap_x + cap_w + 0.6, cv_y)

# vcm rises east of cr, where out passes cs, and enters cv at its south corner.
# The wide riser is drawn on Metal2, where it couples less to xr than on Metal3.
tap_y = cv_y + 1.3
box("Metal2", vcm_x - vcm_width / 2, middle_buses["vcm"] - 0.2, vcm_x + vcm_width / 2, tap_y + 0.35)
via_array(2, vcm_x - vcm_width / 2, middle_buses["vcm"] - 0.2, vcm_x + vcm_width / 2, middle_buses["vcm"] + 0.2)
place(pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2), vcm_x, tap_y)
box("TopMetal1", cap_x + cap_w - 1.0, tap_y - 1.0, vcm_x + 0.82, tap_y + 1.0)
cell_top = cv_y + cap_l + 1.0

# vss strap on the west edge
box("Metal2", strap[0], 0.5, strap[1], top_y + 1.0)
labels["vss"] = (sum(strap) / 2, 1.0, "Metal2.pin")
box("ThickGateOx", 0, 0, east, cell_top)

# vss shield on TopMetal2 over the plates and the x and xr straps. The sheet is
# centred on the plates and kept under 30 um wide, beyond which the kit asks for
# slits (Slt.c). It stops short of the vin and vss pin ends at the south edge.
shield_half = 14.95
shield_bottom = 2.0
box("TopMetal2", cx - shield_half, shield_bottom, cx + shield_half, cell_top)

# tabs carry the shield over the x and xr straps to the east edge, mirrored about the axis
for net in ("x", "xr"):
    y = labels[net][1]
    box("TopMetal2", cx + shield_half - 1.0, y - 3.0, east, y + 3.0)

# tied down to the vss strap at two points mirrored about the axis
shield_via = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal2")
via_x = snap(cx - shield_half + 1.0)
for y in (axis - 5.0, axis + 5.0):
    place(shield_via, via_x, y)
    box("Metal2", strap[0], y - 0.305, via_x + 0.35, y + 0.305)

for net, (x, y, pin) in labels.items():
    label(net, x, y, pin)

write()
