import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from agr_draw import begin, box, cut, gds, kit_cell, label, layout, pcell, place, shapes, stack, via_array, write

# sizes in um and nets, as in spice/agr_clockgen.spice. a resistor is drawn
# as ng straight segments in series, l long in all
devices = {
    #          type   w     l     ng  drain           gate             source
    "XMLN1":  ("n", 12.0, 0.6, 4, "ls_hold", "request_p_slow", "vss"),
    "XMLN2":  ("n", 12.0, 0.6, 4, "ls_track", "request_n_slow", "vss"),
    "XMLD1":  ("n", 6.0, 0.6, 2, "ls_hold", "request_n", "ls_hold"),
    "XMLD2":  ("n", 6.0, 0.6, 2, "ls_track", "request_p", "ls_track"),
    "XMLP1":  ("p", 0.3, 0.6, 1, "ls_hold", "ls_track", "avdd"),
    "XMLP2":  ("p", 0.3, 0.6, 1, "ls_track", "ls_hold", "avdd"),
    "XMTN":   ("n", 1.0, 0.6, 1, "track", "ls_hold", "vss"),
    "XMTP":   ("p", 2.0, 0.5, 1, "track", "ls_hold", "avdd"),
    "XMHN":   ("n", 1.0, 0.6, 1, "hold", "ls_track", "vss"),
    "XMHP":   ("p", 2.0, 0.5, 1, "hold", "ls_track", "avdd"),
    "XMD1N":  ("n", 2.0, 0.6, 1, "track_copy", "hold", "vss"),
    "XMD1P":  ("p", 4.0, 0.5, 1, "track_copy", "hold", "avdd"),
    "XMD2N":  ("n", 4.0, 0.6, 2, "delay1", "track_copy", "vss"),
    "XMD2P":  ("p", 8.0, 0.5, 2, "delay1", "track_copy", "avdd"),
    "XMD3N":  ("n", 2.0, 0.6, 1, "track_delayed", "delay_rc", "vss"),
    "XMD3P":  ("p", 4.0, 0.5, 1, "track_delayed", "delay_rc", "avdd"),
    "XMEN1":  ("n", 1.0, 0.6, 1, "extend_n", "track_copy", "vss"),
    "XMEN2":  ("n", 1.0, 0.6, 1, "extend_n", "track_delayed", "vss"),
    "XMEP1":  ("p", 4.0, 0.5, 1, "extend_mid", "track_copy", "avdd"),
    "XMEP2":  ("p", 4.0, 0.5, 1, "extend_n", "track_delayed", "extend_mid"),
    "XMF1AN": ("n", 1.0, 0.6, 1, "p1_drive", "p1", "vss"),
    "XMF1AP": ("p", 2.0, 0.5, 1, "p1_drive", "p1", "avdd"),
    "XMF1BN": ("n", 2.0, 0.6, 1, "p1_seen", "p1_sense", "vss"),
    "XMF1BP": ("p", 4.0, 0.5, 1, "p1_seen", "p1_sense", "avdd"),
    "XMF2AN": ("n", 1.0, 0.6, 1, "p2_drive", "p2", "vss"),
    "XMF2AP": ("p", 2.0, 0.5, 1, "p2_drive", "p2", "avdd"),
    "XMF2BN": ("n", 2.0, 0.6, 1, "p2_seen", "p2_sense", "vss"),
    "XMF2BP": ("p", 4.0, 0.5, 1, "p2_seen", "p2_sense", "avdd"),
    "XM1N1":  ("n", 1.0, 0.6, 1, "gate1", "extend_n", "vss"),
    "XM1N2":  ("n", 1.0, 0.6, 1, "gate1", "p2_seen", "vss"),
    "XM1P1":  ("p", 4.0, 0.5, 1, "gate1_mid", "extend_n", "avdd"),
    "XM1P2":  ("p", 4.0, 0.5, 1, "gate1", "p2_seen", "gate1_mid"),
    "XMAN1":  ("n", 1.0, 0.6, 1, "gate1a", "hold", "vss"),
    "XMAN2":  ("n", 1.0, 0.6, 1, "gate1a", "p1b", "vss"),
    "XMAP1":  ("p", 4.0, 0.5, 1, "gate1a_mid", "hold", "avdd"),
    "XMAP2":  ("p", 4.0, 0.5, 1, "gate1a", "p1b", "gate1a_mid"),
    "XM2N1":  ("n", 1.0, 0.6, 1, "gate2", "track", "vss"),
    "XM2N2":  ("n", 1.0, 0.6, 1, "gate2", "p1_seen", "vss"),
    "XM2P1":  ("p", 4.0, 0.5, 1, "gate2_mid", "track", "avdd"),
    "XM2P2":  ("p", 4.0, 0.5, 1, "gate2", "p1_seen", "gate2_mid"),
    "XMP1AN": ("n", 1.0, 0.6, 1, "pre1", "gate1", "vss"),
    "XMP1AP": ("p", 2.0, 0.5, 1, "pre1", "gate1", "avdd"),
    "XMP1N":  ("n", 1.0, 0.6, 1, "p1", "pre1", "vss"),
    "XMP1P":  ("p", 2.0, 0.5, 1, "p1", "pre1", "avdd"),
    "XMP1BN": ("n", 2.0, 0.6, 2, "p1b", "gate1", "vss"),
    "XMP1BP": ("p", 4.0, 0.5, 2, "p1b", "gate1", "avdd"),
    "XMPAAN": ("n", 1.0, 0.6, 1, "pre1a", "gate1a", "vss"),
    "XMPAAP": ("p", 2.0, 0.5, 1, "pre1a", "gate1a", "avdd"),
    "XMPAN":  ("n", 1.0, 1.2, 1, "p1a", "pre1a", "vss"),
    "XMPAP":  ("p", 2.0, 0.5, 1, "p1a", "pre1a", "avdd"),
    "XMPABN": ("n", 1.0, 0.6, 1, "p1ab", "gate1a", "vss"),
    "XMPABP": ("p", 2.0, 1.0, 1, "p1ab", "gate1a", "avdd"),
    "XMP2AN": ("n", 1.0, 0.6, 1, "pre2", "gate2", "vss"),
    "XMP2AP": ("p", 2.0, 0.5, 1, "pre2", "gate2", "avdd"),
    "XMP2N":  ("n", 1.5, 0.6, 1, "p2", "pre2", "vss"),
    "XMP2P":  ("p", 3.0, 0.5, 2, "p2", "pre2", "avdd"),
    "XMP2BN": ("n", 2.0, 0.6, 2, "p2b", "gate2", "vss"),
    "XMP2BP": ("p", 4.0, 0.5, 2, "p2b", "gate2", "avdd"),
    #          type   w     l     ng  plus           minus
    "XRLN1":  ("r", 0.5, 20.0, 4, "request_p", "request_p_slow"),
    "XRLN2":  ("r", 0.5, 20.0, 4, "request_n", "request_n_slow"),
    "XRD":    ("r", 0.5, 32.0, 8, "delay1", "delay_rc"),
    "XRF1":   ("r", 0.5, 25.0, 4, "p1_drive", "p1_sense"),
    "XRF2":   ("r", 0.5, 25.0, 4, "p2_drive", "p2_sense"),
    #          type   w     l     ng  top            bottom
    "XCD":    ("c", 8.2, 8.2, 1, "delay_rc", "vss"),
    "XCF1":   ("c", 8.2, 8.2, 1, "p1_sense", "vss"),
    "XCF2":   ("c", 8.2, 8.2, 1, "p2_sense", "vss"),
}

# the standard cells, west to east on one DVDD row, with their pins' nets
cells = [
    ("Xlatch", "sg13g2_dllrq_1", {"Q": "held", "D": "stretch", "GATE_N": "clk", "RESET_B": "dvdd"}),
    ("Xrequest", "sg13g2_nor2b_1", {"Y": "request", "A": "held", "B_N": "clk"}),
    ("Xlatency1", "sg13g2_dlygate4sd3_1", {"X": "request_1", "A": "request"}),
    ("Xlatency2", "sg13g2_dlygate4sd3_1", {"X": "request_2", "A": "request_1"}),
    ("Xlatency3", "sg13g2_dlygate4sd3_1", {"X": "request_3", "A": "request_2"}),
    ("Xlatency4", "sg13g2_dlygate4sd3_1", {"X": "request_late", "A": "request_3"}),
    ("Xrequest_n", "sg13g2_inv_2", {"Y": "request_n", "A": "request_late"}),
    ("Xrequest_p", "sg13g2_inv_2", {"Y": "request_p", "A": "request_n"}),
]

# a via spot inside each pin, from the kit's LEF
pin_spots = {
    "sg13g2_dllrq_1": {"D": (0.93, 1.76), "GATE_N": (1.46, 1.76), "RESET_B": (6.33, 1.6), "Q": (7.25, 2.6)},
    "sg13g2_nor2b_1": {"A": (1.895, 1.685), "B_N": (0.445, 1.685), "Y": (1.895, 2.9)},
    "sg13g2_dlygate4sd3_1": {"A": (0.6, 1.745), "X": (3.84, 2.62)},
    "sg13g2_inv_2": {"A": (0.445, 1.685), "Y": (1.23, 1.685)},
}

# metal3 tracks over the row, as heights in the cell
cell_tracks = {"clk": 0.55, "request_p": 0.55, "held": 1.2, "request_n": 1.2}
chain_track = 3.1

# each section is a lower row facing up to its band and an upper row facing
# down to it, from the south up. the p1 and p2 drivers sit low, by the
# sampler's phase inputs, and the level shifter high, by the standard cells.
# the shifter's east half is the west half flipped, about the feed of its
# inputs from the standard cells.
sections = [
    (["XMEN1", "XMEN2", "XM1N1", "XM1N2", "XMP1AN", "XMP1N", "XMP1BN", "XM2N1", "XM2N2", "XMP2AN", "XMP2N", "XMP2BN"],
     ["XMEP1", "XMEP2", "XM1P1", "XM1P2", "XMP1AP", "XMP1P", "XMP1BP", "XM2P1", "XM2P2", "XMP2AP", "XMP2P", "XMP2BP"]),
    (["XMD1P", "XMD2P", "XMD3P", "XMF1AP", "XMF1BP", "XMF2AP", "XMF2BP"],
     ["XMD1N", "XMD2N", "XRD", "XMD3N", "XMF1AN", "XRF1", "XMF1BN", "XMF2AN", "XRF2", "XMF2BN"]),
    (["XMTN", "XMLD1", "XMLN1", "XRLN1", "XRLN2~", "XMLN2~", "XMLD2~", "XMHN~",
      "XMAN1", "XMAN2", "XMPAAN", "XMPAN", "XMPABN"],
     ["XMTP", "XMLP1", "feed", "XMLP2~", "XMHP~", "XMAP1", "XMAP2", "XMPAAP", "XMPAP", "XMPABP"]),
]
capacitors = {"XCD": "XRD", "XCF1": "XRF1", "XCF2": "XRF2"}
feed = ["request_p", "request_n"]
outputs = ["p2", "p2b", "p1b", "p1", "p1a", "p1ab"]
rails = {"n": "vss", "r": "vss", "p": "avdd"}
metals = {"n": 3, "r": 3, "p": 5}

gap = 1.0
pitch = 0.8
wire = 0.1           # half width of risers, buses and trunks
segment_pitch = 1.4  # rppd segments 0.9 apart
well_gap = 2.0       # avdd NWell to the standard cells' row
strip = 1.2


def kind(name):
    return devices[name][0]


def unit_cell(name):
    kind, w, l, ng, *_ = devices[name]
    if kind == "r":
        assert ng % 2 == 0, name
        return pcell("rppd", w=f"{w:g}u", l=f"{round(l / ng, 3):g}u", NumberOfSegments=str(ng),
                     SegmentSpacing=f"{segment_pitch:g}u")
    finger = w / ng
    assert finger >= 0.3 and abs(finger * 100 - round(finger * 100)) < 1e-6, name
    return pcell("nmosHV" if kind == "n" else "pmosHV", w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))


def body(name):
    cell = unit_cell(name)
    return cell.dbbox() if kind(name) == "r" else cell.dbbox_per_layer(layout.layer(*gds["Activ"]))


def riser_nets(name):
    if kind(name) == "r":
        return devices[name][4:]
    drain, gate, source = devices[name][4:]
    nets = [] if source == rails[kind(name)] else [source]
    return nets + [n for n in dict.fromkeys([drain, gate]) if n not in nets]


def slot_width(name):
    if name == "feed":
        return 0.65 + pitch * (len(feed) - 1)
    if kind(name) == "r":
        return body(name).width()
    return max(body(name).width(), 0.65 + pitch * (len(riser_nets(name)) - 1))


def riser_offsets(name):
    if name == "feed":
        return list(zip(feed, (0.4 + pitch * i for i in range(len(feed)))))
    if kind(name) == "r":
        frame = body(name)
        w, ng = devices[name][1], devices[name][3]
        return [(net, -frame.left + segment * segment_pitch + w / 2)
                for net, segment in zip(devices[name][4:], (0, ng - 1))]
    return [(net, 0.4 + pitch * i) for i, net in enumerate(riser_nets(name))]


def partner(name):
    head, _, tail = name.rpartition("P")
    return head + "N" + tail


# x of every slot: the nmos row from the west, the pmos row under its nmos partners
def pack(order):
    slots, cursor = {}, 0.0
    for entry in order:
        name = entry.rstrip("~")
        slots[name] = (cursor, entry.endswith("~"))
        cursor += slot_width(name) + gap
    return slots


def follow(order, lead):
    slots, cursor = {}, 0.0
    for entry in order:
        name = entry.rstrip("~")
        width = slot_width(name)
        if name == "feed":
            target = (lead["XRLN1"][0] + slot_width("XRLN1") + lead["XRLN2"][0]) / 2
        else:
            mate = partner(name)
            target = lead[mate][0] + slot_width(mate) / 2 if mate in lead else cursor + width / 2
        x0 = max(cursor, round(target - width / 2, 3))
        slots[name] = (x0, entry.endswith("~"))
        cursor = x0 + width + gap
    return slots


placed = {}
for number, (lower, upper) in enumerate(sections):
    if kind(lower[0].rstrip("~")) == "p":
        lead = pack(upper)
        placed[number] = (follow(lower, lead), lead)
    else:
        lead = pack(lower)
        placed[number] = (lead, follow(upper, lead))

right = max(x0 + slot_width(name) for lower_slots, upper_slots in placed.values()
            for slots in (lower_slots, upper_slots) for name, (x0, _) in slots.items())
east = right + 1.5


def risers(name, x0, flipped):
    width = slot_width(name)
    return [(net, round(x0 + width - u if flipped else x0 + u, 3)) for net, u in riser_offsets(name)]


# risers of every band
band_nets = []
for number, (lower_slots, upper_slots) in placed.items():
    nets = {}
    for slots in (lower_slots, upper_slots):
        for name, (x0, flipped) in slots.items():
            for net, x in risers(name, x0, flipped):
                nets.setdefault(net, []).append(x)
    band_nets.append(nets)

# capacitors over the nmos row of their section, each centred on its resistor
cap_section = 1
cap_x = {}
cursor = -1e9
for cap in sorted(capacitors, key=lambda c: placed[cap_section][1][capacitors[c]][0]):
    resistor = capacitors[cap]
    x0 = placed[cap_section][1][resistor][0] + slot_width(resistor) / 2 - devices[cap][1] / 2
    x0 = round(max(x0, cursor), 3)
    cap_x[cap] = x0
    cursor = x0 + devices[cap][1] + 1.2 + 1.0
    band_nets[cap_section].setdefault(devices[cap][4], []).append(round(x0 + devices[cap][1] / 2, 3))
east = max(east, max(x0 + devices[c][1] + 1.5 for c, x0 in cap_x.items()))
cap_ties = [round(x0 + u, 3) for c, x0 in cap_x.items() for u in (0.5, devices[c][1] / 2, devices[c][1] - 0.5)]

# nets in more than one band are joined by metal3 trunks that cross the rows
# between risers, each as near the middle of its risers as a free place
# allows, or else west of the rows
shared = [net for net in dict.fromkeys(n for nets in band_nets for n in nets)
          if sum(net in nets for nets in band_nets) > 1]
trunks = {}
west_trunks = 0
for net in shared:
    crossed = [number for number, nets in enumerate(band_nets) if net in nets]
    crossed = range(min(crossed), max(crossed) + 1)
    taken = [x for number in crossed for xs in band_nets[number].values() for x in xs]
    taken += cap_ties if cap_section in crossed and cap_section + 1 in crossed else []
    xs = sorted(x for number in crossed for x in band_nets[number].get(net, []))
    middle = xs[len(xs) // 2]
    for step in range(1000):
        x = round(middle + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1), 3)
        if 0.5 < x < right - 0.5 and all(abs(x - t) > 0.65 for t in taken) \
                and all(abs(x - t) > 0.85 for t in trunks.values()):
            break
    else:
        x = -1.0 - pitch * west_trunks
        west_trunks += 1
    trunks[net] = x
avdd_strap = (-2.2 - pitch * west_trunks, -1.0 - pitch * west_trunks)
vss_strap = (avdd_strap[0] - 1.6, avdd_strap[0] - 0.4)
west = vss_strap[0]


def assign(spans):
    # left-edge packing: a track takes the next span that starts clear of its last
    tracks, ends = {}, []
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if x1 > end + 0.6:
                break
        else:
            index = len(ends)
            ends.append(None)
        ends[index] = x2
        tracks[net] = index
    return tracks, len(ends)


# each phase leaves on the east edge from the lowest band that has it
pins_in = [{net: net in outputs and all(net not in nets for nets in band_nets[:number]) for net in nets}
           for number, nets in enumerate(band_nets)]

band_tracks = []
for number, nets in enumerate(band_nets):
    spans = {}
    for net, xs in nets.items():
        xs = xs + ([trunks[net]] if net in trunks else []) + ([east] if pins_in[number].get(net) else [])
        spans[net] = (min(xs) - 0.2, max(xs) + 0.2)

    # the capacitors' nets take the tracks next to the nmos row, so that no
    # pmos riser passes the metal5 of a capacitor's tab
    near = {net: span for net, span in spans.items() if number == cap_section
            and net in [devices[c][4] for c in capacitors]}
    far, far_count = assign({net: span for net, span in spans.items() if net not in near})
    near, near_count = assign(near)
    order = {net: index for net, index in far.items()}
    order.update({net: far_count + index for net, index in near.items()})
    band_tracks.append((order, far_count + near_count))


def rail_strip(rail, y):
    end = east - 1.0
    place(pcell("ntap1" if rail == "avdd" else "ptap1", w=f"{end:g}u", l="1u"), 0, y + 0.1)
    strap = avdd_strap if rail == "avdd" else vss_strap
    box("Metal1", strap[0], y, end, y + strip)
    via_array(1, strap[0], y + 0.1, strap[1], y + strip - 0.1)


def draw_mos(name, x0, flipped, edge, facing):
    _, _, _, _, drain, gate, source = devices[name]
    rail = rails[kind(name)]
    cell = unit_cell(name)
    finger = body(name).height()
    width = slot_width(name)

    def at(u):
        return x0 + width - u if flipped else x0 + u

    def hbox(layer, u1, y1, u2, y2):
        box(layer, at(u1), y1, at(u2), y2)

    y0 = edge if facing > 0 else edge - finger
    band_edge = y0 + finger if facing > 0 else y0
    place(cell, at(0), y0, flip=flipped)
    strips = [b.center().x for b in shapes(cell, "Metal1")]

    # gates joined in poly and Metal2 on the band side
    gates = shapes(cell, "GatPoly")
    gate_y = band_edge + facing * 0.57
    for g in gates:
        hbox("GatPoly", g.left, band_edge, g.right, band_edge + facing * 0.78)
        cut("Cont", at(g.center().x), gate_y, 0.08)
        hbox("Metal1", g.center().x - 0.12, gate_y - 0.19, g.center().x + 0.12, gate_y + 0.19)
        cut("Via1", at(g.center().x), gate_y)
    hbox("GatPoly", gates[0].left, band_edge + facing * 0.36, gates[-1].right, band_edge + facing * 0.78)
    hbox("Metal2", 0, gate_y - 0.18, width, gate_y + 0.18)

    # drains run out past the gates, so no metal crosses the channels
    drain_y = band_edge + facing * 1.2
    for u in strips[1::2]:
        hbox("Metal1", u - 0.08, band_edge, u + 0.08, drain_y)
    hbox("Metal1", 0, drain_y - 0.2, width, drain_y + 0.2)

    # sources to the rail strip, or to a bar on the rail side
    source_y = edge - facing * 0.6
    if source == rail:
        for u in strips[0::2]:
            hbox("Metal1", u - 0.08, band_edge, u + 0.08, edge - facing * 1.3)
    else:
        for u in strips[0::2]:
            hbox("Metal1", u - 0.08, band_edge, u + 0.08, edge - facing * 0.8)
        hbox("Metal1", 0, edge - facing * 0.4, width, edge - facing * 0.8)

    ends = {}
    for net, x in risers(name, x0, flipped):
        ys = []
        metal = metals[kind(name)]
        if net == gate:
            stack(x, gate_y, 2, metal)
            ys.append(gate_y)
        if net == drain:
            stack(x, drain_y, 1, metal)
            ys.append(drain_y)
        if net == source and source != rail:
            stack(x, source_y, 1, metal)
            ys.append(source_y)
        ends[(net, x)] = min(ys) if facing > 0 else max(ys)
    return ends


def draw_resistor(name, x0, flipped, edge, facing):
    cell = unit_cell(name)
    frame = body(name)

    # mirrored in a row below its band, so its ends (the PCell's lowest Metal1) face the band
    y0 = edge + facing * frame.top
    place(cell, x0 - frame.left, y0, mirror=facing > 0)
    end_y = y0 - facing * min(b.center().y for b in shapes(cell, "Metal1"))
    ends = {}
    for net, x in risers(name, x0, flipped):
        stack(x, end_y, 1, 3)
        ends[(net, x)] = end_y
    return ends


def row_height(slots):
    return max(body(name).height() for name in slots if name != "feed")


top = begin("agr_clockgen")
labels = {}
bus_y = {}
nwells = []
well_low = None
feed_x = {}
y = 0.0
rail_strip("vss", y)
for number, (lower_slots, upper_slots) in placed.items():
    lower_kind = "p" if kind(next(iter(lower_slots))) == "p" else "n"
    upper_kind = "n" if lower_kind == "p" else "p"
    edge = y + 2 * strip
    band = edge + row_height(lower_slots) + 1.4
    order, count = band_tracks[number]
    buses = {net: band + 0.6 + pitch * index for net, index in order.items()}
    top_bus = band + 0.6 + pitch * (count - 1)
    upper_edge = top_bus + 0.6 + 1.4 + row_height(upper_slots)

    ends = {}
    for slots, edge_y, facing in ((lower_slots, edge, 1), (upper_slots, upper_edge, -1)):
        for name, (x0, flipped) in slots.items():
            if name == "feed":
                for net, x in risers(name, x0, flipped):
                    feed_x[net] = x
                continue
            draw = draw_resistor if kind(name) == "r" else draw_mos
            for (net, x), end in draw(name, x0, flipped, edge_y, facing).items():
                ends.setdefault(net, []).append((x, end, metals[kind(name)]))

    # risers and buses
    for net, points in ends.items():
        for x, end, metal in points:
            box(f"Metal{metal}", x - wire, end, x + wire, buses[net])
            stack(x, buses[net], min(metal, 4), max(metal, 4))
    for net, y_bus in buses.items():
        xs = band_nets[number][net] + ([trunks[net]] if net in trunks else []) + ([east] if pins_in[number].get(net) else [])
        box("Metal4", min(xs) - 0.2, y_bus - wire, max(xs) + 0.2, y_bus + wire)
        if net in trunks:
            stack(trunks[net], y_bus, 3, 4)
        if pins_in[number].get(net):
            stack(east - 0.2, y_bus, 3, 4)
            labels[net] = (east - 0.2, y_bus, "Metal3.pin")
    bus_y[number] = buses

    # a pmos row shares its NWell and avdd strip with the next section's
    if lower_kind == "p":
        nwells.append((well_low, edge + row_height(lower_slots) + 1.0))
    else:
        well_low = upper_edge - row_height(upper_slots) - 1.0
    y = upper_edge + strip
    rail_strip(rails[upper_kind], y)
    if number == cap_section:
        cap_edge = upper_edge - row_height(upper_slots)
        cap_rail = y

avdd_top = y + strip
nwells.append((well_low, avdd_top + 1.0))
for low, high in nwells:
    box("NWell", -1.0, low, east - 0.3, high)
for net in shared:
    ys = [buses[net] for buses in bus_y.values() if net in buses]
    box("Metal3", trunks[net] - wire, min(ys), trunks[net] + wire, max(ys))
box("ThickGateOx", -1.5, -1.0, east - 0.5, avdd_top + 1.0)

# capacitors over the nmos row, bottom plates dropped to its vss strip and
# top plates reaching down on TopMetal1 to their buses
for cap, x0 in cap_x.items():
    _, w, l, _, top_net, _ = devices[cap]
    place(pcell("cmim", w=f"{w:g}u", l=f"{l:g}u"), x0, cap_edge + 0.6)
    for xb in (x0 + 0.5, x0 + w / 2, x0 + w - 0.5):
        stack(xb, cap_rail + strip / 2, 1, 5)
    tab_x = round(x0 + w / 2, 3)
    tab_y = bus_y[cap_section][top_net]
    place(pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=1, vn_rows=1), tab_x, tab_y)
    box("TopMetal1", tab_x - 0.82, tab_y - 0.82, tab_x + 0.82, cap_edge + 1.5)

# standard cells on one DVDD row above the avdd strip of the top section
row_y = avdd_top + 1.0 + well_gap
x = 0.0
pins = {}
for instance, master, nets in cells:
    cell = kit_cell(master)
    place(cell, x, row_y)
    for pin, net in nets.items():
        px, py = pin_spots[master][pin]
        pins.setdefault(net, []).append((round(x + px, 3), round(row_y + py, 3)))
    x += cell.dbbox_per_layer(layout.layer(189, 4)).width()
row_end = x

# pins to metal3 tracks over the row on metal2 stubs; reset_b to the dvdd rail
dvdd_y = row_y + 3.78
for net, points in pins.items():
    if net == "dvdd":
        for px, py in points:
            cut("Via1", px, py)
            box("Metal2", px - 0.145, py - 0.145, px + 0.145, dvdd_y)
        continue
    track = row_y + cell_tracks.get(net, chain_track)
    xs = [px for px, _ in points]
    for px, py in points:
        cut("Via1", px, py)
        box("Metal2", px - 0.145, min(py, track) - 0.145, px + 0.145, max(py, track) + 0.145)
        stack(px, track, 2, 3)
    if net in ("clk", "stretch"):
        xs.append(west)
        labels[net] = (west + 0.2, track, "Metal3.pin")
    if net in feed_x:
        xs.append(feed_x[net])
        stack(feed_x[net], track, 3, 5)
        box("Metal5", feed_x[net] - 0.15, bus_y[2][net], feed_x[net] + 0.15, track)
        stack(feed_x[net], bus_y[2][net], 4, 5)
    box("Metal3", min(xs) - 0.2, track - 0.2, max(xs) + 0.2, track + 0.2)

# vss rail of the row to the vss strap, dvdd strap on the row's top rail
box("Metal1", vss_strap[0], row_y - 0.22, 0.5, row_y + 0.22)
via_array(1, vss_strap[0], row_y - 0.22, vss_strap[1], row_y + 0.22)
box("Metal2", west, dvdd_y - 0.15, row_end, dvdd_y + 0.22)
via_array(1, 0.5, dvdd_y - 0.15, row_end - 0.5, dvdd_y + 0.22)
labels["dvdd"] = (west + 0.3, dvdd_y, "Metal2.pin")

# supply straps on the west edge
box("Metal2", vss_strap[0], 0, vss_strap[1], row_y + 0.22)
box("Metal2", avdd_strap[0], nwells[0][0], avdd_strap[1], avdd_top)
labels["vss"] = (sum(vss_strap) / 2, 0.6, "Metal2.pin")
labels["avdd"] = (sum(avdd_strap) / 2, avdd_top - 0.6, "Metal2.pin")

# a closing fills the notches that thin wires leave beside their via pads
for name in ("Metal3", "Metal4", "Metal5"):
    shapes_on = top.shapes(layout.layer(*gds[name]))
    closed = pya.Region(shapes_on).merged().sized(110).sized(-110)
    shapes_on.clear()
    shapes_on.insert(closed)

for net, (x, y, pin) in labels.items():
    label(net, x, y, pin)

write()
