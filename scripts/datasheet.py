#!/usr/bin/env python3
"""Set dice_latch beside the kit's own latch and flip-flop.

Reads the Liberty files of dice_latch (built by the project's
characterizer) and the kit's standard-cell Liberty at the same corners,
and prints a Markdown table: area, leakage, the enable (clock) to Q delay,
D to Q, setup and hold against the closing edge, input capacitance.  Every
figure is read from a table at one of its index points (no interpolation);
a missing cell, pin, arc or index point is an error.

    python3 scripts/datasheet.py BUILD_DIR KIT_LIB_DIR

Cells: dice_latch (pins D, E, Q), sg13g2_dlhq_1 (D, GATE, Q: the kit's
latch, transparent while GATE is high), sg13g2_dfrbp_1 (D, CLK, Q,
RESET_B: the kit's flip-flop, for area, leakage and CLK->Q).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))
import libparse  # noqa: E402

CORNERS = [("typ", "typ_1p20V_25C"), ("slow", "slow_1p08V_125C")]
SLEW = 0.0186      # ns, the kit's first slew index point
LOAD = 0.039       # pF, a kit load index point (about ten inverter inputs)
CSLEW = 0.0186     # ns, both indices of a constraint table


def library(path):
    with open(path) as f:
        return libparse.parse(f.read())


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


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet.py BUILD_DIR KIT_LIB_DIR")
    build, kit = sys.argv[1], sys.argv[2]
    rows = []
    for corner, tag in CORNERS:
        ours = figures(cell(library(os.path.join(build, "dice_latch", "dice_latch_%s.lib" % tag)),
                            "dice_latch"), "E", True)
        klib = library(os.path.join(kit, "sg13g2_stdcell_%s.lib" % tag))
        dl = figures(cell(klib, "sg13g2_dlhq_1"), "GATE", True)
        ff = figures(cell(klib, "sg13g2_dfrbp_1"), "CLK", False)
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
    print("Delays at input slew %g ns and load %g pF; constraints at %g ns on both"
          " pins (index points of the kit's tables)." % (SLEW, LOAD, CSLEW))
    print("")
    print("| figure | corner | dice_latch | sg13g2_dlhq_1 | sg13g2_dfrbp_1 |")
    print("|---|---|---|---|---|")
    for r in rows:
        print("| %s |" % " | ".join(r))


if __name__ == "__main__":
    try:
        main()
    except (libparse.LibError, OSError, ValueError) as e:
        sys.exit("datasheet: %s" % e)
