#!/usr/bin/env python3
# Node spacing (eslice specification, sections 7 and 8, check 7.10): for
# each pair of storage nodes, the least edge-to-edge (Euclidean) distance
# between their drain diffusions.
#
# Usage: node_spacing.py CELL.gds TOPCELL NODE NODE [NODE ...]
#
# A node's drain diffusion is every Activ region outside GatPoly that is
# electrically connected to the node's net.  The net is found from the
# node's label (a text of the node's name in the top cell, on a metal
# layer's drawing, pin or text purpose), probed on that metal's shapes, in a
# connectivity extraction (KLayout LayoutToNetlist) through diffusion
# (Activ not under GatPoly), GatPoly, Cont, Metal1..TopMetal2 and their vias.
# Wells and substrate are not conductors here, so a node never reaches
# another through them.
#
# The distance between two nodes is the least distance between any edge of
# one node's diffusion polygons and any edge of the other's, computed here
# from the polygon edges (segment to segment, exact in database units), and
# cross-checked with KLayout's separation check (Euclidean): nothing may be
# closer than the floor of that distance and something must be closer than
# one database unit more.
#
# Output:
#   DBU <um>
#   NODE <name> <polygons> <area um2>
#   PAIR <a> <b> <distance um> <squared distance in dbu^2> <x1 y1 x2 y2 um>
#     (the two nearest points), one line per pair, in the order of the
#     command line
#   RESULT nodes <n> pairs <n>
# Exit 0; exit 2 with "CANNOT <why>" and no RESULT when a label is missing,
# a label is not on a metal shape, two nodes are one net, a node has no
# diffusion, or the layout cannot be read.

import itertools
import math
import sys

import os
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from gdsnet import METALS, CUTS, ACTIV, GATPOLY, CONT, TEXT_PURPOSES, connectivity  # noqa: E402,F401


class CannotRun(Exception):
    pass


# ---------------------------------------------------------------------------
# Geometry: exact squared distances in integer database units
# ---------------------------------------------------------------------------

def _cross(ox, oy, ax, ay, bx, by):
    return (ax - ox) * (by - oy) - (ay - oy) * (bx - ox)


def _on_segment(px, py, ax, ay, bx, by):
    return min(ax, bx) <= px <= max(ax, bx) and min(ay, by) <= py <= max(ay, by)


def segments_intersect(a, b, c, d):
    d1 = _cross(c[0], c[1], d[0], d[1], a[0], a[1])
    d2 = _cross(c[0], c[1], d[0], d[1], b[0], b[1])
    d3 = _cross(a[0], a[1], b[0], b[1], c[0], c[1])
    d4 = _cross(a[0], a[1], b[0], b[1], d[0], d[1])
    if ((d1 > 0 > d2) or (d1 < 0 < d2)) and ((d3 > 0 > d4) or (d3 < 0 < d4)):
        return True
    if d1 == 0 and _on_segment(a[0], a[1], c[0], c[1], d[0], d[1]):
        return True
    if d2 == 0 and _on_segment(b[0], b[1], c[0], c[1], d[0], d[1]):
        return True
    if d3 == 0 and _on_segment(c[0], c[1], a[0], a[1], b[0], b[1]):
        return True
    if d4 == 0 and _on_segment(d[0], d[1], a[0], a[1], b[0], b[1]):
        return True
    return False


def point_segment(p, a, b):
    """(squared distance, nearest point on a-b) from point p to segment a-b.
    The squared distance is exact when the foot is an end point or the
    segment is axis-parallel (as every Manhattan edge is)."""
    ax, ay = a
    bx, by = b
    px, py = p
    vx, vy = bx - ax, by - ay
    wx, wy = px - ax, py - ay
    vv = vx * vx + vy * vy
    t_num = wx * vx + wy * vy
    if vv == 0 or t_num <= 0:
        return wx * wx + wy * wy, (ax, ay)
    if t_num >= vv:
        return (px - bx) ** 2 + (py - by) ** 2, (bx, by)
    if vx == 0 or vy == 0:
        # Axis-parallel segment: the foot is exact in integers.
        fx, fy = (ax, py) if vx == 0 else (px, ay)
        return (px - fx) ** 2 + (py - fy) ** 2, (fx, fy)
    cr = wx * vy - wy * vx
    t = t_num / vv
    return (cr * cr) / vv, (ax + t * vx, ay + t * vy)


def segment_distance(a, b, c, d):
    """(squared distance, point on a-b, point on c-d) between two segments."""
    if segments_intersect(a, b, c, d):
        return 0, a, a   # touching or crossing; the point is not needed
    best = None
    for p, (s, e), first in ((a, (c, d), True), (b, (c, d), True),
                             (c, (a, b), False), (d, (a, b), False)):
        d2, q = point_segment(p, s, e)
        if best is None or d2 < best[0]:
            best = (d2, p, q) if first else (d2, q, p)
    return best


def edges(poly):
    pts = [(p.x, p.y) for p in poly.each_point_hull()]
    out = [(pts[i], pts[(i + 1) % len(pts)]) for i in range(len(pts))]
    for h in range(poly.holes()):
        hp = [(p.x, p.y) for p in poly.each_point_hole(h)]
        out += [(hp[i], hp[(i + 1) % len(hp)]) for i in range(len(hp))]
    return out


def least_distance(polys_a, polys_b):
    """Least squared distance between two lists of polygons, with the two
    nearest points.  Overlapping polygons are at distance 0."""
    best = None
    for pa in polys_a:
        ea = edges(pa)
        for pb in polys_b:
            if pa.bbox().overlaps(pb.bbox()) and not (db.Region(pa) & db.Region(pb)).is_empty():
                return (0, (pa.bbox().center().x, pa.bbox().center().y),
                        (pa.bbox().center().x, pa.bbox().center().y))
            for a, b in ea:
                for c, d in edges(pb):
                    r = segment_distance(a, b, c, d)
                    if best is None or r[0] < best[0]:
                        best = r
    if best is None:
        raise CannotRun("a node has no diffusion polygon")
    return best


def cross_check(ra, rb, d2, a, b):
    """The distance found from the edges against KLayout's own separation
    check (Euclidean, unshielded), which reports pairs closer than a
    threshold: nothing closer than floor(d), something closer than
    floor(d) + 1.  A disagreement is an error, never a figure."""
    d = math.sqrt(d2)
    t = int(math.floor(d + 1e-9))
    closer = ra.separation_check(rb, t, metrics=db.Region.Euclidian, shielded=False)
    within = ra.separation_check(rb, t + 1, metrics=db.Region.Euclidian, shielded=False)
    if d2 > 0 and (not closer.is_empty() or within.is_empty()):
        raise CannotRun("the distance %s-%s from the edges (%.4f dbu) disagrees with "
                        "KLayout's separation check" % (a, b, d))


# ---------------------------------------------------------------------------
# Connectivity
# ---------------------------------------------------------------------------

def labels(layout, top, name):
    out = []
    metal_nums = set(METALS.values())
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.layer not in metal_nums or info.datatype not in TEXT_PURPOSES:
            continue
        for s in top.shapes(li).each():
            if s.is_text() and s.text.string == name:
                out.append((info.layer, db.Point(s.text.x, s.text.y)))
    return out


def main(argv):
    if len(argv) < 5:
        raise CannotRun("usage: node_spacing.py CELL.gds TOPCELL NODE NODE [NODE ...]")
    gds, topname = argv[1], argv[2]
    nodes = argv[3:]
    if len(set(nodes)) != len(nodes):
        raise CannotRun("a node is named twice")
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as exc:
        raise CannotRun("cannot read %s: %s" % (gds, exc))
    if not layout.has_cell(topname):
        raise CannotRun("no cell %s in %s" % (topname, gds))
    top = layout.cell(topname)
    dbu = layout.dbu
    l2n, regs, _cond, sd = connectivity(layout, top)

    polys = {}
    regions = {}
    nets = {}
    for node in nodes:
        found = labels(layout, top, node)
        if not found:
            raise CannotRun("no label %s in %s" % (node, topname))
        diff = db.Region()
        ids = set()
        for lnum, pt in found:
            net = l2n.probe_net(regs[lnum], pt)
            if net is None:
                raise CannotRun("label %s at (%.3f, %.3f) is not on a layer-%d shape"
                                % (node, pt.x * dbu, pt.y * dbu, lnum))
            ids.add(net.cluster_id)
            diff += l2n.shapes_of_net(net, sd, True)
        for other, oids in nets.items():
            if ids & oids:
                raise CannotRun("nodes %s and %s are one net" % (other, node))
        nets[node] = ids
        diff.merge()
        if diff.is_empty():
            raise CannotRun("node %s has no drain diffusion (no Activ outside GatPoly on its net)" % node)
        polys[node] = list(diff.each())
        regions[node] = diff
        print("NODE %s %d %.6f" % (node, len(polys[node]), diff.area() * dbu * dbu))

    npairs = 0
    print("DBU %g" % dbu)
    for a, b in itertools.combinations(nodes, 2):
        d2, pa, pb = least_distance(polys[a], polys[b])
        cross_check(regions[a], regions[b], d2, a, b)
        npairs += 1
        print("PAIR %s %s %.4f %s %.4f %.4f %.4f %.4f"
              % (a, b, math.sqrt(d2) * dbu, repr(d2) if isinstance(d2, float) else str(d2),
                 pa[0] * dbu, pa[1] * dbu, pb[0] * dbu, pb[1] * dbu))
    print("RESULT nodes %d pairs %d" % (len(nodes), npairs))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except CannotRun as exc:
        print("CANNOT " + str(exc))
        sys.exit(2)
    except Exception as exc:          # a crash is never a verdict
        print("CANNOT %s: %s" % (type(exc).__name__, exc))
        sys.exit(2)
