#!/usr/bin/env python3
# Test input of the antenna term of check 7.11: a copy of the block's
# merged GDS with a planted antenna on the net of one input pin.
#
# The pin is found by its label (text PIN on Metal3's pin purpose, 30/25)
# in the top cell; the Metal3 drawing shape (30/0) under the label is
# carried outward past the die edge nearest to it by a neck of its own
# width (1.0 um long) ending in a Metal3 plate of PLATE_UM x PLATE_UM.
# Nothing else of the layout changes, and nothing lies outside the die,
# so the plate meets no other shape: the main DRC decks stay clean, while
# the gate(s) on the pin's net now carry the plate's area (Ant.b at
# Metal3 and every metal above it, the sums being cumulative).
#
# Usage: antenna_plant.py IN.gds OUT.gds TOPCELL PIN PLATE_UM
import sys

import klayout.db as db

if len(sys.argv) != 6:
    sys.exit("usage: antenna_plant.py IN.gds OUT.gds TOPCELL PIN PLATE_UM")
src, out, topname, pin, plate = sys.argv[1:5] + [float(sys.argv[5])]
ly = db.Layout()
ly.read(src)
if not ly.has_cell(topname):
    sys.exit("antenna_plant: no cell %s in %s" % (topname, src))
top = ly.cell(topname)
lbl = ly.find_layer(30, 25)
drw = ly.find_layer(30, 0)
if lbl is None or drw is None:
    sys.exit("antenna_plant: no Metal3 pin or drawing layer in %s" % src)
pts = [s.text for s in top.shapes(lbl).each() if s.is_text() and s.text.string == pin]
if len(pts) != 1:
    sys.exit("antenna_plant: %d labels %s on 30/25" % (len(pts), pin))
p = db.Point(pts[0].x, pts[0].y)
under = [s.bbox() for s in top.shapes(drw).each() if s.bbox().contains(p)]
if len(under) != 1:
    sys.exit("antenna_plant: %d Metal3 shapes under the label %s" % (len(under), pin))
pb = under[0]
die = top.bbox()
um = int(round(1.0 / ly.dbu))
size = int(round(plate / ly.dbu))
# The die edge nearest to the pin shape, and the direction out of it.
dist = {"left": pb.left - die.left, "right": die.right - pb.right,
        "bottom": pb.bottom - die.bottom, "top": die.top - pb.top}
side = min(dist, key=dist.get)
if side == "right":
    neck = db.Box(pb.left, pb.bottom, die.right + um, pb.top)
    slab = db.Box(die.right + um, pb.center().y - size // 2, die.right + um + size, pb.center().y + size // 2)
elif side == "left":
    neck = db.Box(die.left - um, pb.bottom, pb.right, pb.top)
    slab = db.Box(die.left - um - size, pb.center().y - size // 2, die.left - um, pb.center().y + size // 2)
elif side == "top":
    neck = db.Box(pb.left, pb.bottom, pb.right, die.top + um)
    slab = db.Box(pb.center().x - size // 2, die.top + um, pb.center().x + size // 2, die.top + um + size)
else:
    neck = db.Box(pb.left, die.bottom - um, pb.right, pb.top)
    slab = db.Box(pb.center().x - size // 2, die.bottom - um - size, pb.center().x + size // 2, die.bottom - um)
top.shapes(drw).insert(neck)
top.shapes(drw).insert(slab)
ly.write(out)
print("PLANT %s %s neck %s plate %s" % (pin, side, neck.to_dtype(ly.dbu), slab.to_dtype(ly.dbu)))
