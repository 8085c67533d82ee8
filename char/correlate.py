#!/usr/bin/env python3
"""Correlation of the characterizer with the kit (eslice specification,
section 9): the characterizer run on kit cells of the kinds it handles,
from the kit's spice netlist where it lies, against the kit's typ
Liberty, table kind by table kind.

    python3 char/correlate.py --workdir build/correlate --out docs/correlation.md
    python3 char/correlate.py --workdir build/correlate --compare docs/correlation.md

The cells: sg13g2_dlhrq_1 and sg13g2_dlhr_1, each with RESET_B tied high
(char/cells/<cell>.json); typ corner only.  sg13g2_dlhq_1 and
sg13g2_dfrbp_1 are never used here: they are kept out of the
characterizer's tuning.  The report gives, per table kind, the number of
points compared, the mean and the greatest error, and the target of
section 9 where it sets one; the figures that miss are listed on
UNMET.md with their reason (not CI failures).

--compare re-reads a committed report and fails (exit 1) when a figure of
the run differs from it by more than 1 % of the figure or 0.5 ps / 1 % of
a percentage point, so that the committed report stays true.
"""
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import chardefs  # noqa: E402
import libparse  # noqa: E402

CELLS = ("sg13g2_dlhrq_1", "sg13g2_dlhr_1")
HERE = os.path.dirname(os.path.abspath(__file__))


def kit_netlist():
    p = os.path.join(chardefs.kit_root(), "libs.ref", "sg13g2_stdcell", "spice",
                     "sg13g2_stdcell.spice")
    if not os.path.isfile(p):
        raise RuntimeError("the kit's spice netlist is missing: %s" % p)
    return p


def kit_cell(name):
    """The kit's typ Liberty entry of cell name, parsed (the cell group
    alone, inside a library group)."""
    with open(chardefs.kit_liberty("typ")) as fh:
        text = fh.read()
    m = re.search(r"\n\s*cell\s*\(\s*%s\s*\)\s*\{" % re.escape(name), text)
    if not m:
        raise RuntimeError("the kit's typ Liberty has no cell %s" % name)
    i = m.end()
    depth = 1
    while depth:
        if i >= len(text):
            raise RuntimeError("cell %s in the kit's typ Liberty is not closed" % name)
        ch = text[i]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        i += 1
    lib = libparse.parse("library (kit) {\n%s\n}\n" % text[m.start():i])
    return lib["groups"][0]


def our_cell(path, name):
    with open(path) as fh:
        lib = libparse.parse(fh.read())
    cells = [c for c in libparse.groups(lib, "cell") if c["args"] == [name]]
    if len(cells) != 1:
        raise RuntimeError("%s holds %d cells %s" % (path, len(cells), name))
    return cells[0]


def pin(cell, name):
    p = [x for x in libparse.pins(cell) if x["args"] == [name]]
    if len(p) != 1:
        raise RuntimeError("cell %s: %d pins %s" % (cell["args"][0], len(p), name))
    return p[0]


def sub(g, typ, **attrs):
    out = []
    for x in libparse.groups(g, typ):
        ok = True
        for k, v in attrs.items():
            vals = [b for a, b in x["attrs"] if a == k]
            if v is None:
                ok = ok and not vals
            else:
                ok = ok and vals == [v]
        if ok:
            out.append(x)
    return out


def one(lst, what):
    if len(lst) != 1:
        raise RuntimeError("%d %s" % (len(lst), what))
    return lst[0]


def table_of(g, name):
    return one([x for x in g["groups"] if x["type"] == name], "tables %s" % name)


def points(ours, kit):
    """(ours, kit) value pairs at every index point of our table (which
    must be points of the kit's)."""
    i1, i2, vals = libparse.table(ours)
    out = []
    for r, x1 in enumerate(i1):
        if i2 is None:
            out.append((vals[0][r], libparse.lookup(kit, x1)))
        else:
            for c, x2 in enumerate(i2):
                out.append((vals[r][c], libparse.lookup(kit, x1, x2)))
    return out


def literals(when):
    """A when string as {pin: level}: & or * between terms, ! for low."""
    w = when.replace("(", "").replace(")", "").replace(" ", "")
    out = {}
    for t in re.split(r"[&*]", w):
        if not t:
            continue
        if t.startswith("!"):
            out[t[1:]] = 0
        else:
            out[t] = 1
    return out


def match_when(ours, kit_whens, ties):
    """The kit's when that agrees with ours on every pin both name, and
    holds the tied pins at their level."""
    lo = literals(ours)
    found = []
    for kw in kit_whens:
        lk = literals(kw)
        if any(lk.get(p, v) != v for p, v in ties.items()):
            continue
        if any(p in lk and lk[p] != v for p, v in lo.items()):
            continue
        if not all(p in lk for p in lo if p not in ("Q_N",)):
            continue
        found.append(kw)
    return found


class Stats:
    def __init__(self):
        self.rows = {}

    def add(self, cell, kind, unit, pairs, rel):
        errs = []
        for a, b in pairs:
            if rel:
                if b == 0:
                    raise RuntimeError("%s %s: kit value 0, no relative error" % (cell, kind))
                errs.append(100.0 * (a - b) / abs(b))
            else:
                errs.append(1000.0 * (a - b) if unit == "ps" else (a - b))
        r = self.rows.setdefault((cell, kind), {"unit": "%" if rel else unit, "errs": []})
        r["errs"] += errs


def compare(cell, ours_lib, stats):
    ours = our_cell(ours_lib, cell)
    kit = kit_cell(cell)
    desc = {"sg13g2_dlhrq_1": ("GATE", ["Q"]), "sg13g2_dlhr_1": ("GATE", ["Q", "Q_N"])}[cell]
    en, outs = desc
    ties = {"RESET_B": 1}
    for q in outs:
        po, pk = pin(ours, q), pin(kit, q)
        for rel in ("D", en):
            ttype = "combinational" if rel == "D" else "rising_edge"
            to = one(sub(po, "timing", related_pin=rel, timing_type=ttype), "our %s arcs" % rel)
            tk = one(sub(pk, "timing", related_pin=rel, timing_type=ttype), "kit %s arcs" % rel)
            for tab, kind in (("cell_rise", "delay"), ("cell_fall", "delay"),
                              ("rise_transition", "transition"), ("fall_transition", "transition")):
                stats.add(cell, kind, "%", points(table_of(to, tab), table_of(tk, tab)), True)
    # Internal power of the output arcs, as the energy of each event (an
    # input edge that switches the outputs): ours is the sum of the arcs of
    # every output that switches; the kit's is that sum plus the energy of
    # the input pin's group without a condition, which the kit takes out of
    # its arcs (its sg13g2_dlhrq_1 D arc is +-0.3 fJ, while the D pin's
    # group without a condition holds 18 to 22 fJ).
    for rel in ("D", en):
        for qedge in ("rise", "fall"):
            ours_t, kit_t = None, None
            for q in outs:
                edge = qedge if q == "Q" else ("fall" if qedge == "rise" else "rise")
                io = one(sub(pin(ours, q), "internal_power", related_pin=rel), "our power")
                ik = one(sub(pin(kit, q), "internal_power", related_pin=rel), "kit power")
                pts = points(table_of(io, edge + "_power"), table_of(ik, edge + "_power"))
                ours_t = [a for a, _ in pts] if ours_t is None else [x + a for x, (a, _) in zip(ours_t, pts)]
                kit_t = [b for _, b in pts] if kit_t is None else [x + b for x, (_, b) in zip(kit_t, pts)]
            # the input edge of the event: D moves with Q; E always rises
            iedge = qedge if rel == "D" else "rise"
            dflt = [g for g in libparse.groups(pin(kit, rel), "internal_power")
                    if not any(a == "when" for a, _ in g["attrs"])]
            if len(dflt) == 1:
                i1, _, _ = libparse.table(table_of(io, edge + "_power"))
                n2 = len(ours_t) // len(i1)
                tk = table_of(dflt[0], iedge + "_power")
                kit_t = [x + libparse.lookup(tk, i1[j // n2]) for j, x in enumerate(kit_t)]
            stats.add(cell, "internal power, output-switching events", "%",
                      list(zip(ours_t, kit_t)), True)
    pd, pkd = pin(ours, "D"), pin(kit, "D")
    for ttype, kind in (("setup_falling", "setup"), ("hold_falling", "hold")):
        to = one(sub(pd, "timing", related_pin=en, timing_type=ttype), "our " + ttype)
        tk = one(sub(pkd, "timing", related_pin=en, timing_type=ttype), "kit " + ttype)
        for tab in ("rise_constraint", "fall_constraint"):
            stats.add(cell, kind, "ps", points(table_of(to, tab), table_of(tk, tab)), False)
    pe, pke = pin(ours, en), pin(kit, en)
    to = one(sub(pe, "timing", timing_type="min_pulse_width"), "our min_pulse_width")
    tk = one(sub(pke, "timing", timing_type="min_pulse_width"), "kit min_pulse_width")
    stats.add(cell, "min_pulse_width", "ps",
              points(table_of(to, "rise_constraint"), table_of(tk, "rise_constraint")), False)
    for p in ("D", en):
        po, pk = pin(ours, p), pin(kit, p)
        pairs = []
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            pairs.append((float(libparse.attr(po, a)), float(libparse.attr(pk, a))))
        stats.add(cell, "pin capacitance", "%", pairs, True)
        pairs = []
        for a in ("rise_capacitance_range", "fall_capacitance_range"):
            ro = [x for n, x in po["complex"] if n == a]
            rk = [x for n, x in pk["complex"] if n == a]
            if len(ro) != 1 or len(rk) != 1:
                raise RuntimeError("%s pin %s: %s missing" % (cell, p, a))
            pairs += list(zip([float(v) for v in ro[0]], [float(v) for v in rk[0]]))
        stats.add(cell, "pin capacitance ranges", "%", pairs, True)
        kwhens = [libparse.attr(g, "when") for g in libparse.groups(pk, "internal_power")
                  if any(a == "when" for a, _ in g["attrs"])]
        for g in libparse.groups(po, "internal_power"):
            w = libparse.attr(g, "when")
            m = match_when(w, kwhens, ties)
            if len(m) != 1:
                continue
            gk = one([x for x in libparse.groups(pk, "internal_power")
                      if any(a == "when" and b == m[0] for a, b in x["attrs"])], "kit when")
            for tab in ("rise_power", "fall_power"):
                tk = table_of(gk, tab)
                if tk["args"] == ["scalar"]:
                    continue
                stats.add(cell, "internal power, input pins", "fJ",
                          [(1000 * a, 1000 * b) for a, b in points(table_of(g, tab), tk)], False)
    kwhens = [libparse.attr(g, "when") for g in libparse.groups(kit, "leakage_power")]
    pairs = []
    for g in libparse.groups(ours, "leakage_power"):
        m = match_when(libparse.attr(g, "when"), kwhens, ties)
        if len(m) != 1:
            raise RuntimeError("%s: leakage state %s matches %d kit states"
                               % (cell, libparse.attr(g, "when"), len(m)))
        gk = one([x for x in libparse.groups(kit, "leakage_power")
                  if libparse.attr(x, "when") == m[0]], "kit leakage")
        pairs.append((float(libparse.attr(g, "value")), float(libparse.attr(gk, "value"))))
    stats.add(cell, "leakage", "%", pairs, True)


TARGETS = {
    "delay": ("mean", 2.0, "%"),
    "transition": ("mean", 2.0, "%"),
    "setup": ("max", 10.0, "ps"),
    "hold": ("max", 10.0, "ps"),
    "min_pulse_width": ("max", 10.0, "ps"),
    "pin capacitance": ("max", 5.0, "%"),
    "pin capacitance ranges": ("max", 5.0, "%"),
    "leakage": ("max", 5.0, "%"),
}


def report(stats, command, seconds):
    L = ["# Correlation of the characterizer with the kit",
         "",
         "The characterizer (`char/eslice_char.py`, defined in",
         "[characterization.md](characterization.md)) run on kit cells of the kind",
         "it handles, from the kit's schematic netlist `sg13g2_stdcell.spice`",
         "where it lies (default `pre_layout=1`), with RESET_B tied high, at the",
         "typ corner (mos_tt, 1.20 V, 25 C), against the kit's typ Liberty",
         "`sg13g2_stdcell_typ_1p20V_25C.lib`, at every point of the",
         "characterizer's tables (points of the kit's own indices; eslice",
         "specification, section 9).  sg13g2_dlhq_1 and sg13g2_dfrbp_1 are never",
         "used here.",
         "",
         "Made by `%s` (%s)." % (command, seconds),
         "",
         "Error = characterizer minus kit: in % of the kit's value for delays,",
         "transitions, pin capacitance (capacitance, rise and fall; the ends of",
         "the rise and fall ranges), leakage (every state with RESET_B high) and",
         "the internal energy of the output-switching events; in ps for setup,",
         "hold and min_pulse_width; in fJ for the input pins' internal power",
         "(pJ x 1000; the kit's include values near zero), at the points whose",
         "`when` matches one of the kit's.  The energy of an event that switches",
         "the outputs is, for the characterizer, the sum of the output arcs'",
         "power (it splits the event among the outputs) and, for the kit, that",
         "sum plus the power of the input pin's group without a `when` (the kit",
         "takes it out of its arcs: its sg13g2_dlhrq_1 D arc is +-0.3 fJ).  Mean",
         "of the signed errors, mean of their magnitudes, and the greatest",
         "magnitude.  Target: eslice specification, section 9 (delays and",
         "transitions within 2 % mean, constraints within 10 ps, pin capacitance",
         "and leakage within 5 %); the specification sets none for internal",
         "power.  Every miss is listed on UNMET.md with its reason; how each",
         "figure is measured is in characterization.md.",
         "",
         "| cell | table kind | points | mean | mean magnitude | greatest magnitude | target | met |",
         "|---|---|---|---|---|---|---|---|"]
    for (cell, kind), r in sorted(stats.rows.items(), key=lambda kv: (kv[0][0], kv[0][1])):
        e = r["errs"]
        u = r["unit"]
        mean = sum(e) / len(e)
        mabs = sum(abs(x) for x in e) / len(e)
        mx = max(abs(x) for x in e)
        tgt = TARGETS.get(kind)
        if tgt:
            which, lim, tu = tgt
            fig = mabs if which == "mean" else mx
            met = "yes" if fig <= lim else "no"
            ttext = "%s within %g %s" % (which, lim, tu)
        else:
            met = "-"
            ttext = "none set"
        L.append("| %s | %s | %d | %+.2f %s | %.2f %s | %.2f %s | %s | %s |"
                 % (cell, kind, len(e), mean, u, mabs, u, mx, u, ttext, met))
    return "\n".join(L) + "\n"


def figures(text):
    """(cell, kind) -> (points, mean, mean magnitude, greatest) from a report."""
    out = {}
    for l in text.splitlines():
        m = re.match(r"^\| (\S+) \| ([^|]+) \| (\d+) \| ([-+0-9.]+) \S+ \| ([0-9.]+) \S+ \| "
                     r"([0-9.]+) \S+ \|", l)
        if m:
            out[(m.group(1), m.group(2).strip())] = (int(m.group(3)), float(m.group(4)),
                                                     float(m.group(5)), float(m.group(6)))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--workdir", required=True)
    ap.add_argument("--out", default=None, help="write the report here")
    ap.add_argument("--compare", default=None, help="fail when the run differs from this report")
    ap.add_argument("--command", default="make correlate")
    a = ap.parse_args(argv)
    import time
    t0 = time.time()
    try:
        net = kit_netlist()
        stats = Stats()
        for cell in CELLS:
            wk = os.path.join(a.workdir, cell)
            out = os.path.join(wk, "out")
            log = os.path.join(a.workdir, cell + ".log")
            os.makedirs(wk, exist_ok=True)
            with open(log, "w") as fh:
                r = subprocess.run([sys.executable, os.path.join(HERE, "eslice_char.py"),
                                    "--desc", os.path.join(HERE, "cells", cell + ".json"),
                                    "--netlist", net, "--outdir", out,
                                    "--workdir", os.path.join(wk, "work"), "--corners", "typ",
                                    "--source", "the kit's sg13g2_stdcell.spice (schematic)"],
                                   stdout=fh, stderr=subprocess.STDOUT)
            if r.returncode != 0:
                raise RuntimeError("the characterizer failed on %s (log %s)" % (cell, log))
            compare(cell, os.path.join(out, "%s_typ_1p20V_25C.lib" % cell), stats)
        secs = "typ corner, %.0f s on this machine" % (time.time() - t0)
        text = report(stats, a.command, secs)
        path = os.path.join(a.workdir, "correlation.md")
        with open(path, "w") as fh:
            fh.write(text)
        if a.out:
            with open(a.out, "w") as fh:
                fh.write(text)
        if a.compare:
            with open(a.compare) as fh:
                old = figures(fh.read())
            new = figures(text)
            if not old or sorted(old) != sorted(new):
                raise RuntimeError("the report %s does not hold the same rows as the run"
                                   % a.compare)
            for k in sorted(new):
                for x, y in zip(old[k][1:], new[k][1:]):
                    if abs(x - y) > max(0.01 * abs(x), 0.5 if k[1] in TARGETS and
                                        TARGETS[k[1]][2] == "ps" else 0.01):
                        raise RuntimeError("%s %s: committed %g, this run %g"
                                           % (k[0], k[1], x, y))
                if old[k][0] != new[k][0]:
                    raise RuntimeError("%s %s: %d points committed, %d in this run"
                                       % (k[0], k[1], old[k][0], new[k][0]))
        print("correlate: %d table kinds, report %s" % (len(stats.rows), path))
        return 0
    except Exception as e:  # noqa: BLE001 - every failure exits 1
        print("correlate: FAILED: %s" % e, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
