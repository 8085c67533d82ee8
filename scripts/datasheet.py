#!/usr/bin/env python3
"""Set dice_latch beside the kit's own latch and flip-flop.

Reads the Liberty files of dice_latch (written by the project's
characterizer) and the kit's standard-cell Liberty at the same corners,
and prints a Markdown section: one line naming the run and the files the
figures come from, a table (area, leakage, the enable (clock) to Q delay,
D to Q, setup and hold against the closing edge, input capacitance) and a
paragraph that sets the figures side by side, with every ratio computed
from the table.  Every figure is read from a table at one of its index
points (no interpolation); a missing cell, pin, arc or index point, or a
Liberty whose nominal voltage or temperature is not its corner's, is an
error.

    python3 scripts/datasheet.py BUILD_DIR KIT_LIB_DIR
        the Liberty of a build: BUILD_DIR/dice_latch/dice_latch_<corner>.lib
        (the main job, scripts/main.tcl)
    python3 scripts/datasheet.py --libdir LIB_DIR KIT_LIB_DIR
        Liberty files directly in LIB_DIR, for example the committed ones in
        views/lib (`make docs` writes the section of docs/dice_latch.md so)

Cells: dice_latch (pins D, E, Q), sg13g2_dlhq_1 (D, GATE, Q: the kit's
latch, transparent while GATE is high), sg13g2_dfrbp_1 (D, CLK, Q,
RESET_B: the kit's flip-flop, for area, leakage and CLK->Q).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))
import libparse  # noqa: E402

# eslice specification, section 9: corner, Liberty file tag, MOS models,
# VDD (V), temperature (C).
CORNERS = [("typ", "typ_1p20V_25C", "mos_tt", 1.20, 25.0),
           ("slow", "slow_1p08V_125C", "mos_ss", 1.08, 125.0)]
SLEW = 0.0186      # ns, the kit's first slew index point
LOAD = 0.039       # pF, a kit load index point (about ten inverter inputs)
CSLEW = 0.0186     # ns, both indices of a constraint table


def library(path, vdd, temp):
    """The parsed Liberty at PATH, whose nominal voltage and temperature
    must be the corner's."""
    with open(path) as f:
        lib = libparse.parse(f.read())
    for name, want in (("nom_voltage", vdd), ("nom_temperature", temp)):
        got = float(libparse.attr(lib, name))
        if abs(got - want) > 1e-6:
            raise libparse.LibError("%s: %s is %g, not the corner's %g"
                                    % (os.path.basename(path), name, got, want))
    return lib


def cell(lib, name):
    cells = [c for c in libparse.groups(lib, "cell") if c["args"] and libparse.unquote(c["args"][0]) == name]
    if len(cells) != 1:
        raise libparse.LibError("%d cells %s" % (len(cells), name))
    return cells[0]


def pin(c, name):
    ps = [p for p in libparse.pins(c) if libparse.unquote(p["args"][0]) == name]
    if len(ps) != 1:
        raise libparse.LibError("%d pins %s" % (len(ps), name))
    return ps[0]


def timing(p, related, ttype):
    ts = [t for t in libparse.groups(p, "timing")
          if libparse.unquote(libparse.attr(t, "related_pin")) == related
          and libparse.attr(t, "timing_type") == ttype]
    if len(ts) != 1:
        raise libparse.LibError("%d timing groups %s %s" % (len(ts), related, ttype))
    return ts[0]


def table(t, kind, x1, x2=None):
    gs = libparse.groups(t, kind)
    if len(gs) != 1:
        raise libparse.LibError("%d %s tables" % (len(gs), kind))
    return libparse.lookup(gs[0], x1, x2)


def figures(c, en, latch):
    q = pin(c, "Q")
    d = pin(c, "D")
    out = {"area": float(libparse.attr(c, "area")),
           "leak": float(libparse.attr(c, "cell_leakage_power"))}
    t = timing(q, en, "rising_edge")
    out["en_q"] = (table(t, "cell_rise", SLEW, LOAD), table(t, "cell_fall", SLEW, LOAD))
    out["cap_d"] = float(libparse.attr(d, "capacitance"))
    out["cap_en"] = float(libparse.attr(pin(c, en), "capacitance"))
    if latch:
        t = timing(q, "D", "combinational")
        out["d_q"] = (table(t, "cell_rise", SLEW, LOAD), table(t, "cell_fall", SLEW, LOAD))
        for k, tt in (("setup", "setup_falling"), ("hold", "hold_falling")):
            t = timing(d, en, tt)
            out[k] = (table(t, "rise_constraint", CSLEW, CSLEW), table(t, "fall_constraint", CSLEW, CSLEW))
    else:
        for k, tt in (("setup", "setup_rising"), ("hold", "hold_rising")):
            t = timing(d, en, tt)
            out[k] = (table(t, "rise_constraint", CSLEW, CSLEW), table(t, "fall_constraint", CSLEW, CSLEW))
    return out


def pair(v):
    return "%.3f / %.3f" % v


def percent(ratio):
    """A ratio as a whole percentage above 1 (negative below)."""
    return int(round(100.0 * (ratio - 1.0)))


def span(values, more, less):
    """'A to B % MORE' (or LESS) for the percentages VALUES."""
    lo, hi = min(values), max(values)
    if lo >= 0:
        return ("%d %% %s" % (lo, more)) if lo == hi else ("%d to %d %% %s" % (lo, hi, more))
    if hi <= 0:
        return ("%d %% %s" % (-hi, less)) if lo == hi else ("%d to %d %% %s" % (-hi, -lo, less))
    return "from %d %% %s to %d %% %s" % (-lo, less, hi, more)


ARCS = (("en_q", 0, "E to Q rising"), ("en_q", 1, "E to Q falling"),
        ("d_q", 0, "D to Q rising"), ("d_q", 1, "D to Q falling"))


def summary(figs):
    """The paragraph that sets dice_latch beside sg13g2_dlhq_1 and
    sg13g2_dfrbp_1; every number is a ratio of two figures of the table."""
    typ = figs["typ"]
    ours, dl, ff = typ
    parts = ["the hardened latch is %.1f times the area of the kit's latch and "
             "%.1f times that of its flip-flop" % (ours["area"] / dl["area"],
                                                   ours["area"] / ff["area"])]
    delays = []
    for corner, _, _, _, _ in CORNERS:
        o, d, _ = figs[corner]
        pcts = [percent(o[k][i] / d[k][i]) for k, i, _ in ARCS]
        most = ARCS[max(range(len(ARCS)), key=lambda j: pcts[j])][2]
        delays.append("%s%s at %s (most on %s)"
                      % (span(pcts, "longer", "shorter"), "" if delays else " than dlhq_1's",
                         corner, most))
    parts.append("its enable-to-Q and D-to-Q delays are %s" % " and ".join(delays))
    leaks = []
    for corner, _, _, _, _ in CORNERS:
        o, d, _ = figs[corner]
        leaks.append("%s %s at %s" % (span([percent(o["leak"] / d["leak"])], "above", "below"),
                                      "it" if leaks else "dlhq_1's", corner))
    parts.append("its leakage is %s" % " and ".join(leaks))
    parts.append("its D and E pins load their drivers %.1f and %.1f times as much as "
                 "dlhq_1's D and GATE at typ, because each of the four storage nodes has "
                 "its own data and enable inputs"
                 % (ours["cap_d"] / dl["cap_d"], ours["cap_en"] / dl["cap_en"]))
    return "What the figures say: " + "; ".join(parts) + "."


def wrap(text, width=75):
    """TEXT broken into lines of at most WIDTH characters."""
    lines, line = [], ""
    for w in text.split():
        if line and len(line) + 1 + len(w) > width:
            lines.append(line)
            line = w
        else:
            line = (line + " " + w) if line else w
    if line:
        lines.append(line)
    return "\n".join(lines)


def main(argv):
    args = argv[1:]
    flat = bool(args) and args[0] == "--libdir"
    if flat:
        args = args[1:]
    if len(args) != 2:
        sys.exit("usage: datasheet.py BUILD_DIR KIT_LIB_DIR\n"
                 "       datasheet.py --libdir LIB_DIR KIT_LIB_DIR")
    where, kit = args
    ours_dir = where if flat else os.path.join(where, "dice_latch")
    rows = []
    figs = {}
    ours_files, kit_files = [], []
    for corner, tag, model, vdd, temp in CORNERS:
        ours_path = os.path.join(ours_dir, "dice_latch_%s.lib" % tag)
        kit_path = os.path.join(kit, "sg13g2_stdcell_%s.lib" % tag)
        ours_files.append(os.path.basename(ours_path))
        kit_files.append(os.path.basename(kit_path))
        ours = figures(cell(library(ours_path, vdd, temp), "dice_latch"), "E", True)
        klib = library(kit_path, vdd, temp)
        dl = figures(cell(klib, "sg13g2_dlhq_1"), "GATE", True)
        ff = figures(cell(klib, "sg13g2_dfrbp_1"), "CLK", False)
        figs[corner] = (ours, dl, ff)
        if corner == "typ":
            rows.append(("area (um2)", "", "%.2f" % ours["area"], "%.2f" % dl["area"], "%.2f" % ff["area"]))
        rows.append(("leakage (pW, cell mean)", corner, "%.1f" % ours["leak"], "%.1f" % dl["leak"], "%.1f" % ff["leak"]))
        rows.append(("E/GATE/CLK -> Q, rise / fall (ns)", corner, pair(ours["en_q"]), pair(dl["en_q"]), pair(ff["en_q"])))
        rows.append(("D -> Q transparent, rise / fall (ns)", corner, pair(ours["d_q"]), pair(dl["d_q"]), "-"))
        rows.append(("setup, D rise / fall (ns)", corner, pair(ours["setup"]), pair(dl["setup"]), pair(ff["setup"])))
        rows.append(("hold, D rise / fall (ns)", corner, pair(ours["hold"]), pair(dl["hold"]), pair(ff["hold"])))
        rows.append(("input capacitance D, E/GATE/CLK (pF)", corner,
                     "%.4f, %.4f" % (ours["cap_d"], ours["cap_en"]),
                     "%.4f, %.4f" % (dl["cap_d"], dl["cap_en"]),
                     "%.4f, %.4f" % (ff["cap_d"], ff["cap_en"])))
    corners = ", ".join("%s = %s %.2f V %g C" % (c, m, v, t) for c, _, m, v, t in CORNERS)
    if flat:
        run = ("Run: `make docs`, which runs `python3 scripts/datasheet.py --libdir %s "
               "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`: dice_latch's figures from its "
               "Liberty %s (written by `eslice::views dice_latch`, the project's characterizer "
               "on the Magic extraction with parasitic capacitance)"
               % (where.rstrip("/"), " and ".join("`%s`" % f for f in ours_files)))
    else:
        run = ("Run: the main job (`make`), `python3 scripts/datasheet.py BUILD_DIR "
               "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`: dice_latch's figures from "
               "this build's Liberty %s (the project's characterizer on the Magic extraction "
               "with parasitic capacitance)"
               % " and ".join("`build/dice_latch/%s`" % f for f in ours_files))
    run += ("; the kit cells' from the kit's %s at the same corners (%s)."
            % (" and ".join("`%s`" % f for f in kit_files), corners))
    print(wrap(run))
    print("")
    print(wrap("Delays at input slew %g ns and load %g pF; constraints at %g ns on both"
               " pins (index points of the kit's tables)." % (SLEW, LOAD, CSLEW)))
    print("")
    print("| figure | corner | dice_latch | sg13g2_dlhq_1 | sg13g2_dfrbp_1 |")
    print("|---|---|---|---|---|")
    for r in rows:
        print("| %s |" % " | ".join(r))
    print("")
    print(wrap(summary(figs)))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (libparse.LibError, OSError, ValueError) as e:
        sys.exit("datasheet: %s" % e)
