#!/usr/bin/env python3
# Test layouts for check 7.10 (node spacing), written at test time into
# build/.  Each item on the command line draws shapes in the top cell
# (coordinates and sizes in um):
#
#   node:NAME:X:Y:W:H    a diffusion (Activ) box X,Y (lower-left) W x H with
#                        a 0.16 um Cont at its centre, a 0.30 um Metal1 pad
#                        over the Cont and the label NAME on Metal1 (8/25)
#   activ:X:Y:W:H        Activ box
#   poly:X:Y:W:H         GatPoly box
#   cont:X:Y             0.16 um Cont centred at X,Y
#   m1:X:Y:W:H           Metal1 box
#   via1:X:Y             0.19 um Via1 centred at X,Y
#   m2:X:Y:W:H           Metal2 box
#   label:NAME:X:Y       label NAME on Metal1 (8/25) at X,Y
#
# Usage: make_case.py OUT.gds TOPCELL ITEM...
import sys

import klayout.db as db

if len(sys.argv) < 4:
    sys.exit("usage: make_case.py OUT.gds TOPCELL ITEM...")
out, top = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(top)
L = {"activ": layout.layer(1, 0), "poly": layout.layer(5, 0), "cont": layout.layer(6, 0),
     "m1": layout.layer(8, 0), "m1text": layout.layer(8, 25), "via1": layout.layer(19, 0),
     "m2": layout.layer(10, 0)}


def nm(v):
    return int(round(float(v) * 1000))


def box(layer, x, y, w, h):
    cell.shapes(L[layer]).insert(db.Box(nm(x), nm(y), nm(x) + nm(w), nm(y) + nm(h)))


def square(layer, cx, cy, size):
    half = nm(size) // 2
    cell.shapes(L[layer]).insert(db.Box(nm(cx) - half, nm(cy) - half, nm(cx) + half, nm(cy) + half))


def label(name, x, y):
    cell.shapes(L["m1text"]).insert(db.Text(name, db.Trans(nm(x), nm(y))))


for item in sys.argv[3:]:
    f = item.split(":")
    kind = f[0]
    if kind == "node" and len(f) == 6:
        name, x, y, w, h = f[1], float(f[2]), float(f[3]), float(f[4]), float(f[5])
        box("activ", x, y, w, h)
        cx, cy = x + w / 2, y + h / 2
        square("cont", cx, cy, 0.16)
        square("m1", cx, cy, 0.30)
        label(name, cx, cy)
    elif kind in ("activ", "poly", "m1", "m2") and len(f) == 5:
        box(kind, *f[1:])
    elif kind == "cont" and len(f) == 3:
        square("cont", f[1], f[2], 0.16)
    elif kind == "via1" and len(f) == 3:
        square("via1", f[1], f[2], 0.19)
    elif kind == "label" and len(f) == 4:
        label(f[1], f[2], f[3])
    else:
        sys.exit("make_case.py: cannot read item '%s'" % item)
layout.write(out)
