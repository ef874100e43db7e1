import os
import pya

gds = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
       "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
       "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
       "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2), "TopMetal1.pin": (126, 2)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = None
pcells = {}
kit_cells = {}
kit_library = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def begin(name):
    global top
    top = layout.create_cell(name)
    return top


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def kit_cell(name):
    if name not in kit_cells:
        library = pya.Layout()
        library.read(kit_library)
        kit_cells[name] = layout.create_cell(name)
        kit_cells[name].copy_tree(library.cell(name))
    return kit_cells[name]


def place(cell, x, y, mirror=False, flip=False):
    # mirror turns the cell upside down, flip turns it left to right
    rotation = [[pya.DTrans.R0, pya.DTrans.M90], [pya.DTrans.M0, pya.DTrans.R180]][mirror][flip]
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, x, y)))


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


def label(net, x, y, pin):
    cut(pin, x, y, 0.1)
    top.shapes(layout.layer(*gds[pin])).insert(pya.DText(net, pya.DTrans(x, y)))


def write():
    os.makedirs("build/layout", exist_ok=True)
    layout.write(f"build/layout/{top.name}.gds")
