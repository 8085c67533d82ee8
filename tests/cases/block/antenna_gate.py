#!/usr/bin/env python3
# Test layout for the antenna term of check 7.11 (the kit's antenna rules,
# run_drc.py --antenna, on the block's merged GDS): one MOS gate and the
# metal wired to it, and nothing else.
#
#   Activ    0.60 x 1.00 um at the origin
#   GatPoly  0.13 um wide across the Activ (gate area 0.13 x 1.00 =
#            0.13 um2), ending in a 0.34 x 0.34 um head above it
#   Cont     0.16 x 0.16 um on the head
#   Metal1   a wire 0.50 um wide and M1_UM long over the Cont
#   Metal2   (when M2_UM > 0) a wire 0.50 um wide and M2_UM long on the
#            same track, joined to the Metal1 wire by one 0.19 x 0.19 um
#            Via1 above the Cont
#   Via1     (when VIA_UM > 0) one square Via1 of side VIA_UM at the end of
#            the Metal1 wire, under squares of Metal1 and Metal2 0.05 um
#            larger on each side (the deck counts areas; a cut larger than
#            the kit's Via1 size serves as the sum of many cuts)
#
# No diffusion is wired to the gate, so the gate has no protection diode
# and rules Ant.b (cumulative metal area over gate area, 200 in the kit's
# rule values) and Ant.d (cumulative via area over gate area, 20) apply.
# Metal1 of 52.2 um (26.10 um2, ratio 200.8) breaks Ant.b at Metal1; 51.8 um
# (25.90 um2, ratio 199.2) does not.  Metal1 of 26.0 um with Metal2 of
# 26.2 um breaks Ant.b at Metal2 alone (Metal1 ratio 100, cumulative 200.8).
# A Via1 of side 1.616 um (2.611 um2, ratio 20.09) breaks Ant.d at Via1;
# 1.596 um (2.547 um2, ratio 19.6) does not (Metal1 and Metal2 stay far
# below Ant.b).
#
# Usage: antenna_gate.py OUT.gds TOPCELL M1_UM [M2_UM [VIA_UM]]
import sys

import klayout.db as db

if len(sys.argv) not in (4, 5, 6):
    sys.exit("usage: antenna_gate.py OUT.gds TOPCELL M1_UM [M2_UM [VIA_UM]]")
out, top = sys.argv[1], sys.argv[2]
m1_len = float(sys.argv[3])
m2_len = float(sys.argv[4]) if len(sys.argv) >= 5 else 0.0
via = float(sys.argv[5]) if len(sys.argv) == 6 else 0.0

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(top)


def box(layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
box(ACTIV, 0.0, 0.0, 0.60, 1.00)
box(GATPOLY, 0.235, -0.18, 0.365, 1.18)
box(GATPOLY, 0.13, 1.18, 0.47, 1.52)
box(CONT, 0.22, 1.27, 0.38, 1.43)
# The wires run to the right from x = 0.05 um, centred on the Cont.
box(METAL1, 0.05, 1.10, 0.05 + m1_len, 1.60)
if m2_len > 0:
    box(VIA1, 0.205, 1.255, 0.395, 1.445)
    box(METAL2, 0.05, 1.10, 0.05 + m2_len, 1.60)
if via > 0:
    x0, yc = 0.05 + m1_len, 1.35
    box(VIA1, x0, yc - via / 2, x0 + via, yc + via / 2)
    box(METAL1, x0 - 0.05, yc - via / 2 - 0.05, x0 + via + 0.05, yc + via / 2 + 0.05)
    box(METAL2, x0 - 0.05, yc - via / 2 - 0.05, x0 + via + 0.05, yc + via / 2 + 0.05)
layout.write(out)
