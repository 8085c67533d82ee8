#!/usr/bin/env python3
# LEF pins on their layout shapes (eslice specification, section 7, check
# 7.7): every shape of every LEF pin must lie on layout shapes of the same
# net and layer.
#
# Usage: lef_pins.py CELL.lef CELL.gds TOPCELL LYPFILE
#
#   - The LEF is parsed here (MACRO, ORIGIN, SIZE, PIN ... PORT LAYER / RECT
#     / POLYGON ... END); anything it cannot read is an error.
#   - LEF layer names map to GDS layers through the kit's layer properties
#     (libs.tech/klayout/tech/sg13g2.lyp: "<layer>.drawing" and its source
#     "L/D"); the kit's map file names only the metals and vias, while
#     Magic may write GatPoly pin shapes too.
#   - The net of a pin is found from its label in the top cell: a text of
#     the pin's name on a metal layer (drawing, pin or text purpose), probed
#     on that metal's drawing shapes; the nets are those of a connectivity
#     extraction (KLayout LayoutToNetlist) of the GDS through Activ (outside
#     GatPoly), GatPoly, Cont, Metal1..TopMetal2 and their vias.
#   - Each pin shape must be covered by the shapes of the pin's net(s) on
#     the shape's layer.  LEF shapes are in the cell's own coordinates, the
#     GDS cell's; ORIGIN (Magic writes minus the boundary's lower-left) only
#     says where a placement puts them, and is checked against the boundary.
#   - The layout's ports (a label standing on a box of the layer's pin
#     purpose, as Magic and the kit write them) and the LEF pins must be
#     the same set of names; when the GDS has a prBoundary (189/4), the LEF
#     SIZE and ORIGIN must match it.
#
# Output: one line per pin shape, "SHAPE <pin> <layer> <x1 y1 x2 y2> ON|OFF
# <uncovered area um2>", other findings as "ERROR ..." lines, and a last line
# "RESULT pins <n> shapes <n> off <n> errors <n>".  Exit 0 when every shape
# is on its net and there is no error, 1 otherwise, 2 when the check cannot
# run (then no RESULT line is printed).

import re
import sys

import os
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from gdsnet import METALS, CUTS, ACTIV, GATPOLY, CONT, TEXT_PURPOSES, connectivity  # noqa: E402,F401
PIN_PURPOSE = 2
BOUNDARY = (189, 4)


class CannotRun(Exception):
    pass


# ---------------------------------------------------------------------------
# LEF
# ---------------------------------------------------------------------------

def lef_statements(text):
    """Split LEF text into statements: lists of tokens.  Statements end at
    ';', except the block keywords (MACRO, PIN, PORT, OBS, END ...) that
    take no ';'.  Comments (#) are dropped."""
    tokens = []
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        # A quoted string stays one token.
        for m in re.finditer(r'"[^"]*"|;|[^\s;]+', line):
            tokens.append(m.group(0))
    return tokens


def num(tok, what):
    try:
        return float(tok)
    except ValueError:
        raise CannotRun("LEF: '%s' is not a number in %s" % (tok, what))


def parse_lef(text):
    """Return (macro, origin, size, pins) where pins maps a pin name to a
    list of (layer, polygon-points-in-um)."""
    toks = lef_statements(text)
    i = 0
    n = len(toks)
    macro = None
    origin = (0.0, 0.0)
    size = None
    pins = {}

    def upto_semicolon(j):
        k = j
        while k < n and toks[k] != ";":
            k += 1
        if k >= n:
            raise CannotRun("LEF: statement '%s' has no ';'" % " ".join(toks[j:j + 6]))
        return toks[j:k], k + 1

    # Library-level statements until MACRO.
    while i < n and toks[i] != "MACRO":
        if toks[i] in ("END",) and i + 1 < n and toks[i + 1] == "LIBRARY":
            break
        if toks[i] in ("PROPERTYDEFINITIONS", "UNITS", "SITE", "LAYER", "VIA"):
            raise CannotRun("LEF: unexpected library section %s in a cell LEF" % toks[i])
        _, i = upto_semicolon(i)
    if i >= n or toks[i] != "MACRO":
        raise CannotRun("LEF: no MACRO")
    if i + 1 >= n:
        raise CannotRun("LEF: MACRO without a name")
    macro = toks[i + 1]
    i += 2
    closed = False
    while i < n:
        t = toks[i]
        if t == "END":
            if i + 1 < n and toks[i + 1] == macro:
                closed = True
                i += 2
                break
            raise CannotRun("LEF: unexpected END %s inside MACRO %s"
                            % (toks[i + 1] if i + 1 < n else "", macro))
        if t == "PIN":
            if i + 1 >= n:
                raise CannotRun("LEF: PIN without a name")
            name = toks[i + 1]
            if name in pins:
                raise CannotRun("LEF: pin %s defined twice" % name)
            i += 2
            shapes = []
            pin_closed = False
            while i < n:
                t = toks[i]
                if t == "END":
                    if i + 1 < n and toks[i + 1] == name:
                        pin_closed = True
                        i += 2
                        break
                    raise CannotRun("LEF: pin %s: unexpected END %s" % (name, toks[i + 1] if i + 1 < n else ""))
                if t == "PORT":
                    i += 1
                    layer = None
                    port_closed = False
                    while i < n:
                        t = toks[i]
                        if t == "END":
                            port_closed = True
                            i += 1
                            break
                        st, i = upto_semicolon(i)
                        kw = st[0]
                        if kw == "LAYER":
                            if len(st) < 2:
                                raise CannotRun("LEF: pin %s: LAYER without a name" % name)
                            layer = st[1]
                        elif kw in ("RECT", "POLYGON"):
                            if layer is None:
                                raise CannotRun("LEF: pin %s: %s before any LAYER" % (name, kw))
                            vals = st[1:]
                            if vals and vals[0] == "MASK":
                                vals = vals[2:]
                            xy = [num(v, "pin %s %s" % (name, kw)) for v in vals]
                            if kw == "RECT":
                                if len(xy) != 4:
                                    raise CannotRun("LEF: pin %s: RECT with %d numbers" % (name, len(xy)))
                                x1, y1, x2, y2 = xy
                                if x2 <= x1 or y2 <= y1:
                                    raise CannotRun("LEF: pin %s: empty RECT %s" % (name, xy))
                                pts = [(x1, y1), (x1, y2), (x2, y2), (x2, y1)]
                            else:
                                if len(xy) < 6 or len(xy) % 2:
                                    raise CannotRun("LEF: pin %s: POLYGON with %d numbers" % (name, len(xy)))
                                pts = list(zip(xy[0::2], xy[1::2]))
                            shapes.append((layer, pts))
                        elif kw in ("CLASS", "WIDTH"):
                            pass
                        else:
                            raise CannotRun("LEF: pin %s: cannot read '%s' in PORT" % (name, " ".join(st)))
                    if not port_closed:
                        raise CannotRun("LEF: pin %s: PORT without END" % name)
                    continue
                st, i = upto_semicolon(i)
                if st[0] not in ("DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA",
                                 "ANTENNADIFFAREA", "ANTENNAMODEL", "NETEXPR",
                                 "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALMETALSIDEAREA",
                                 "ANTENNAPARTIALCUTAREA", "ANTENNAMAXAREACAR",
                                 "ANTENNAMAXSIDEAREACAR", "ANTENNAMAXCUTCAR",
                                 "ANTENNAPARTIALDIFFAREA", "MUSTJOIN", "PROPERTY",
                                 "TAPERRULE", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY"):
                    raise CannotRun("LEF: pin %s: cannot read '%s'" % (name, " ".join(st)))
            if not pin_closed:
                raise CannotRun("LEF: pin %s has no END %s" % (name, name))
            if not shapes:
                raise CannotRun("LEF: pin %s has no shapes" % name)
            pins[name] = shapes
            continue
        if t == "OBS":
            i += 1
            while i < n and toks[i] != "END":
                st, i = upto_semicolon(i)
                if st[0] not in ("LAYER", "RECT", "POLYGON", "VIA", "DESIGNRULEWIDTH", "SPACING"):
                    raise CannotRun("LEF: cannot read '%s' in OBS" % " ".join(st))
            if i >= n:
                raise CannotRun("LEF: OBS without END")
            i += 1
            continue
        st, i = upto_semicolon(i)
        kw = st[0]
        if kw == "ORIGIN":
            if len(st) != 3:
                raise CannotRun("LEF: cannot read '%s'" % " ".join(st))
            origin = (num(st[1], "ORIGIN"), num(st[2], "ORIGIN"))
        elif kw == "SIZE":
            if len(st) != 4 or st[2] != "BY":
                raise CannotRun("LEF: cannot read '%s'" % " ".join(st))
            size = (num(st[1], "SIZE"), num(st[3], "SIZE"))
        elif kw in ("CLASS", "FOREIGN", "SYMMETRY", "SITE", "PROPERTY", "SOURCE",
                    "EEQ", "LEQ", "DENSITY", "FIXEDMASK"):
            pass
        else:
            raise CannotRun("LEF: cannot read '%s' in MACRO %s" % (" ".join(st), macro))
    if not closed:
        raise CannotRun("LEF: MACRO %s has no END %s (truncated?)" % (macro, macro))
    rest = toks[i:]
    if rest not in (["END", "LIBRARY"], []):
        raise CannotRun("LEF: unexpected text after END %s: %s" % (macro, " ".join(rest[:6])))
    if size is None:
        raise CannotRun("LEF: MACRO %s has no SIZE" % macro)
    if not pins:
        raise CannotRun("LEF: MACRO %s has no pins" % macro)
    return macro, origin, size, pins


# ---------------------------------------------------------------------------
# Kit layer map
# ---------------------------------------------------------------------------

def read_lyp(path):
    """LEF layer name -> (GDS layer, datatype) of its drawing shapes, from
    the kit's KLayout layer properties: <name>NAME.drawing</name> with
    <source>L/D</source>."""
    import xml.etree.ElementTree as ET
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as exc:
        raise CannotRun("cannot read the layer properties %s: %s" % (path, exc))
    out = {}
    for props in root.iter("properties"):
        name = props.findtext("name") or ""
        source = (props.findtext("source") or "").split("@")[0].strip()
        m = re.match(r"^(\w+)\.drawing$", name.strip())
        s = re.match(r"^(\d+)/(\d+)$", source)
        if m and s and m.group(1) not in out:
            out[m.group(1)] = (int(s.group(1)), int(s.group(2)))
    for need in ("Metal1", "GatPoly", "Via1"):
        if need not in out:
            raise CannotRun("the layer properties %s have no %s.drawing" % (path, need))
    return out


# ---------------------------------------------------------------------------
# Connectivity
# ---------------------------------------------------------------------------

def top_texts(layout, top):
    """(string, metal GDS layer number, point) of every text in TOP on a
    metal layer's drawing, pin or text purpose."""
    out = []
    metal_nums = set(METALS.values())
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.layer not in metal_nums or info.datatype not in TEXT_PURPOSES:
            continue
        for s in top.shapes(li).each():
            if s.is_text():
                t = s.text
                out.append((t.string, info.layer, db.Point(t.x, t.y)))
    return out


def port_names(layout, top, texts):
    """Names of the layout's ports: texts standing on a box of the pin
    purpose of the same layer."""
    names = set()
    for string, lnum, pt in texts:
        li = layout.find_layer(lnum, PIN_PURPOSE)
        if li is None:
            continue
        pins = db.Region(top.shapes(li))
        if pins.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))).count():
            names.add(string)
    return names


def main(argv):
    if len(argv) != 5:
        raise CannotRun("usage: lef_pins.py CELL.lef CELL.gds TOPCELL LYPFILE")
    lef_path, gds, topname, lypfile = argv[1:]
    try:
        text = open(lef_path).read()
    except OSError as exc:
        raise CannotRun("cannot read %s: %s" % (lef_path, exc))
    macro, origin, size, pins = parse_lef(text)
    if macro != topname:
        raise CannotRun("LEF macro is %s, not %s" % (macro, topname))
    lmap = read_lyp(lypfile)

    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as exc:
        raise CannotRun("cannot read %s: %s" % (gds, exc))
    if not layout.has_cell(topname):
        raise CannotRun("no cell %s in %s" % (topname, gds))
    top = layout.cell(topname)
    dbu = layout.dbu

    errors = []
    # LEF SIZE and ORIGIN against the prBoundary, when there is one.
    bli = layout.find_layer(*BOUNDARY)
    if bli is not None and not db.Region(top.shapes(bli)).is_empty():
        bb = db.Region(top.shapes(bli)).bbox()
        want_size = (round(bb.width() * dbu, 3), round(bb.height() * dbu, 3))
        want_origin = (round(-bb.left * dbu, 3), round(-bb.bottom * dbu, 3))
        if (round(size[0], 3), round(size[1], 3)) != want_size:
            errors.append("LEF SIZE %g BY %g, prBoundary %g BY %g" % (size + want_size))
        if (round(origin[0], 3), round(origin[1], 3)) != want_origin:
            errors.append("LEF ORIGIN %g %g, prBoundary gives %g %g" % (origin + want_origin))

    texts = top_texts(layout, top)
    ports = port_names(layout, top, texts)
    for name in sorted(ports - set(pins)):
        errors.append("layout port %s is not a LEF pin" % name)

    l2n, regs, conductors, _sd = connectivity(layout, top)

    def layer_region(lname):
        if lname not in lmap:
            raise CannotRun("LEF layer %s is not a drawing layer of the kit's layer properties" % lname)
        gl, gd = lmap[lname]
        if gd == 0 and gl in conductors:
            return conductors[gl]
        raise CannotRun("LEF layer %s (GDS %d/%d) is not a conducting layer of the check" % (lname, gl, gd))

    nshapes = 0
    noff = 0
    for name in sorted(pins):
        # The pin's nets: every label of its name in the top cell.
        nets = []
        for string, lnum, pt in texts:
            if string != name:
                continue
            net = l2n.probe_net(regs[lnum], pt)
            if net is None:
                errors.append("label %s at (%.3f, %.3f) is not on a layer-%d shape"
                              % (name, pt.x * dbu, pt.y * dbu, lnum))
                continue
            nets.append(net)
        if not nets:
            errors.append("pin %s has no label on a shape in %s" % (name, topname))
        for lname, pts in pins[name]:
            reg = layer_region(lname)
            nshapes += 1
            poly = db.Polygon([db.Point(int(round(x / dbu)), int(round(y / dbu)))
                               for x, y in pts])
            want = db.Region(poly)
            have = db.Region()
            for net in nets:
                have += l2n.shapes_of_net(net, reg, True)
            left = want - have
            area = left.area() * dbu * dbu
            b = poly.bbox()
            state = "ON" if left.is_empty() and nets else "OFF"
            if state == "OFF":
                noff += 1
            print("SHAPE %s %s %.3f %.3f %.3f %.3f %s %.6f"
                  % (name, lname, b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu,
                     state, area))
    for e in errors:
        print("ERROR " + e)
    print("RESULT pins %d shapes %d off %d errors %d" % (len(pins), nshapes, noff, len(errors)))
    return 0 if noff == 0 and not errors else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except CannotRun as exc:
        print("CANNOT " + str(exc))
        sys.exit(2)
    except Exception as exc:          # a crash is never a verdict
        print("CANNOT %s: %s" % (type(exc).__name__, exc))
        sys.exit(2)
