#!/usr/bin/env python3
# Abutment array of one slice for the kit DRC (eslice specification,
# section 7, check 7.1): a 2x2 array of the slice mirrored so that it abuts
# itself on all four sides.
#
#   +-------------+-------------+
#   | MX (R0 + y  | R180        |    row 1: mirrored in y (top/bottom
#   |  mirrored)  |             |           abutment shares the rail)
#   +-------------+-------------+
#   | R0          | MY (x       |    row 0: the slice, and its mirror in x
#   |             |  mirrored)  |           (left/right abutment)
#   +-------------+-------------+
#
# The slice is placed by its boundary: the prBoundary box (GDS 189/4) that
# Magic writes for a cell with a FIXED_BBOX.  The mirrored copies are placed
# so that their boundaries touch the slice's boundary edge to edge, which
# puts a rail centred on the boundary edge on top of its mirror image.
#
# Usage: abut_array.py IN.gds TOPCELL OUT.gds
# Writes OUT.gds with top cell TOPCELL_abut2x2 holding four instances of
# TOPCELL (hierarchical).  Prints "ARRAY <top> <boundary in um>" and exits 0;
# any missing input (file, cell, boundary) exits 1 with a message.

import sys

import klayout.db as db

BOUNDARY = (189, 4)  # prBoundary, the kit's cell boundary layer


def fail(msg):
    print("abut_array: " + msg, file=sys.stderr)
    sys.exit(1)


def boundary_box(layout, cell):
    """The cell's boundary: the single prBoundary box of the cell."""
    li = layout.find_layer(*BOUNDARY)
    if li is None:
        fail("no prBoundary layer (%d/%d) in the layout" % BOUNDARY)
    region = db.Region(cell.begin_shapes_rec(li))
    region.merge()
    if region.count() != 1 or not region[0].is_box():
        fail("cell %s has %d prBoundary polygons; expected exactly one box"
             % (cell.name, region.count()))
    box = region.bbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail("cell %s has an empty prBoundary" % cell.name)
    return box


def build(src, top, dst):
    layout = db.Layout()
    try:
        layout.read(src)
    except Exception as exc:  # an unreadable GDS is a failure, never a pass
        fail("cannot read %s: %s" % (src, exc))
    if not layout.has_cell(top):
        fail("no cell %s in %s" % (top, src))
    cell = layout.cell(top)
    box = boundary_box(layout, cell)
    x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top

    name = top + "_abut2x2"
    if layout.has_cell(name):
        fail("%s already holds a cell %s" % (src, name))
    arr = layout.create_cell(name)
    ci = cell.cell_index()
    # R0 at its own place; M90 maps x -> -x (mirror in x, about the y axis);
    # M0 maps y -> -y (mirror in y).  Displacements put the mirrored
    # boundary edge on the slice's right (x1) or top (y1) edge.
    placements = [
        db.Trans(db.Trans.R0, 0, 0),                 # slice
        db.Trans(db.Trans.M90, 2 * x1, 0),           # right: x -> 2*x1 - x
        db.Trans(db.Trans.M0, 0, 2 * y1),            # top:   y -> 2*y1 - y
        db.Trans(db.Trans.R180, 2 * x1, 2 * y1),     # diagonal
    ]
    expect = [
        db.Box(x0, y0, x1, y1),
        db.Box(x1, y0, 2 * x1 - x0, y1),
        db.Box(x0, y1, x1, 2 * y1 - y0),
        db.Box(x1, y1, 2 * x1 - x0, 2 * y1 - y0),
    ]
    for t, want in zip(placements, expect):
        got = box.transformed(t)
        if got != want:
            fail("placement %s puts the boundary at %s, not %s" % (t, got, want))
        arr.insert(db.CellInstArray(ci, t))

    # Keep only the array and what it uses: other top cells of IN.gds
    # are not part of the check.
    for other in list(layout.top_cells()):
        if other.cell_index() != arr.cell_index():
            other.prune_cell()
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    layout.write(dst, opts)
    um = layout.dbu
    print("ARRAY %s boundary %.3f %.3f %.3f %.3f" % (name, x0 * um, y0 * um, x1 * um, y1 * um))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        fail("usage: abut_array.py IN.gds TOPCELL OUT.gds")
    build(sys.argv[1], sys.argv[2], sys.argv[3])
