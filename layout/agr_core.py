import os
import pya

# sizes in um and nets, as in spice/agr_bias.spice and spice/agr_ota.spice
devices = {
    #        type   w     l   ng  drain     gate    source
    "XMD":  ("n", 4.16, 2.0, 1, "iref", "iref", "vss"),
    "XMS1": ("n", 4.0, 2.0, 1, "vbp", "iref", "vss"),
    "XMS2": ("n", 4.0, 2.0, 1, "vbpc", "iref", "vss"),
    "XMPC": ("p", 3.6, 2.0, 1, "vbpc", "vbpc", "avdd"),
    "XMP1": ("p", 7.06, 1.5, 1, "p1", "vbp", "avdd"),
    "XMP2": ("p", 22.0, 0.7, 2, "vbp", "vbpc", "p1"),
    "XMP3": ("p", 7.06, 1.5, 1, "p3", "vbp", "avdd"),
    "XMP4": ("p", 22.0, 0.7, 2, "vbn", "vbpc", "p3"),
    "XMV1": ("n", 4.12, 2.0, 2, "vbn", "vbn", "vss"),
    "XMP5": ("p", 7.06, 1.5, 1, "p5", "vbp", "avdd"),
    "XMP6": ("p", 22.0, 0.7, 2, "vbnc", "vbpc", "p5"),
    "XMNC": ("n", 2.3, 4.0, 1, "vbnc", "vbnc", "vss"),
    "XMT1": ("n", 28.0, 2.0, 14, "tail", "vbn", "vss"),
    "XM1":  ("n", 24.0, 0.6, 6, "fold_d", "inp", "tail"),
    "XM2":  ("n", 24.0, 0.6, 6, "fold_o", "inn", "tail"),
    "XMF1": ("p", 60.0, 1.5, 8, "fold_d", "vbp", "avdd"),
    "XMF2": ("p", 60.0, 1.5, 8, "fold_o", "vbp", "avdd"),
    "XMC1": ("p", 112.0, 0.7, 8, "mirror", "vbpc", "fold_d"),
    "XMC2": ("p", 112.0, 0.7, 8, "out", "vbpc", "fold_o"),
    "XMK1": ("n", 90.0, 1.5, 6, "mirror", "vbnc", "src_d"),
    "XMK2": ("n", 90.0, 1.5, 6, "out", "vbnc", "src_o"),
    "XMM1": ("n", 15.0, 1.5, 4, "src_d", "mirror", "vss"),
    "XMM2": ("n", 15.0, 1.5, 4, "src_o", "mirror", "vss"),
    "dummy": ("n", 8.0, 0.6, 2, "vss", "vss", "vss"),  # one finger at each end of the pair
}

# each half is a row below its routing band and a row above it, left to right.
# a device listed k times is drawn as k parallel units of ng/k fingers.
halves = [
    ("n", ["XMD", "XMS1", "XMS2", "XMV1", "XMT1", "XMM1", "XMM2", "XMM2", "XMM1", "XMT1"],
          ["XMNC", "XMK1", "XMK2", "dummy", "XM1", "XM2", "XM2", "XM1", "dummy", "XMK2", "XMK1"]),
    ("p", ["XMP2", "XMP4", "XMP6", "XMC1", "XMC2", "XMC2", "XMC1"],
          ["XMPC", "XMP1", "XMP3", "XMP5", "XMF1", "XMF2", "XMF2", "XMF1"]),
]
units = {name: order.count(name) for _, lower, upper in halves for order in (lower, upper) for name in order}
rails = {"n": "vss", "p": "avdd"}
ports = ["avdd", "vss", "iref", "inp", "inn", "out"]

gap = 1.0
pitch = 0.8
source_width = 0.5
well_gap = 3.0

gds = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
       "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "Via1": (19, 0), "Via2": (29, 0),
       "Via3": (49, 0), "Via4": (66, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
       "Metal2.pin": (10, 2), "Metal4.pin": (50, 2)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("agr_core")
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*gds[name])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(name, x, y, half=0.095):
    box(name, x - half, y - half, x + half, y + half)


def stack(x, y, low, high):
    for level in range(low, high + 1):
        cut(f"Metal{level}", x, y, 0.2)
    for level in range(low, high):
        cut(f"Via{level}", x, y)


def via_array(level, x1, y1, x2, y2):
    nx = int((x2 - x1 - 0.1) // 0.48) + 1
    ny = int((y2 - y1 - 0.1) // 0.48) + 1
    for i in range(nx):
        for j in range(ny):
            cut(f"Via{level}", (x1 + x2) / 2 + (i - (nx - 1) / 2) * 0.48, (y1 + y2) / 2 + (j - (ny - 1) / 2) * 0.48)


def shapes(cell, name):
    return sorted((s.dbox for s in cell.shapes(layout.layer(*gds[name])).each() if s.is_box()), key=lambda b: b.left)


def unit_cell(name):
    kind, w, l, ng, *_ = devices[name]
    split = units[name]
    assert ng % split == 0, name
    finger = w / ng
    assert finger >= 0.3 and abs(finger * 100 - round(finger * 100)) < 1e-6, name
    return pcell("nmosHV" if kind == "n" else "pmosHV",
                 w=f"{round(w / split, 3):g}u", l=f"{l:g}u", ng=str(ng // split))


def activ(name):
    return unit_cell(name).dbbox_per_layer(layout.layer(*gds["Activ"]))


def riser_nets(name, rail):
    _, _, _, _, drain, gate, source = devices[name]
    nets = [] if source == rail else [source]
    return nets + [n for n in dict.fromkeys([drain, gate]) if n not in nets]


def slot_width(name, rail):
    return max(activ(name).width(), 0.65 + pitch * (len(riser_nets(name, rail)) - 1))


def draw_unit(name, x0, edge, facing, rail, metal, buses):
    _, _, _, _, drain, gate, source = devices[name]
    cell = unit_cell(name)
    finger = activ(name).height()
    nets = riser_nets(name, rail)
    slot = slot_width(name, rail)
    y0 = edge if facing > 0 else edge - finger
    band_edge = y0 + finger if facing > 0 else y0
    place(cell, x0, y0)
    strips = [(b.left + b.right) / 2 + x0 for b in shapes(cell, "Metal1")]

    # gates joined in poly and Metal2 on the band side
    gates = shapes(cell, "GatPoly")
    gate_y = band_edge + facing * 0.57
    for g in gates:
        x = x0 + g.center().x
        box("GatPoly", x0 + g.left, band_edge, x0 + g.right, band_edge + facing * 0.78)
        cut("Cont", x, gate_y, 0.08)
        box("Metal1", x - 0.12, gate_y - 0.19, x + 0.12, gate_y + 0.19)
        cut("Via1", x, gate_y)
    box("GatPoly", x0 + gates[0].left, band_edge + facing * 0.36, x0 + gates[-1].right, band_edge + facing * 0.78)
    box("Metal2", x0, gate_y - 0.18, x0 + slot, gate_y + 0.18)

    # drains run out past the gates, so no metal crosses the channels
    drain_y = band_edge + facing * 1.2
    for x in strips[1::2]:
        box("Metal1", x - 0.08, band_edge, x + 0.08, drain_y)
    box("Metal1", x0, drain_y - 0.2, x0 + slot, drain_y + 0.2)

    # sources on the rail side, widened where they run into the rail
    source_y = edge - facing * 0.6
    if source == rail:
        for x in strips[0::2]:
            box("Metal1", x - source_width / 2, band_edge, x + source_width / 2, edge - facing * 1.3)
    else:
        for x in strips[0::2]:
            box("Metal1", x - 0.08, edge, x + 0.08, edge - facing * 0.8)
        box("Metal1", x0, edge - facing * 0.4, x0 + slot, edge - facing * 0.8)

    # risers to the band
    risers = []
    for i, net in enumerate(nets):
        x = x0 + 0.4 + pitch * i
        ends = []
        if net == gate:
            stack(x, gate_y, 2, metal)
            ends.append(gate_y)
        if net == drain:
            stack(x, drain_y, 1, metal)
            ends.append(drain_y)
        if net == source and source != rail:
            stack(x, source_y, 1, metal)
            ends.append(source_y)
        far = min(ends) if facing > 0 else max(ends)
        box(f"Metal{metal}", x - 0.15, far, x + 0.15, buses[net])
        stack(x, buses[net], min(metal, 4), max(metal, 4))
        risers.append((net, x))
    return slot, risers


def rail_strip(kind, y):
    place(pcell("ntap1" if kind == "p" else "ptap1", w=f"{right:g}u", l="1u"), 0, y + 0.1)
    box("Metal1", strap[0], y, right, y + 1.2)
    via_array(1, strap[0], y, strap[1], y + 1.2)


# row widths and band nets
widths = [round(sum(slot_width(n, rails[kind]) + gap for n in order) - gap, 3)
          for kind, lower, upper in halves for order in (lower, upper)]
right = max(widths)
band_nets = [list(dict.fromkeys(n for name in lower + upper for n in riser_nets(name, rails[kind])))
             for kind, lower, upper in halves]
shared = [n for n in band_nets[0] if n in band_nets[1]]
strap = (-3.0, -1.5)
# trunks rise from the first band, so only the bottom row may run under them
trunks = {net: max(widths[1:]) + 1.0 + pitch * i for i, net in enumerate(shared)}
trunk_ends = {net: [] for net in shared}
labels = {}

# halves from the bottom up: rail, lower row, band, upper row, rail
y = 0.0
for (kind, lower, upper), nets in zip(halves, band_nets):
    rail = rails[kind]
    bottom = y
    rail_strip(kind, y)
    edge = y + 2.4
    band = edge + max(activ(n).height() for n in lower) + 2.0
    height = max(2.4, 1.2 + pitch * (len(nets) - 1))
    buses = {net: band + 0.6 + pitch * i for i, net in enumerate(nets)}
    rail_strip(kind, band + height / 2 - 0.6)
    upper_edge = band + height + 2.0 + max(activ(n).height() for n in upper)

    # the row below a band rises on Metal5 and the row above on Metal3, so their
    # risers never meet on one layer where they cross the Metal4 buses
    ends = {net: [] for net in nets}
    for order, edge_y, facing, metal in ((lower, edge, 1, 5), (upper, upper_edge, -1, 3)):
        x = 0.0
        for name in order:
            slot, risers = draw_unit(name, x, edge_y, facing, rail, metal, buses)
            for net, xr in risers:
                ends[net].append(xr)
            x += slot + gap

    y = upper_edge + 1.2
    rail_strip(kind, y)
    y += 1.2
    box("Metal2", strap[0], bottom, strap[1], y)
    if kind == "p":
        box("NWell", -1.0, bottom - 1.0, right + 1.0, y + 1.0)

    # buses, tied to the strap or to a trunk
    for net in nets:
        xs = ends[net]
        if net in trunks:
            xs.append(trunks[net])
            stack(trunks[net], buses[net], 3, 4)
            trunk_ends[net].append(buses[net])
        if net == rail:
            xs.append(sum(strap) / 2)
            stack(sum(strap) / 2, buses[net], 2, 4)
        box("Metal4", min(xs) - 0.2, buses[net] - 0.2, max(xs) + 0.2, buses[net] + 0.2)
        labels.setdefault(net, (min(xs), buses[net], "Metal4.pin"))
    labels[rail] = (sum(strap) / 2, (bottom + y) / 2, "Metal2.pin")
    y += well_gap

for net in shared:
    box("Metal3", trunks[net] - 0.15, min(trunk_ends[net]), trunks[net] + 0.15, max(trunk_ends[net]))
box("ThickGateOx", -1.5, -1.0, right + 1.5, y - well_gap + 1.0)

# port labels
for net in ports:
    x, y, pin = labels[net]
    cut(pin, x, y, 0.1)
    top.shapes(layout.layer(*gds[pin])).insert(pya.DText(net, pya.DTrans(x, y)))

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/agr_core.gds")
