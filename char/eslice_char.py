#!/usr/bin/env python3
"""eslice characterizer: Liberty files of a latch cell from its netlist.

    python3 char/eslice_char.py --desc char/cells/dice_latch.json \\
        --netlist build/dice_latch/ext/dice_latch.spice \\
        --outdir OUT --workdir WORK [--corners typ,slow] [--area UM2] \\
        [--source TEXT]

Writes OUT/<cell>_typ_1p20V_25C.lib and OUT/<cell>_slow_1p08V_125C.lib
(eslice specification, sections 6 and 9).  ngspice runs in batch, one
thread per run, at most two runs at once; searches use a fixed count of
bisection steps.  Any ngspice error, missing measurement or non-finite
number stops the run with exit status 1 and writes no Liberty file.

The cell is described by a small JSON file (char/cells/<cell>.json): its
enable, supplies, and bits (one D and one Q pin each), and buses.
"""
import argparse
import json
import os
import re
import sys
import textwrap
import threading
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bench  # noqa: E402
import chardefs  # noqa: E402
import experiments  # noqa: E402
import libwrite  # noqa: E402
import ngrun  # noqa: E402


def run_round(ctx, groups, with_refs):
    """One round of every search of a corner (round 0: both bracket ends
    and the setup references), whole groups spread over MAX_PROCS decks.
    Returns False when no search had a step left."""
    glist = []
    if with_refs:
        glist.append([lambda b, di=di, v1=v1: ctx.ref_phase(b, di, v1)
                      for di in range(len(ctx.slews)) for v1 in (1, 0)])
    pending = []
    for group in groups:
        # probe p of every search of the group, in group order, so that D
        # alternates from phase to phase
        per = [(s, s.probes()) for s in group]
        nprobe = max(len(p) for _, p in per)
        items = []
        for p in range(nprobe):
            for s, probes in per:
                if p < len(probes):
                    sink = []
                    items.append(lambda b, s=s, xs=probes[p], sink=sink: s.phase(b, xs, sink))
                    pending.append((s, p, probes, sink))
        if items:
            glist.append(items)
    if not pending:
        return False
    nparts = chardefs.MAX_PROCS
    benches = [bench.Bench(ctx, "searches, part %d" % (k + 1),
                           [ctx.loads[chardefs.CONSTRAINT_LOAD_POS]],
                           chardefs.TMAX_SEARCH_NS)
               for k in range(nparts)]
    for items in glist:
        b = min(benches, key=lambda x: x.t)
        for it in items:
            it(b)
    jobs = [ctx.job(b) for b in benches if b.evals]
    ngrun.run_all([j for j, _, _ in jobs])
    evaluate(ctx, [(b, out) for _, b, out in jobs])
    done = {}
    for s, p, probes, sink in pending:
        if len(sink) != 1:
            raise experiments.CharError("a probe of %s %s was not evaluated" % (s.kind, s.key))
        done.setdefault(id(s), (s, probes, {}))[2][p] = sink[0]
    for s, probes, flags in done.values():
        s.update(probes, [flags[p] for p in range(len(probes))])
    return True


def evaluate(ctx, pairs):
    loaded = []
    for b, out in pairs:
        t, cols = experiments.edges.read_wrdata(os.path.join(ctx.dir, out))
        if abs(t[-1] - b.tstop) > 1e-3 * b.tstop:
            raise experiments.CharError("%s: run ended at %.4g s, not %.4g s"
                                        % (out, t[-1], b.tstop))
        loaded.append((b, t, cols))
    for prio in (0, 1):
        for b, t, cols in loaded:
            for p, fn in b.evals:
                if p == prio:
                    fn(t, cols)


def characterize(cell, cname, workdir, slews, loads):
    ctx = experiments.Corner(cell, cname, workdir, slews, loads)
    ctx.run_shape()
    groups = ctx.searches()
    # Stage 1: delay tables, pin capacitance, leakage (all independent).
    stage = [ctx.job(ctx.delay_bench(si)) for si in range(len(slews))]
    stage.append(ctx.job(ctx.pincap_bench()))
    leakjob, states, leakout = ctx.leak_job()
    ngrun.run_all([j for j, _, _ in stage] + [leakjob])
    evaluate(ctx, [(b, out) for _, b, out in stage])
    ctx.leak_evaluate(states, leakout)
    # Stage 2: searches, bracket ends then a fixed count of bisection steps.
    run_round(ctx, groups, True)
    while run_round(ctx, groups, False):
        pass
    res = ctx.res
    n = len(slews)
    searches = [s for g in groups for s in g]
    for s in searches:
        vals = s.result()
        if s.kind in ("setup", "hold"):
            di, ei, v1 = s.key
            for i, v in enumerate(vals):
                res[s.kind].setdefault(i, {}).setdefault(v1, {})[(di, ei)] = v
    for ei in range(n):
        per = [s.result()[0] for s in searches if s.kind == "mpw" and s.key[0] == ei]
        if len(per) != 2:
            raise experiments.CharError("min pulse width at slew %d: %d searches" % (ei, len(per)))
        res["mpw_each"][ei] = {s.key[1]: s.result()[0]
                               for s in searches if s.kind == "mpw" and s.key[0] == ei}
        res["mpw"][ei] = experiments.mpw_value(per)
    return ctx


def header_text(cell, cname, slews, loads, source):
    """The comment at the head of the Liberty file: what was simulated and
    how each figure was defined."""
    c = chardefs.CORNERS[cname]
    kit_slews, kit_loads = chardefs.kit_indices()
    sa = chardefs.SAMPLE_AFTER[cname]
    cf = 100 * chardefs.CLOSED_FRAC
    sf = 100 * chardefs.SETTLE_FRAC

    def fmt(xs):
        return ", ".join("%g" % x for x in xs)

    paras = [
        "%s, %s corner: %s, %.2f V, %g C (eslice specification, section 9). "
        "Written by the eslice characterizer (char/eslice_char.py, ngspice in "
        "batch) from %s." % (cell.name, cname, c["model"], c["vdd"], c["temp"], source),
        "Thresholds as the kit's: delay at 50 % of input and output, slew "
        "20 %-80 %, slew_derate_from_library 1.",
        "Axes: a subset of the kit's own indices (template %s of the kit's typ "
        "Liberty): input slews %s ns (kit positions %s of %d); loads %s pF (kit "
        "positions %s of %d).  Setup and hold tables: index_1 the D slew, "
        "index_2 the E slew, the same values; min_pulse_width: the E slew; "
        "%g pF on every output for these."
        % (chardefs.KIT_TEMPLATE, fmt(slews),
           ", ".join(str(i + 1) for i in chardefs.SLEW_PICK), len(kit_slews),
           fmt(loads), ", ".join(str(i + 1) for i in chardefs.LOAD_PICK),
           len(kit_loads), loads[chardefs.CONSTRAINT_LOAD_POS]),
        "Input edges: the output edge of an inverter (0.74/1.12 um, fast input, "
        "50 fF load), scaled so that its 20 %-80 % time equals the index "
        "(char/edges.py).",
        "Arcs: D->Q with E held high; E->Q as E rises with D already at the "
        "new value.  Multi-bit cells: every bit is driven alike and measured "
        "on its own pins.",
        "Setup and hold (D against the falling E, D's 50 %% point to E's): the "
        "sample time is %g ns after E has fallen below %g %% and D has passed "
        "%g %% of its swing.  Setup passes when Q is within %g %% of the new "
        "rail at the sample time and Q's 50 %% point follows D's by at most "
        "%g x the D->Q delay with E held open (same slews and load).  Hold "
        "passes when Q never crosses 50 %% toward the new value and is within "
        "%g %% of the old rail at the sample time.  min_pulse_width of E high "
        "(50 %% to 50 %%): Q within %g %% of the new rail %g ns after the "
        "pulse has fallen below %g %%, for both data values (the greater width "
        "is written)."
        % (sa, cf, 100 - cf, sf, chardefs.PUSHOUT, sf, sf, sa, cf),
        "Each setup, hold and width is the passing end of a bracket whose ends "
        "were simulated (low end fails, high end passes), then halved a fixed "
        "number of times set by the bracket width, until it was under %g ps "
        "or %g %% of the larger input slew, whichever is larger."
        % (chardefs.RESOLUTION_NS * 1e3, chardefs.RESOLUTION_REL * 100),
        "Pin capacitance: the charge drawn on %g ns edges, divided by the "
        "supply; rise and fall are the greatest over the states tried, "
        "capacitance their mean.  Leakage: DC supply power per state; "
        "cell_leakage_power is their mean.  Not characterized: internal power, "
        "wire loads." % slews[chardefs.PINCAP_SLEW_POS],
        "Size: 3 x 3 tables (a subset of the kit's 7 x 7 and 4 x 4) and the "
        "search resolution above are chosen so that one cell at both corners "
        "runs within 4 minutes on 2 cores (ngspice, one thread per run, two "
        "runs at once).",
    ]
    out = []
    for p in paras:
        # a number and its unit stay on one line
        p = re.sub(r" (?=(%|ns\b|pF\b|ps\b|fF\b|um\b|V\b|C\b|x\b))", "\0", p)
        out += [l.replace("\0", " ") for l in textwrap.wrap(p, 74, break_on_hyphens=False)]
        out.append("")
    return "\n".join(out[:-1])


def plain(x):
    """Results with tuple keys made JSON-friendly (a record of the run)."""
    if isinstance(x, dict):
        return {str(k): plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [plain(v) for v in x]
    return x


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--desc", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--outdir", required=True)
    ap.add_argument("--workdir", required=True)
    ap.add_argument("--corners", default=",".join(chardefs.CORNER_ORDER))
    ap.add_argument("--area", type=float, default=None)
    ap.add_argument("--source", default=None,
                    help="how the netlist is named in the Liberty header")
    a = ap.parse_args(argv)
    t_start = time.time()
    try:
        with open(a.desc) as fh:
            desc = json.load(fh)
        cell = bench.Cell(desc, a.netlist)
        corners = [x for x in a.corners.split(",") if x]
        for cn in corners:
            if cn not in chardefs.CORNERS:
                raise RuntimeError("unknown corner %s" % cn)
        slews, loads = chardefs.axes()
        os.makedirs(a.workdir, exist_ok=True)
        results = {}
        errors = []

        def worker(cn):
            try:
                results[cn] = characterize(cell, cn, a.workdir, slews, loads)
            except Exception as e:  # noqa: BLE001 - reported below
                errors.append((cn, e))
                ngrun.abort.set()

        threads = [threading.Thread(target=worker, args=(cn,)) for cn in corners]
        for th in threads:
            th.start()
        for th in threads:
            th.join()
        if errors:
            first = [x for x in errors if not isinstance(x[1], ngrun.Aborted)] or errors
            cn, e = first[0]
            raise RuntimeError("%s corner: %s" % (cn, e))
        os.makedirs(a.outdir, exist_ok=True)
        source = a.source or os.path.basename(a.netlist)
        texts = {}
        for cn in corners:
            ctx = results[cn]
            texts[cn] = libwrite.write(
                os.path.join(a.workdir, "%s_%s.lib" % (cell.name, chardefs.CORNERS[cn]["tag"])),
                cell, cn, slews, loads, ctx.res, header_text(cell, cn, slews, loads, source),
                a.area)
            with open(os.path.join(a.workdir, "%s_%s.json" % (cell.name, cn)), "w") as fh:
                json.dump(plain(ctx.res), fh, indent=1)
        # Only now, with every corner complete, do the Liberty files appear.
        for cn in corners:
            name = "%s_%s.lib" % (cell.name, chardefs.CORNERS[cn]["tag"])
            with open(os.path.join(a.outdir, name), "w") as fh:
                fh.write(texts[cn])
        print("eslice_char: %s %s: %d ngspice runs, %.1f s"
              % (cell.name, ",".join(corners), ngrun.runs(), time.time() - t_start))
        return 0
    except Exception as e:  # noqa: BLE001 - every failure exits 1
        print("eslice_char: FAILED: %s" % e, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
