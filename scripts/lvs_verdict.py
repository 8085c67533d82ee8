"""The verdict of the kit's run_lvs.py from its .lvsdb (checks 7.2 and 7.11
of the eslice specification, section 7): run_lvs.py exits 0 when LVS
fails, so the cross-reference that KLayout wrote is read here.

    python lvs_verdict.py REPORT.lvsdb TOPCELL

Prints, for each circuit pair (layout, schematic; "-" for a circuit with
no partner):
    @@LVS pair LAYOUT SCHEMATIC STATUS
    @@LVS counts LAYOUT DEVICES NETS PINS
        the pairs of devices, nets and pins of that circuit whose status is
        not Match
    @@LVS device LAYOUT STATUS LDEV LCLASS LW LL SDEV SCLASS SW SL
        one line per device pair that is not Match: name, class, W and L
        (um, "-" where a side or a parameter is missing) of the layout's
        device, then of the schematic's
    @@LVS log LAYOUT SEVERITY MESSAGE
        one line per error (E) or warning (W) in that pair's log in the
        report (info entries are left out): the kit's deck writes its strict port check
        (flag_missing_ports) there, "Port mismatch 'D' vs. 'E'", on a pair
        that the comparison itself matched.  KLayout's Python API gives no
        access to these entries, so they are read from the report's text
        (its cross-reference section, "Z(", one "X(" per pair, "M(" per
        entry)
then "@@LVS verdict MATCH" when every pair is Match with no error in its
log and the top cell is among them, else "@@LVS verdict MISMATCH".  A report that KLayout cannot
read, one without a cross-reference or without any circuit pair exits 2
with the reason: the check then fails (it never turns an unread report
into a pass).
"""
import re
import sys

import klayout.db as kdb

XREF = kdb.NetlistCrossReference
NAMES = {
    XREF.Match: "Match",
    XREF.MatchWithWarning: "MatchWithWarning",
    XREF.Mismatch: "Mismatch",
    XREF.NoMatch: "NoMatch",
    XREF.Skipped: "Skipped",
    XREF.None_: "None",
}


def name_of(obj):
    if obj is None:
        return "-"
    name = obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name
    return name if name else "-"


def param(dev, pname):
    """W or L of a device in um, or "-" when its class has no such one."""
    for p in dev.device_class().parameter_definitions():
        if p.name == pname:
            return "%.9g" % dev.parameter(p.id())
    return "-"


def device_words(dev):
    if dev is None:
        return ["-", "-", "-", "-"]
    return [name_of(dev), dev.device_class().name, param(dev, "W"), param(dev, "L")]


def log_entries(path):
    """{layout circuit name: [(severity, message), ...]} from the
    cross-reference section of a .lvsdb text."""
    entries = {}
    with open(path, "r", errors="replace") as f:
        lines = f.read().split("\n")
    inxref = False
    circuit = None
    for line in lines:
        if line == "Z(":
            inxref = True
            continue
        if not inxref:
            continue
        m = re.match(r"^ X\((\S+) (\S+)", line)
        if m:
            circuit = m.group(1)
            continue
        m = re.match(r"^\s+M\(([EWI])\b.*\bB\('((?:[^'\\]|\\.)*)'\)", line)
        if m and circuit is not None and m.group(1) in "EW":
            msg = re.sub(r"\\(.)", r"\1", m.group(2))
            entries.setdefault(circuit, []).append((m.group(1), " ".join(msg.split())))
    return entries


def main(argv):
    if len(argv) != 3:
        print("usage: lvs_verdict.py REPORT.lvsdb TOPCELL", file=sys.stderr)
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
    logs = log_entries(path)
    pairs = 0
    good = 0
    errors = 0
    top_seen = False
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        an, bn = name_of(a), name_of(b)
        status = NAMES.get(cp.status(), "Unknown")
        print("@@LVS pair %s %s %s" % (an, bn, status))
        bad_dev = [dp for dp in xref.each_device_pair(cp) if dp.status() != XREF.Match]
        bad_net = [np for np in xref.each_net_pair(cp) if np.status() != XREF.Match]
        bad_pin = [pp for pp in xref.each_pin_pair(cp) if pp.status() != XREF.Match]
        print("@@LVS counts %s %d %d %d" % (an, len(bad_dev), len(bad_net), len(bad_pin)))
        for dp in bad_dev:
            words = [an, NAMES.get(dp.status(), "Unknown")]
            words += device_words(dp.first()) + device_words(dp.second())
            print("@@LVS device " + " ".join(words))
        for sev, msg in logs.get(an, []):
            print("@@LVS log %s %s %s" % (an, sev, msg))
            if sev == "E":
                errors += 1
        pairs += 1
        if status == "Match":
            good += 1
        if an.lower() == top.lower() and bn.lower() == top.lower():
            top_seen = True
    if pairs == 0:
        print("%s has no circuit pair" % path, file=sys.stderr)
        return 2
    ok = good == pairs and top_seen and errors == 0
    print("@@LVS verdict %s" % ("MATCH" if ok else "MISMATCH"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
