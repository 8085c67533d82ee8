#!/usr/bin/env python3
# Test layout for check 7.1 (kit DRC): two parallel Metal1 lines, 0.30 um
# wide and 2.00 um long, a given space apart, and nothing else.  Rule M1.b
# (Min. Metal1 space or notch) is 0.18 um, so a space of 0.175 um must give
# M1.b errors and 0.180 um none.
#
# Usage: metal1_pair.py OUT.gds TOPCELL SPACE_UM
import sys

import klayout.db as db

if len(sys.argv) != 4:
    sys.exit("usage: metal1_pair.py OUT.gds TOPCELL SPACE_UM")
out, top, space = sys.argv[1], sys.argv[2], float(sys.argv[3])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(top)
m1 = layout.layer(8, 0)      # Metal1.drawing
w, length = 300, 2000        # nm
s = int(round(space * 1000))
cell.shapes(m1).insert(db.Box(0, 0, w, length))
cell.shapes(m1).insert(db.Box(w + s, 0, 2 * w + s, length))
layout.write(out)
