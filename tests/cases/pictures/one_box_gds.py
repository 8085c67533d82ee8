#!/usr/bin/env python3
# A test input of tests/75_pictures.test: writes OUT.gds whose top cell
# TOP holds one 2 um x 1 um box on layer LAYER/DATATYPE, and nothing else.
#
#   one_box_gds.py OUT.gds TOP LAYER DATATYPE
#
# On a layer that render_png.py shows (Metal1, 8/0) the picture has drawn
# pixels; on one it hides (Substrate, 40/0) every pixel is background.
import sys

import klayout.db as db

out, top, layer, datatype = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
ly = db.Layout()
ly.dbu = 0.001
cell = ly.create_cell(top)
cell.shapes(ly.layer(layer, datatype)).insert(db.Box(0, 0, 2000, 1000))
ly.write(out)
