import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from agr_draw import begin, box, cut, gds, label, layout, pcell, place, shapes, stack, via_array, write

# sizes in um and nets, as in spice/agr_bias.spice and spice/agr_ota.spice.
# a resistor is drawn as ng straight segments in series, l long in all
devices = {
    #        type   w      l     ng  drain     gate    source
    "XMD":  ("n", 4.16, 2.0, 1, "iref", "iref", "vss"),
    "XMS1": ("n", 16.0, 2.0, 4, "vbp", "iref", "vss"),
    "XMS2": ("n", 16.0, 2.0, 4, "vbpc", "iref", "vss"),
    "XMPC": ("p", 19.0, 0.5, 2, "vbpc", "vbpc", "spc"),
    "XMP1": ("p", 96.0, 0.5, 8, "p1", "vbp", "sp1"),
    "XMP2": ("p", 240.0, 0.5, 16, "vbp", "vbpc", "p1"),
    "XMP3": ("p", 24.0, 0.5, 2, "p3", "vbp", "sp3"),
    "XMP4": ("p", 60.0, 0.5, 4, "vbn", "vbpc", "p3"),
    "XMV1": ("n", 4.12, 2.0, 2, "vbn", "vbn", "vss"),
    "XMP5": ("p", 96.0, 0.5, 8, "p5", "vbp", "sp5"),
    "XMP6": ("p", 240.0, 0.5, 16, "vbnc", "vbpc", "p5"),
    "XMNC": ("n", 2.4, 0.5, 1, "vbnc", "vbnc", "snc"),
    "XMT1": ("n", 41.2, 2.0, 20, "tail", "vbn", "vss"),
    "XM1":  ("n", 140.0, 0.6, 28, "pd_d", "inp", "tail"),
    "XM2":  ("n", 140.0, 0.6, 28, "pd_o", "inn", "tail"),
    "XMA1": ("n", 48.0, 0.45, 8, "fold_d", "avdd", "pd_d"),
    "XMA2": ("n", 48.0, 0.45, 8, "fold_o", "avdd", "pd_o"),
    "XMF1": ("p", 300.0, 0.5, 20, "fold_d", "vbp", "sf_d"),
    "XMF2": ("p", 300.0, 0.5, 20, "fold_o", "vbp", "sf_o"),
    "XMC1": ("p", 180.0, 0.5, 12, "mirror", "vbpc", "fold_d"),
    "XMC2": ("p", 360.0, 0.5, 24, "out", "vbpc", "fold_o"),
    "XMK1": ("n", 192.0, 1.5, 8, "mirror", "vbnc", "src_d"),
    "XMK2": ("n", 192.0, 1.5, 8, "out", "vbnc", "src_o"),
    "XMM1": ("n", 17.5, 0.45, 2, "src_d", "mirror", "sm_d"),
    "XMM2": ("n", 17.5, 0.45, 2, "src_o", "mirror", "sm_o"),
    "dummy": ("n", 10.0, 0.6, 2, "vss", "vss", "vss"),  # one finger at each end of the pair
    #        type   w      l     ng  plus      minus
    "XRPC": ("r", 2.0, 59.5, 4, "avdd", "spc"),
    "XRP1": ("r", 2.0, 59.5, 4, "avdd", "sp1"),
    "XRP3": ("r", 2.0, 238.0, 16, "avdd", "sp3"),
    "XRP5": ("r", 2.0, 59.5, 4, "avdd", "sp5"),
    "XRNC": ("r", 2.0, 35.7, 2, "snc", "vss"),
    "XRF1": ("r", 2.5, 23.8, 2, "avdd", "sf_d"),
    "XRF2": ("r", 2.5, 23.8, 2, "avdd", "sf_o"),
    "XRM1": ("r", 2.5, 23.8, 2, "sm_d", "vss"),
    "XRM2": ("r", 2.5, 23.8, 2, "sm_o", "vss"),
    "XCO":  ("c", 33.67, 33.67, 1, "out", "vss"),
    "XCM":  ("c", 8.2, 8.2, 1, "mirror", "avdd"),
}

# each section is a row below its routing band and a row above it. the rows are
# right-aligned, so the amplifier's devices at their right ends sit by the trunks.
# a transistor listed k times is drawn as k parallel units of ng/k fingers.
sections = [
    ("r", ["XRPC", "XRP1", "XRP3", "XRP5", "XRF1", "XRF2"],
          ["XRNC", "XRM1", "XRM2"]),
    ("n", ["XMD", "XMS1", "XMS2", "XMV1", "XMT1", "XMT1", "XMK1", "XMK2", "XMK2", "XMK1"],
          ["XMNC", "dummy", "XM1", "XM2", "XM2", "XM1", "dummy", "XMA1", "XMA2", "XMA2", "XMA1",
           "XMM1", "XMM2", "XMM2", "XMM1"]),
    ("p", ["XMP2", "XMP4", "XMP6", "XMC1", "XMC2", "XMC2", "XMC1"],
          ["XMPC", "XMP1", "XMP3", "XMP5", "XMF1", "XMF2", "XMF2", "XMF1"]),
]
units = {name: order.count(name) for _, lower, upper in sections for order in (lower, upper) for name in order}
rails = {"n": "vss", "r": "vss", "p": "avdd"}
ports = ["avdd", "vss", "iref", "inp", "inn", "out"]
sensitive = ["fold_d", "fold_o", "mirror", "out", "pd_d", "pd_o", "inp", "inn"]
inputs = ["inp", "inn"]
widened = ["vss", "avdd", "sm_d", "sm_o"]

gap = 1.0
pitch = 0.8
source_width = 0.5
well_gap = 3.0
segment_gap = 0.9  # between rppd segments, clear of SalBlock, pSD and EXTBlock spacing

begin("agr_core")


def unit_cell(name):
    kind, w, l, ng, *_ = devices[name]
    split = units[name]
    if kind == "r":
        # an even number of segments brings both ends to the band side
        assert split == 1 and ng % 2 == 0, name
        return pcell("rppd", w=f"{w:g}u", l=f"{round(l / ng, 3):g}u", NumberOfSegments=str(ng),
                     SegmentSpacing=f"{w + segment_gap:g}u")
    assert ng % split == 0, name
    finger = w / ng
    assert finger >= 0.3 and abs(finger * 100 - round(finger * 100)) < 1e-6, name
    return pcell("nmosHV" if kind == "n" else "pmosHV",
                 w=f"{round(w / split, 3):g}u", l=f"{l:g}u", ng=str(ng // split))


def body(name):
    cell = unit_cell(name)
    return cell.dbbox() if devices[name][0] == "r" else cell.dbbox_per_layer(layout.layer(*gds["Activ"]))


def riser_nets(name, rail):
    kind, _, _, _, *nets = devices[name]
    if kind == "r":
        return nets
    drain, gate, source = nets
    if gate in inputs:
        # the tail riser runs between drain and gate, where it screens the input from its own drain
        return [drain, source, gate]
    nets = [] if source == rail else [source]
    return nets + [n for n in dict.fromkeys([drain, gate]) if n not in nets]


def slot_width(name, rail):
    if devices[name][0] == "r":
        return body(name).width()
    return max(body(name).width(), 0.65 + pitch * (len(riser_nets(name, rail)) - 1))


def row_width(order, rail):
    return round(sum(slot_width(name, rail) + gap for name in order) - gap, 3)


def draw_resistor(name, x0, edge, facing, rail, metal, buses):
    _, w, _, ng, *ends = devices[name]
    cell = unit_cell(name)
    frame = body(name)

    # mirrored in the row below its band, so its ends (the PCell's lowest Metal1) face the band
    y0 = edge + facing * frame.top
    place(cell, x0 - frame.left, y0, mirror=facing > 0)
    end_y = y0 - facing * min(b.center().y for b in shapes(cell, "Metal1"))
    risers = []
    for net, segment in zip(ends, (0, ng - 1)):
        x = x0 - frame.left + segment * (w + segment_gap) + w / 2
        stack(x, end_y, 1, metal)
        box(f"Metal{metal}", x - 0.15, end_y, x + 0.15, buses[net])
        stack(x, buses[net], min(metal, 4), max(metal, 4))
        risers.append((net, x))
    return frame.width(), risers


def draw_unit(name, x0, edge, facing, rail, metal, buses):
    _, _, _, _, drain, gate, source = devices[name]
    cell = unit_cell(name)
    finger = body(name).height()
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

    # sources on the rail side, widened on the rails and in the mirror
    source_y = edge - facing * 0.6
    half = source_width / 2 if source in widened else 0.08
    if source == rail:
        for x in strips[0::2]:
            box("Metal1", x - half, band_edge, x + half, edge - facing * 1.3)
    else:
        for x in strips[0::2]:
            box("Metal1", x - half, band_edge, x + half, edge - facing * 0.8)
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


def tracks(nets, start):
    # a sensitive net keeps an empty track on either side
    at, y = {}, start
    for i, net in enumerate(nets):
        if i and (net in sensitive or nets[i - 1] in sensitive):
            y += pitch
        at[net] = y
        y += pitch
    return at


def rail_strip(kind, y):
    end = right if kind == "p" else far
    place(pcell("ntap1" if kind == "p" else "ptap1", w=f"{end:g}u", l="1u"), 0, y + 0.1)
    box("Metal1", strap[0], y, end, y + 1.2)
    via_array(1, strap[0], y, strap[1], y + 1.2)
    strips.append((rails[kind], y + 0.6))


# row widths and band nets; a rail joins a band when another band needs it
right = max(row_width(order, rails[kind]) for kind, lower, upper in sections for order in (lower, upper))
band_nets = [list(dict.fromkeys(n for name in lower + upper for n in riser_nets(name, rails[kind])))
             for kind, lower, upper in sections]
for (kind, _, _), nets in zip(sections, band_nets):
    if rails[kind] not in nets and any(rails[kind] in other for other in band_nets):
        nets.append(rails[kind])

# the inputs take the tracks nearest the pair, between the rail's bus and a shield on the
# rail, so neither runs beside a bus that follows AVDD
for (kind, _, _), nets in zip(sections, band_nets):
    if inputs[0] in nets:
        nets[:] = [net for net in nets if net not in inputs + [rails[kind]]] + [rails[kind]] + inputs

# a trunk joins the buses of a net in several bands unless every one is a rail on its strap
shared = [net for net in dict.fromkeys(sum(band_nets, []))
          if sum(net in nets for nets in band_nets) > 1
          and any(net in nets and net != rails[kind] for (kind, _, _), nets in zip(sections, band_nets))]
shared.sort(key=lambda net: net not in sensitive)
trunks = tracks(shared, right + 1.0)
trunk_ends = {net: [] for net in shared}
strap = (-3.0, -1.5)

# load capacitor right of the trunks; the substrate strips run on under it
_, cap_w, cap_l, _, cap_top, cap_bottom = devices["XCO"]
cap_x = max(trunks.values()) + 3.0
far = cap_x + cap_w + 1.0
strips = []
labels = {}

# sections from the bottom up: rail, lower row, band, upper row, rail.
# a section on the same rail as the one below shares its rail strip
y = 0.0
previous = None
for (kind, lower, upper), nets in zip(sections, band_nets):
    rail = rails[kind]
    if rail == previous:
        y -= 1.2 + well_gap
    else:
        rail_strip(kind, y)
    previous = rail
    bottom = y
    edge = y + 2.4
    band = edge + max(body(n).height() for n in lower) + 2.0
    buses = tracks(nets, band + 0.6)
    shield = max(buses.values()) + 2 * pitch if inputs[0] in nets else None
    height = max(2.4, (shield or max(buses.values())) - band + 0.6)
    for strip_y in (band, band + height - 1.2):
        rail_strip(kind, strip_y)
    upper_edge = band + height + 2.0 + max(body(n).height() for n in upper)

    # the row below a band rises on Metal5 and the row above on Metal3, so their
    # risers never meet on one layer where they cross the Metal4 buses
    ends = {net: [] for net in nets}
    for order, edge_y, facing, metal in ((lower, edge, 1, 5), (upper, upper_edge, -1, 3)):
        x = right - row_width(order, rail)
        for name in order:
            draw = draw_resistor if devices[name][0] == "r" else draw_unit
            slot, risers = draw(name, x, edge_y, facing, rail, metal, buses)
            for net, xr in risers:
                ends[net].append(xr)
            x += slot + gap

    y = upper_edge + 1.2
    rail_strip(kind, y)
    y += 1.2
    box("Metal2", strap[0], bottom, strap[1], y)
    if kind == "p":
        box("NWell", -1.0, bottom - 1.0, right + 1.0, y + 1.0)

    # buses, tied to the strap or to a trunk. both inputs span the whole pair, so a drain
    # riser of the pair crosses both of them or neither
    pair = sum((ends[net] for net in inputs if net in ends), [])
    for net in nets:
        xs = ends[net] + (pair if net in inputs else [])
        if net in trunks:
            xs.append(trunks[net])
            stack(trunks[net], buses[net], 3, 4)
            trunk_ends[net].append(buses[net])
        if net == rail:
            xs.append(sum(strap) / 2)
            stack(sum(strap) / 2, buses[net], 2, 4)
        box("Metal4", min(xs) - 0.2, buses[net] - 0.2, max(xs) + 0.2, buses[net] + 0.2)
        labels.setdefault(net, (min(xs), buses[net], "Metal4.pin"))
        if net == rail and shield:
            stack(sum(strap) / 2, shield, 2, 4)
            box("Metal4", min(xs) - 0.2, shield - 0.2, max(xs) + 0.2, shield + 0.2)
    labels[rail] = (sum(strap) / 2, (bottom + y) / 2, "Metal2.pin")
    y += well_gap

for net in shared:
    box("Metal3", trunks[net] - 0.15, min(trunk_ends[net]), trunks[net] + 0.15, max(trunk_ends[net]))
box("ThickGateOx", -1.5, -1.0, far + 1.5, y - well_gap + 1.0)

# the capacitor is centred on the lowest bus of its top plate's net, which reaches
# it on TopMetal1; its bottom plate drops to every strip of its own net below it
tab_y = min(trunk_ends[cap_top])
cap_y = tab_y - cap_l / 2
place(pcell("cmim", w=f"{cap_w:g}u", l=f"{cap_l:g}u"), cap_x, cap_y)
place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=1, vn_rows=1), trunks[cap_top], tab_y)
box("TopMetal1", trunks[cap_top] - 0.82, tab_y - 0.82, cap_x + 1.0, tab_y + 0.82)
landed = [strip_y for net, strip_y in strips if net == cap_bottom and cap_y + 0.5 < strip_y < cap_y + cap_l - 0.5]
assert landed
for strip_y in landed:
    for x in (cap_x + 1.0, cap_x + cap_w / 2, cap_x + cap_w - 1.0):
        stack(x, strip_y, 1, 5)

# the mirror's capacitor to avdd sits above the load capacitor. its top plate
# takes the mirror's upper bus on TopMetal1, and its bottom plate rises on
# Metal5 to the top avdd bus, where no other trunk reaches
_, cm_w, cm_l, _, cm_top, cm_bottom = devices["XCM"]
cm_tab = max(trunk_ends[cm_top])
cm_bus = max(trunk_ends[cm_bottom])
cm_y = cm_tab - 1.6
assert cm_y > cap_y + cap_l + 2.0 and cm_y + cm_l + 1.0 < cm_bus
assert all(max(ends) < cm_bus - 0.5 for net, ends in trunk_ends.items() if trunks[net] > trunks[cm_bottom])
place(pcell("cmim", w=f"{cm_w:g}u", l=f"{cm_l:g}u"), cap_x, cm_y)
place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=1, vn_rows=1), trunks[cm_top], cm_tab)
box("TopMetal1", trunks[cm_top] - 0.82, cm_tab - 0.82, cap_x + 1.0, cm_tab + 0.82)
box("Metal5", cap_x + 1.0, cm_y + cm_l - 1.0, cap_x + 2.0, cm_bus + 0.3)
box("Metal5", trunks[cm_bottom] - 0.3, cm_bus - 0.3, cap_x + 2.0, cm_bus + 0.3)
stack(trunks[cm_bottom], cm_bus, 3, 5)

# port labels
for net in ports:
    label(net, *labels[net])

write()
