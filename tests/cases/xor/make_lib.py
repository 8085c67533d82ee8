#!/usr/bin/env python3
# Test libraries for check 7.9 (originality), made from the slice's own GDS:
# each library cell is the slice flattened, then placed in a given
# orientation and offset, optionally with one extra Metal1 rectangle, so
# that the XOR script must find it equal (or not, and by how much).
#
# Usage: make_lib.py SLICE.gds TOPCELL OUT.gds SPEC...
#   SPEC = NAME:ORIENT:DX:DY[:W:H]
#     NAME    library cell name
#     ORIENT  r0 r90 r180 r270 m0 m45 m90 m135 (KLayout's orientations)
#     DX DY   offset in um after the orientation
#     W H     an extra Metal1 (8/0) box W x H um beside the slice's bounding
#             box (XOR area W*H when nothing else differs)
# The prBoundary (189/4) is carried along, so boundaries stay matched.
import sys

import klayout.db as db

ORIENT = {"r0": db.Trans.R0, "r90": db.Trans.R90, "r180": db.Trans.R180,
          "r270": db.Trans.R270, "m0": db.Trans.M0, "m45": db.Trans.M45,
          "m90": db.Trans.M90, "m135": db.Trans.M135}

if len(sys.argv) < 5:
    sys.exit("usage: make_lib.py SLICE.gds TOPCELL OUT.gds NAME:ORIENT:DX:DY[:W:H]...")
src, top, out = sys.argv[1:4]
sl = db.Layout()
sl.read(src)
if not sl.has_cell(top):
    sys.exit("no cell %s in %s" % (top, src))
cell = sl.cell(top)
lib = db.Layout()
lib.dbu = sl.dbu
for spec in sys.argv[4:]:
    f = spec.split(":")
    if len(f) not in (4, 6) or f[1] not in ORIENT:
        sys.exit("bad spec %s" % spec)
    name = f[0]
    t = db.Trans(int(round(float(f[2]) / sl.dbu)), int(round(float(f[3]) / sl.dbu))) * ORIENT[f[1]]
    c = lib.create_cell(name)
    for li in sl.layer_indexes():
        info = sl.get_info(li)
        dst = lib.layer(info.layer, info.datatype)
        reg = db.Region(cell.begin_shapes_rec(li))
        c.shapes(dst).insert(reg.transformed(t))
    if len(f) == 6:
        w = int(round(float(f[4]) / sl.dbu))
        h = int(round(float(f[5]) / sl.dbu))
        bb = cell.bbox()
        extra = db.Box(bb.right + 1000, bb.bottom, bb.right + 1000 + w, bb.bottom + h)
        c.shapes(lib.layer(8, 0)).insert(extra.transformed(t))
lib.write(out)
