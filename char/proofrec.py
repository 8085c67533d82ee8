#!/usr/bin/env python3
"""The record of the proof that a characterization's setup, hold and pulse
width figures are finished (eslice specification, section 9;
docs/characterization.md, section 6).

A proving run (char/eslice_char.py, the default) simulates, after its
searches, every probe that proves a figure finished, at the normal
settings, judged at the judging time and at twice it, and again with every
largest step halved, and stops unless each gives the outcome the search
implies.  It writes what it simulated here, one record per corner:

    {"cell": ..., "corner": ..., "probes": [
        {"figure": "typ setup rise_constraint of D (D slew ..., E slew ...)",
         "value_ns": the figure written, "probe_ns": the probe's offset or
         width, "must": "pass" or "fail",
         "normal": ..., "judge_doubled": ..., "step_halved": ... (outcomes),
         "passes": [three booleans: whether each outcome passes]}, ...]}

A run that reads a record (--proof-record) simulates no proving probe; it
computes the probes its own figures call for (the demand) and stops unless
the record holds exactly those probes, each at the same figure, whose
every outcome passes or fails as the probe must.  Since the probes lie at
fixed grid steps from each figure, a figure that differs from the one the
record proved by any amount finds no probe there.

    python3 char/proofrec.py DEMAND.json RECORD.json CELL CORNER

checks a demand written by such a run against a record (for the tests);
it prints "covered N probes" or "FAILED: ..." and exits 1 on a failure.
"""
import json
import math
import sys

SETTINGS = ("normal", "judge_doubled", "step_halved")

# Offsets and figures are compared to this (ns): the record holds the
# floats the proving run computed, written and read back exactly, so any
# difference at all is another figure.
TOL_NS = 1e-9


class RecordError(Exception):
    pass


def demand(groups):
    """The proving probes of every figure of these searches:
    [{figure, value_ns, probe_ns, must}]."""
    out = []
    for group in groups:
        for s in group:
            for xs, expects in s.verify_probes():
                for i, x in enumerate(xs):
                    if x is None:
                        continue
                    for fig, ok in expects[i]:
                        out.append({"figure": s.name(i, fig), "value_ns": s.value(i, fig),
                                    "probe_ns": x / 1e-9, "must": "pass" if ok else "fail"})
    return out


def write(path, cell, corner, probes):
    """The record as JSON, one probe to a line."""
    with open(path, "w") as fh:
        fh.write('{"cell": %s, "corner": %s, "probes": [\n' % (json.dumps(cell), json.dumps(corner)))
        fh.write(",\n".join(json.dumps(p, sort_keys=True) for p in probes))
        fh.write("\n]}\n")


def _num(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def load(path, cell, corner):
    """The probes of the record at path, checked for form; any fault is a
    RecordError naming the file."""
    try:
        with open(path) as fh:
            r = json.load(fh)
    except OSError as e:
        raise RecordError("no proof record %s (%s)" % (path, e.strerror))
    except ValueError as e:
        raise RecordError("the proof record %s is not JSON (%s)" % (path, e))
    if not isinstance(r, dict) or sorted(r) != ["cell", "corner", "probes"]:
        raise RecordError("the proof record %s does not hold cell, corner and probes alone" % path)
    if r["cell"] != cell or r["corner"] != corner:
        raise RecordError("the proof record %s is of %s %s, not of %s %s"
                          % (path, r["cell"], r["corner"], cell, corner))
    probes = r["probes"]
    if not isinstance(probes, list) or not probes:
        raise RecordError("the proof record %s holds no probe" % path)
    keys = sorted(("figure", "value_ns", "probe_ns", "must", "passes") + SETTINGS)
    seen = set()
    for n, p in enumerate(probes):
        if not isinstance(p, dict) or sorted(p) != keys:
            raise RecordError("the proof record %s: probe %d does not hold %s"
                              % (path, n, ", ".join(keys)))
        if not isinstance(p["figure"], str) or not p["figure"].strip():
            raise RecordError("the proof record %s: probe %d names no figure" % (path, n))
        if not (_num(p["value_ns"]) and _num(p["probe_ns"])):
            raise RecordError("the proof record %s: probe %d of %s: a value or offset is not a"
                              " finite number" % (path, n, p["figure"]))
        if p["must"] not in ("pass", "fail"):
            raise RecordError("the proof record %s: probe %d of %s: must is %r, not pass or fail"
                              % (path, n, p["figure"], p["must"]))
        ps = p["passes"]
        if not (isinstance(ps, list) and len(ps) == len(SETTINGS)
                and all(isinstance(b, bool) for b in ps)):
            raise RecordError("the proof record %s: probe %d of %s: passes is not three booleans"
                              % (path, n, p["figure"]))
        key = (p["figure"], p["must"], round(p["probe_ns"] / TOL_NS))
        if key in seen:
            raise RecordError("the proof record %s: probe %d of %s is there twice"
                              % (path, n, p["figure"]))
        seen.add(key)
    return probes


def verify(need, probes, path):
    """Raise RecordError unless the record's probes are exactly the demand
    need, each at the same figure and with every outcome as it must be.
    Returns the number of probes covered."""
    for d in need:
        cand = [p for p in probes if p["figure"] == d["figure"] and p["must"] == d["must"]
                and abs(p["probe_ns"] - d["probe_ns"]) <= TOL_NS]
        if len(cand) != 1:
            raise RecordError(
                "%s = %.4f ns is not proved finished: the proof record %s holds no probe that"
                " must %s at %.6f ns (it proved another figure, or none; a proving run of"
                " eslice::views makes the record)"
                % (d["figure"], d["value_ns"], path, d["must"], d["probe_ns"]))
        p = cand[0]
        if abs(p["value_ns"] - d["value_ns"]) > TOL_NS:
            raise RecordError("%s = %.4f ns is not proved finished: the proof record %s proved"
                              " %.4f ns" % (d["figure"], d["value_ns"], path, p["value_ns"]))
        want = d["must"] == "pass"
        for k, got in zip(SETTINGS, p["passes"]):
            if got != want:
                raise RecordError(
                    "%s = %.4f ns is not finished (eslice specification, section 9): in the"
                    " proof record %s, the probe at %.6f ns %s %s (%s), where it must %s"
                    % (d["figure"], d["value_ns"], path, d["probe_ns"],
                       "passes" if got else "fails", k.replace("_", " "), p[k], d["must"]))
    if len(probes) != len(need):
        raise RecordError("the proof record %s holds %d probes; the figures of this run call"
                          " for %d" % (path, len(probes), len(need)))
    return len(need)


def main(argv):
    if len(argv) != 4:
        print("usage: proofrec.py DEMAND.json RECORD.json CELL CORNER", file=sys.stderr)
        return 2
    dpath, rpath, cell, corner = argv
    try:
        try:
            with open(dpath) as fh:
                need = json.load(fh)
        except (OSError, ValueError) as e:
            raise RecordError("no readable demand %s (%s)" % (dpath, e))
        if not isinstance(need, list) or not need:
            raise RecordError("the demand %s holds no probe" % dpath)
        n = verify(need, load(rpath, cell, corner), rpath)
    except RecordError as e:
        print("FAILED: %s" % e)
        return 1
    print("covered %d probes" % n)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
