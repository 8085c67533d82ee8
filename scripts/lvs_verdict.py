"""The verdict of the kit's run_lvs.py from its .lvsdb (check 7.11 of the
eslice specification, section 7): run_lvs.py exits 0 when LVS fails, so
the cross-reference that KLayout wrote is read here.

    python block_lvs_verdict.py REPORT.lvsdb TOPCELL

Prints one line per circuit pair, "@@LVS pair LAYOUT SCHEMATIC STATUS"
("-" for a circuit with no partner), then "@@LVS verdict MATCH" when every
pair is Match and the top cell is among them, else "@@LVS verdict
MISMATCH".  A report that KLayout cannot read, one without a
cross-reference or without any circuit pair exits 2 with the reason: the
check then fails (it never turns an unread report into a pass).
"""
import sys

import klayout.db as kdb


def main(argv):
    if len(argv) != 3:
        print("usage: block_lvs_verdict.py REPORT.lvsdb TOPCELL", file=sys.stderr)
        return 2
    path, top = argv[1], argv[2]
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(path)
    except Exception as e:  # KLayout raises RuntimeError on a bad file
        print("cannot read %s: %s" % (path, e), file=sys.stderr)
        return 2
    xref = lvs.xref()
    if xref is None:
        print("%s holds no cross-reference (no comparison ran)" % path, file=sys.stderr)
        return 2
    names = {
        kdb.NetlistCrossReference.Match: "Match",
        kdb.NetlistCrossReference.MatchWithWarning: "MatchWithWarning",
        kdb.NetlistCrossReference.Mismatch: "Mismatch",
        kdb.NetlistCrossReference.NoMatch: "NoMatch",
        kdb.NetlistCrossReference.Skipped: "Skipped",
        kdb.NetlistCrossReference.None_: "None",
    }
    pairs = 0
    good = 0
    top_seen = False
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        an = a.name if a is not None else "-"
        bn = b.name if b is not None else "-"
        status = names.get(cp.status(), "Unknown")
        print("@@LVS pair %s %s %s" % (an, bn, status))
        pairs += 1
        if status == "Match":
            good += 1
        if an.lower() == top.lower() and bn.lower() == top.lower():
            top_seen = True
    if pairs == 0:
        print("%s has no circuit pair" % path, file=sys.stderr)
        return 2
    ok = good == pairs and top_seen
    print("@@LVS verdict %s" % ("MATCH" if ok else "MISMATCH"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
