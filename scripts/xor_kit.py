#!/usr/bin/env python3
# Originality (eslice specification, section 7, check 7.9): KLayout XOR of
# Activ, GatPoly and Metal1 of a slice against every cell of a cell library
# (the kit's sg13g2_stdcell.gds), in all eight orientations, aligned at the
# origin and at matching boundaries.  A slice whose XOR with some placement
# of a library cell is empty on all three layers is equal to that cell.
#
# Usage: xor_kit.py SLICE.gds TOPCELL LIBRARY.gds
#
# Placements of each library cell: the eight orientations (R0, R90, R180,
# R270 and the mirrors M0, M45, M90, M135) about the cell's origin, each
#   origin     - not moved: the library cell's origin on the slice's origin
#   bound-ll   - moved so that the lower-left corners of the two boundaries
#                meet
#   bound-c    - moved so that the centres of the two boundaries meet
#   shapes-ll  - the same with the bounding boxes of the three compared
#   shapes-c     layers instead of the boundaries
# The boundary of a cell is its prBoundary box (GDS 189/4); a cell without
# one uses the bounding box of all its shapes.
#
# Output: "CELL <name> <least XOR um2> <orientation> <alignment>" per library
# cell, "EQUAL <name> <orientation> <alignment>" for each placement with an
# empty XOR, and last "RESULT cells <n> placements <n> least <um2> <cell>
# <orientation> <alignment> equal <n>".  Exit 0 when no placement is equal,
# 1 when one is, 2 when the check cannot run (missing file, cell or layer,
# no library cell compared; no RESULT line then).

import sys

import klayout.db as db

LAYERS = [("Activ", 1, 0), ("GatPoly", 5, 0), ("Metal1", 8, 0)]
BOUNDARY = (189, 4)
ORIENTS = [("R0", db.Trans.R0), ("R90", db.Trans.R90), ("R180", db.Trans.R180),
           ("R270", db.Trans.R270), ("M0", db.Trans.M0), ("M45", db.Trans.M45),
           ("M90", db.Trans.M90), ("M135", db.Trans.M135)]
ALIGNS = ["origin", "bound-ll", "bound-c", "shapes-ll", "shapes-c"]


class CannotRun(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as exc:
        raise CannotRun("cannot read %s: %s" % (path, exc))
    return layout


def regions(layout, cell, scale):
    """Merged Activ, GatPoly, Metal1 of CELL (all levels), scaled by SCALE
    to the common database unit."""
    out = []
    for _, ln, dt in LAYERS:
        li = layout.find_layer(ln, dt)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        if scale != 1:
            r = r.transformed(db.ICplxTrans(scale))
        r.merge()
        out.append(r)
    return out


def boundary(layout, cell, regs, scale):
    """The cell's own prBoundary box, else the bounding box of all its
    shapes; scaled by SCALE to the common database unit."""
    li = layout.find_layer(*BOUNDARY)
    if li is not None:
        b = db.Region(cell.shapes(li))
        if not b.is_empty():
            box = b.bbox()
            return box.transformed(db.ICplxTrans(scale)) if scale != 1 else box
    box = cell.bbox()
    return box.transformed(db.ICplxTrans(scale)) if scale != 1 else box


def shapes_box(regs):
    box = db.Box()
    for r in regs:
        box += r.bbox()
    return box


def ref_point(box, how):
    """Lower-left ("ll") or centre ("c") of BOX, in doubled coordinates."""
    if how == "ll":
        return 2 * box.left, 2 * box.bottom
    return box.left + box.right, box.bottom + box.top   # centre, doubled


def main(argv):
    if len(argv) != 4:
        raise CannotRun("usage: xor_kit.py SLICE.gds TOPCELL LIBRARY.gds")
    slice_gds, topname, lib_gds = argv[1:]
    sl = read(slice_gds)
    lib = read(lib_gds)
    if not sl.has_cell(topname):
        raise CannotRun("no cell %s in %s" % (topname, slice_gds))
    # A common database unit: the finer of the two, when one is a whole
    # multiple of the other.
    dbu = min(sl.dbu, lib.dbu)
    s_scale = sl.dbu / dbu
    l_scale = lib.dbu / dbu
    for s in (s_scale, l_scale):
        if abs(s - round(s)) > 1e-9:
            raise CannotRun("database units %g and %g have no common grid" % (sl.dbu, lib.dbu))
    s_scale, l_scale = int(round(s_scale)), int(round(l_scale))

    top = sl.cell(topname)
    sregs = regions(sl, top, s_scale)
    for (lname, ln, dt), r in zip(LAYERS, sregs):
        if r.is_empty():
            raise CannotRun("the slice %s has no %s (%d/%d)" % (topname, lname, ln, dt))
    sref = {"bound": boundary(sl, top, sregs, s_scale), "shapes": shapes_box(sregs)}

    ncells = 0
    nplace = 0
    nequal = 0
    best = None   # (area, cell, orient, align)
    for cell in lib.each_cell():
        kregs = regions(lib, cell, l_scale)
        if all(r.is_empty() for r in kregs):
            continue      # a cell with none of the three layers (e.g. a logo)
        ncells += 1
        kbound = boundary(lib, cell, kregs, l_scale)
        kshapes = shapes_box(kregs)
        cbest = None
        for oname, rot in ORIENTS:
            t0 = rot
            tregs = [r.transformed(t0) for r in kregs]
            tref = {"bound": kbound.transformed(t0), "shapes": kshapes.transformed(t0)}
            for align in ALIGNS:
                if align == "origin":
                    dx = dy = 0
                else:
                    kind, how = align.split("-")
                    sx, sy = ref_point(sref[kind], how)
                    kx, ky = ref_point(tref[kind], how)
                    # Doubled coordinates: centres half a grid step apart
                    # cannot match exactly; the shift rounds down.
                    dx, dy = (sx - kx) // 2, (sy - ky) // 2
                nplace += 1
                shift = db.Trans(dx, dy)
                area = 0
                for sr, kr in zip(sregs, tregs):
                    area += (sr ^ kr.transformed(shift)).area()
                if area == 0:
                    nequal += 1
                    print("EQUAL %s %s %s" % (cell.name, oname, align))
                if cbest is None or area < cbest[0]:
                    cbest = (area, oname, align)
        print("CELL %s %.6f %s %s" % (cell.name, cbest[0] * dbu * dbu, cbest[1], cbest[2]))
        if best is None or cbest[0] < best[0]:
            best = (cbest[0], cell.name, cbest[1], cbest[2])
    if ncells == 0 or best is None:
        raise CannotRun("no library cell with Activ, GatPoly or Metal1 in %s" % lib_gds)
    print("RESULT cells %d placements %d least %.6f %s %s %s equal %d"
          % (ncells, nplace, best[0] * dbu * dbu, best[1], best[2], best[3], nequal))
    return 1 if nequal else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except CannotRun as exc:
        print("CANNOT " + str(exc))
        sys.exit(2)
    except Exception as exc:          # a crash is never a verdict
        print("CANNOT %s: %s" % (type(exc).__name__, exc))
        sys.exit(2)
