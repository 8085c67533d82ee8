#!/usr/bin/env python3
"""Verilog model of a characterized latch cell, with a specify block
whose delays are read from its typ Liberty file (eslice specification,
section 6).

    python3 char/verilog_model.py --desc char/cells/<cell>.json \\
        --lib <cell>_typ_1p20V_25C.lib --out <cell>.v

Which Liberty values: the typ corner (mos_tt, 1.20 V, 25 C), single
values (no min:typ:max triples), at the table point SPECIFY_SLEW ns input
slew and SPECIFY_LOAD pF load (the least slew, the one point of both the
delay and the constraint index besides the greater ones, and the second
load of the delay index):
  (D => Q)                 = (cell_rise, cell_fall) of Q's D arc
  (posedge E => (Q : D))   = (cell_rise, cell_fall) of Q's E arc
  $setuphold(negedge E, posedge D, setup, hold)  rise_constraint of
                             setup_falling and hold_falling, D and E slew
                             both SPECIFY_SLEW
  $setuphold(negedge E, negedge D, ...)          fall_constraint of both
  $width(posedge E, w)     min_pulse_width rise_constraint at E slew
                             SPECIFY_SLEW
A machine-readable line "// eslice-specify: ..." names the library and the
point, for the check that compares them (check 7.8).
"""
import argparse
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import libparse  # noqa: E402

SPECIFY_SLEW = 0.0186
SPECIFY_LOAD = 0.039


def num(x):
    s = "%.6g" % x
    return "0" if s in ("-0", "0") else s


def split_pin(name):
    m = re.match(r"^([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]$", name)
    if m:
        return m.group(1), int(m.group(2))
    return name, None


def timing(pin, related, ttype):
    found = [t for t in libparse.groups(pin, "timing")
             if libparse.attr(t, "related_pin") == related
             and libparse.attr(t, "timing_type") == ttype]
    if len(found) != 1:
        raise libparse.LibError("pin %s: %d timing groups %s from %s"
                                % (pin["args"][0], len(found), ttype, related))
    return found[0]


def table(t, name):
    g = [x for x in t["groups"] if x["type"] == name]
    if len(g) != 1:
        raise libparse.LibError("timing group has %d tables %s" % (len(g), name))
    return g[0]


def header(name, libname):
    s, c = SPECIFY_SLEW, SPECIFY_LOAD
    return [
        "// %s: behavioural model with specify delays (eslice specification," % name,
        "// section 6), written by char/verilog_model.py from the Liberty file",
        "// %s.lib: the typ corner (mos_tt, 1.20 V, 25 C), single values," % libname,
        "// at input slew %g ns and load %g pF (points of its tables);" % (s, c),
        "// setup, hold and width at D and E slew %g ns." % s,
        "// Function: Q follows D while E is high and holds while E is low.",
        "// eslice-specify: corner typ library %s slew %g load %g" % (libname, s, c),
        "`timescale 1ns/1ps",
    ]


def bit_module(modname, pins, en, d, q, mpw_value):
    """One latch bit with scalar ports D, E, Q and its specify block; the
    'eslice-pins' line maps them to the Liberty pins."""
    s, c = SPECIFY_SLEW, SPECIFY_LOAD
    dq = timing(pins[q], d, "combinational")
    eq = timing(pins[q], en, "rising_edge")
    su = timing(pins[d], en, "setup_falling")
    ho = timing(pins[d], en, "hold_falling")
    v = ["`celldefine",
         "module %s (D, E, Q);" % modname,
         "  // eslice-pins: D=%s E=%s Q=%s" % (d, en, q),
         "  input D;",
         "  input E;",
         "  output Q;",
         "  reg notifier;",
         "  reg iq;",
         "  always @(E or D)",
         "    if (E === 1'b1) iq = D;",
         "    else if (E !== 1'b0 && iq !== D) iq = 1'bx;",
         "  always @(notifier) iq = 1'bx;",
         "  buf (Q, iq);",
         "  specify",
         "    (D => Q) = (%s, %s);" % (
             num(libparse.lookup(table(dq, "cell_rise"), s, c)),
             num(libparse.lookup(table(dq, "cell_fall"), s, c))),
         "    (posedge E => (Q : D)) = (%s, %s);" % (
             num(libparse.lookup(table(eq, "cell_rise"), s, c)),
             num(libparse.lookup(table(eq, "cell_fall"), s, c)))]
    for edge, tab in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        v.append("    $setuphold(negedge E, %s D, %s, %s, notifier);" % (
            edge, num(libparse.lookup(table(su, tab), s, s)),
            num(libparse.lookup(table(ho, tab), s, s))))
    v += ["    $width(posedge E, %s, 0, notifier);" % num(mpw_value),
          "  endspecify",
          "endmodule",
          "`endcelldefine"]
    return v


def build(desc, lib, libname):
    """A single-bit cell is one module with scalar ports D, E, Q.  A cell
    with buses is a module with vector ports that instantiates one bit
    module per bit (<cell>_bit<i>), because Icarus Verilog takes no bit
    selects in specify paths."""
    cells = [c for c in libparse.groups(lib, "cell") if c["args"] == [desc["cell"]]]
    if len(cells) != 1:
        raise libparse.LibError("library holds %d cells %s" % (len(cells), desc["cell"]))
    cell = cells[0]
    pins = {p["args"][0]: p for p in libparse.pins(cell)}
    en = desc["enable"]
    bits = [(b["d"], b["q"]) for b in desc["bits"]]
    name = desc["cell"]
    for d, q in bits:
        for p in (d, q):
            if p not in pins:
                raise libparse.LibError("no pin %s in cell %s" % (p, name))
    if en not in pins:
        raise libparse.LibError("no pin %s in cell %s" % (en, name))
    mpw = [t for t in libparse.groups(pins[en], "timing")
           if libparse.attr(t, "timing_type") == "min_pulse_width"]
    if len(mpw) != 1:
        raise libparse.LibError("pin %s: %d min_pulse_width groups" % (en, len(mpw)))
    mpw_value = libparse.lookup(table(mpw[0], "rise_constraint"), SPECIFY_SLEW)
    v = header(name, libname)
    if len(bits) == 1 and split_pin(bits[0][0])[1] is None and split_pin(bits[0][1])[1] is None:
        d, q = bits[0]
        if (d, en, q) != ("D", "E", "Q"):
            raise libparse.LibError("a single-bit cell must have pins D, E, Q")
        v += bit_module(name, pins, en, d, q, mpw_value)
        return "\n".join(v) + "\n"
    dbase = {split_pin(d)[0] for d, _ in bits}
    qbase = {split_pin(q)[0] for _, q in bits}
    if len(dbase) != 1 or len(qbase) != 1:
        raise libparse.LibError("bits of a multi-bit cell must form one D bus and one Q bus")
    db, qb = dbase.pop(), qbase.pop()
    idx = [split_pin(d)[1] for d, _ in bits]
    hi, lo = max(idx), min(idx)
    v += ["module %s (%s, %s, %s);" % (name, db, en, qb),
          "  input [%d:%d] %s;" % (hi, lo, db),
          "  input %s;" % en,
          "  output [%d:%d] %s;" % (hi, lo, qb)]
    for d, q in bits:
        i = split_pin(d)[1]
        if split_pin(q)[1] != i:
            raise libparse.LibError("bit %s drives %s: indices differ" % (d, q))
        v.append("  %s_bit%d b%d (.D(%s), .E(%s), .Q(%s));" % (name, i, i, d, en, q))
    v.append("endmodule")
    for d, q in bits:
        v += bit_module("%s_bit%d" % (name, split_pin(d)[1]), pins, en, d, q, mpw_value)
    return "\n".join(v) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--desc", required=True)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        with open(a.desc) as fh:
            desc = json.load(fh)
        with open(a.lib) as fh:
            lib = libparse.parse(fh.read())
        libname = lib["args"][0]
        text = build(desc, lib, libname)
        with open(a.out, "w") as fh:
            fh.write(text)
        return 0
    except Exception as e:  # noqa: BLE001 - every failure exits 1
        print("verilog_model: FAILED: %s" % e, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
