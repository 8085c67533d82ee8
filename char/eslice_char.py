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
enable, supplies, bits (one D and one Q pin each, and an inverted output
Q_N where the cell has one), buses, and inputs tied to a supply.

docs/characterization.md defines every Liberty entry and how it is
measured.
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
import proofrec  # noqa: E402


def spread(benches, glist):
    """Whole groups of phase builders onto the shortest bench each."""
    for items in glist:
        b = min(benches, key=lambda x: x.t)
        for it in items:
            it(b)


def run_benches(ctx, benches):
    jobs = [ctx.job(b) for b in benches if b.evals]
    ngrun.run_all([j for j, _, _ in jobs])
    evaluate(ctx, [(b, out) for _, b, out in jobs])


def run_round(ctx, groups):
    """One round of every search of a corner (round 0: the bracket ends),
    whole groups spread over MAX_PROCS decks.  Returns False when no
    search had a step left."""
    pending = []
    glist = []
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
    benches = [bench.Bench(ctx, "searches, part %d" % (k + 1), [{}], chardefs.TMAX_SEARCH_NS)
               for k in range(chardefs.MAX_PROCS)]
    spread(benches, glist)
    run_benches(ctx, benches)
    done = {}
    for s, p, probes, sink in pending:
        if len(sink) != 1:
            raise experiments.CharError("a probe of %s %s was not evaluated" % (s.kind, s.key))
        done.setdefault(id(s), (s, probes, {}))[2][p] = sink[0][0]
    for s, probes, outs in done.values():
        s.update(probes, [outs[p] for p in range(len(probes))])
    return True


def prove_finished(ctx, groups):
    """Every figure of every search proved finished (eslice specification,
    section 9; docs/characterization.md, section 6): its proving probes
    (just outside the band of FINISHED_NS on each side, on the search's
    grid) simulated at the normal settings and judged both at the judging
    time and at FINISHED_JUDGE times it, and simulated again in decks of
    their own with every largest step times FINISHED_STEP.  Any outcome
    other than the one the search implies fails the run.  Returns the
    number of figures and of probes."""
    normal = [bench.Bench(ctx, "finished, part %d" % (k + 1), [{}], chardefs.TMAX_SEARCH_NS)
              for k in range(chardefs.MAX_PROCS)]
    half = [bench.Bench(ctx, "finished at half step, part %d" % (k + 1), [{}],
                        chardefs.TMAX_SEARCH_NS * chardefs.FINISHED_STEP)
            for k in range(chardefs.MAX_PROCS)]
    checks = []
    gn, gh = [], []
    for group in groups:
        per = [(s, s.verify_probes()) for s in group]
        itn, ith = [], []
        for p in range(max(len(v) for _, v in per)):
            for s, phases in per:
                if p >= len(phases):
                    continue
                xs, expects = phases[p]
                sn, sh = [], []
                itn.append(lambda b, s=s, xs=xs, sink=sn:
                           s.phase(b, xs, sink, (1.0, chardefs.FINISHED_JUDGE)))
                ith.append(lambda b, s=s, xs=xs, sink=sh: s.phase(b, xs, sink))
                checks.append((s, xs, expects, sn, sh))
        gn.append(itn)
        gh.append(ith)
    spread(normal, gn)
    spread(half, gh)
    run_benches(ctx, normal + half)
    for s, xs, expects, sn, sh in checks:
        if len(sn) != 1 or len(sh) != 1:
            raise experiments.CharError("a proving probe of %s %s was not evaluated"
                                        % (s.kind, s.key))
        s.check(xs, expects, sn[0][0], "at the normal settings")
        s.check(xs, expects, sn[0][1], "with the judging time doubled")
        s.check(xs, expects, sh[0][0], "with every largest step halved")
        # the record of the proof: per bit, the probe, what it must give and
        # what it gave at the normal settings, judged at twice the judging
        # time, and at half the largest step
        for i, x in enumerate(xs):
            if x is None:
                continue
            for fig, ok in expects[i]:
                outs = (sn[0][0][i], sn[0][1][i], sh[0][0][i])
                ctx.res["proofs"].append({
                    "figure": s.name(i, fig), "value_ns": s.value(i, fig),
                    "probe_ns": x / experiments.NS, "must": "pass" if ok else "fail",
                    "normal": outs[0], "judge_doubled": outs[1], "step_halved": outs[2],
                    "passes": [s.passes(fig, o) for o in outs]})
    nfig = sum(2 * s.n if s.kind == "constraint" else 1 for g in groups for s in g)
    return nfig, len(checks)


def load_run(ctx, b, out):
    t, cols = experiments.edges.read_wrdata(os.path.join(ctx.dir, out))
    if abs(t[-1] - b.tstop) > 1e-3 * b.tstop:
        raise experiments.CharError("%s: run ended at %.4g s, not %.4g s"
                                    % (out, t[-1], b.tstop))
    return t, cols


def evaluate(ctx, pairs):
    loaded = []
    for b, out in pairs:
        t, cols = load_run(ctx, b, out)
        loaded.append((b, t, cols))
    for prio in (0, 1):
        for b, t, cols in loaded:
            for p, fn in b.evals:
                if p == prio:
                    fn(t, cols)


def proof_record_path(where, cell, cname):
    return os.path.join(where, "%s_%s_proofs.json" % (cell.name, chardefs.CORNERS[cname]["tag"]))


def read_proofs(ctx, groups, where):
    """Instead of simulating the proving probes: the probes this run's
    figures call for, each found in the proof record of a proving run
    (in the folder where) with every outcome as it must be, or the run
    stops (char/proofrec.py).  The demand is written to the corner's
    folder.  Returns the number of figures and of probes."""
    need = proofrec.demand(groups)
    with open(os.path.join(ctx.dir, "proof_demand.json"), "w") as fh:
        json.dump(need, fh, indent=0)
    path = proof_record_path(where, ctx.cell, ctx.cname)
    try:
        probes = proofrec.load(path, ctx.cell.name, ctx.cname)
        nprobe = proofrec.verify(need, probes, path)
    except proofrec.RecordError as e:
        raise experiments.CharError(str(e))
    ctx.res["proofs"] = probes
    nfig = sum(2 * s.n if s.kind == "constraint" else 1 for g in groups for s in g)
    return nfig, nprobe


def characterize(cell, cname, workdir, axes, judge_scale=1.0, step_scale=1.0, only=None,
                 proof_record=None):
    """Every measurement of one corner (only="constraints": the shape and
    the searches alone, for the tests of their stability; proof_record: a
    folder of proof records read instead of simulating the proofs)."""
    ctx = experiments.Corner(cell, cname, workdir, axes, judge_scale, step_scale)
    ctx.run_shape()
    groups = ctx.searches()
    if only != "constraints":
        # Stage 1: delay tables with output-arc power, pin capacitance
        # with input-pin power, leakage (all independent).
        # The delay decks run twice: the first run finds every output edge,
        # the second, with the step tied to those edges, is measured.
        first = [ctx.job(ctx.delay_bench(si, li))
                 for si in range(len(ctx.slews)) for li in range(len(ctx.loads))]
        stage = [ctx.job(ctx.pin_bench(si)) for si in range(len(ctx.slews))]
        leakjob, states, leakout = ctx.leak_job()
        ngrun.run_all([j for j, _, _ in first + stage] + [leakjob])
        second = []
        measured = []
        for _, b, out in first:
            t, cols = load_run(ctx, b, out)
            b.windows = ctx.step_windows(b, t, cols)
            if b.windows:
                second.append(ctx.job(b))
            else:
                # no output edge faster than ten largest steps: the first
                # run is the one a second run would repeat
                measured.append((b, out))
        ngrun.run_all([j for j, _, _ in second])
        # leakage first: the energies take out the static power of each state
        ctx.leak_evaluate(states, leakout)
        evaluate(ctx, measured + [(b, out) for _, b, out in second + stage])
    # Stage 2: searches, bracket ends then a fixed count of bisection rounds,
    # then the proof that every figure found is finished: simulated, or
    # read from the record of the proving run that made these figures.
    while run_round(ctx, groups):
        pass
    if proof_record is None:
        ctx.finished = prove_finished(ctx, groups)
    else:
        ctx.finished = read_proofs(ctx, groups, proof_record)
    res = ctx.res
    n = len(ctx.cslews)
    searches = [s for g in groups for s in g]
    for s in searches:
        if s.kind == "constraint":
            di, ei, v1 = s.key
            setup, hold = s.result()
            for i in range(len(setup)):
                res["setup"].setdefault(i, {}).setdefault(v1, {})[(di, ei)] = setup[i]
                res["hold"].setdefault(i, {}).setdefault(v1, {})[(di, ei)] = hold[i]
    for ei in range(n):
        each = {s.key[1]: s.result() for s in searches if s.kind == "mpw" and s.key[0] == ei}
        if sorted(each) != [0, 1]:
            raise experiments.CharError("min pulse width at slew %d: searches %s"
                                        % (ei, sorted(each)))
        res["mpw_each"][ei] = each
        res["mpw"][ei] = experiments.mpw_value([each[1], each[0]])
    return ctx


def header_text(cell, cname, axes, source, judge_scale=1.0, step_scale=1.0):
    """The comment at the head of the Liberty file: what was simulated and
    how each figure was defined (docs/characterization.md in full)."""
    c = chardefs.CORNERS[cname]
    slews, loads, cslews = axes
    kit_slews, kit_loads = chardefs.kit_indices()
    J = chardefs.JUDGE_NS[cname] * judge_scale
    cf = 100 * chardefs.CLOSED_FRAC
    sf = 100 * chardefs.SETTLE_FRAC

    def fmt(xs):
        return ", ".join("%g" % x for x in xs)

    paras = [
        "%s, %s corner: %s, %.2f V, %g C (eslice specification, section 9). "
        "Written by the eslice characterizer (char/eslice_char.py, ngspice in "
        "batch) from %s.  docs/characterization.md defines every entry and "
        "how it is measured." % (cell.name, cname, c["model"], c["vdd"], c["temp"], source),
        "Thresholds as the kit's: delay at 50 % of input and output, slew "
        "20 %-80 %, slew_derate_from_library 1.",
        "Axes, subsets of the kit's own indices holding the least and the "
        "greatest of each: input slews %s ns (kit %s positions %s of %d); "
        "loads %s pF (positions %s of %d); setup, hold and min_pulse_width on "
        "the kit's %s index %s ns (index_1 the D slew, index_2 the E slew); "
        "%g pF on every output for these, the pin capacitance and the "
        "input-pin power."
        % (fmt(slews), chardefs.KIT_TEMPLATE,
           ", ".join(str(i + 1) for i in chardefs.SLEW_PICK), len(kit_slews),
           fmt(loads), ", ".join(str(i + 1) for i in chardefs.LOAD_PICK),
           len(kit_loads), chardefs.KIT_CONSTRAINT_TEMPLATE, fmt(cslews),
           loads[chardefs.CONSTRAINT_LOAD_POS]),
        "Input edges: the output edge of an inverter (0.74/1.12 um, fast input, "
        "50 fF load), thinned to within %g %% of the swing (%g %% in the "
        "tails) and scaled so that its 20 %%-80 %% time equals the index "
        "(char/edges.py); the edges of a min_pulse_width pulse are linear "
        "ramps (0 to 100 %% in the slew / 0.6)."
        % (100 * experiments.edges.THIN_TOL, 100 * experiments.edges.THIN_TOL_TAIL),
        "Arcs: D->Q with E held high; E->Q as E rises with D already at the "
        "new value.  Multi-bit cells: every bit is driven alike and measured "
        "on its own pins.  Every measured event starts, and every delay "
        "event ends, with each output within %g %% of VDD of its rail."
        % (100 * chardefs.RAIL_FRAC),
        "Setup and hold (D's 50 %% point against the falling E's) are judged "
        "on the state the cell settles in, %g ns after E has fallen below %g %% "
        "and D has passed %g %% of its swing: every output within %g %% of a "
        "rail (else neither passes).  Setup: the earliest-closing E at which the "
        "cell settles in the new value.  Hold: the latest D edge after which "
        "the cell settles in the old value with Q never crossing 50 %% toward "
        "the new one.  Each probe follows the same close and re-open of E.  "
        "min_pulse_width of E high (50 %% to 50 %%): the narrowest pulse of "
        "linear ramps that reaches full swing at the pin (the rising ramp at "
        "VDD when the falling one starts) and after which the cell settles in "
        "the new value, judged the same way, for both data values (the "
        "greater is written)."
        % (J, cf, 100 - cf, sf),
        "Each is the end of a bisection bracket on its safe side: ends "
        "simulated first, then a fixed count of halvings until it is under "
        "%g ps.  Largest time step: %g ps in these searches, %g ps in the "
        "delay and power runs (a tenth of the output's 20 %%-80 %% time "
        "near each output edge), %g ps in the pin runs; the PWL vertices of "
        "each input edge are breakpoints; trapezoidal integration.  Every "
        "figure is proved finished: the probes just outside %g ps on each "
        "side give the outcomes of the search with the judging time doubled "
        "and with every largest step halved, simulated by a proving run "
        "(eslice::views) and kept in its proof record (views/proofs); a run "
        "that reads the record instead stops unless it holds exactly the "
        "probes of the figures that run found."
        % (chardefs.RESOLUTION_NS * 1e3, chardefs.TMAX_SEARCH_NS * 1e3 * step_scale,
           chardefs.TMAX_NS * 1e3 * step_scale, chardefs.TMAX_PIN_NS * 1e3 * step_scale,
           chardefs.FINISHED_NS * 1e3),
        "Internal power (pJ per transition): the energy the supply delivers "
        "from the start of the input edge until the cell has settled, less "
        "what it delivers into the loads (C V^2 of an output that rises) and "
        "less the static power over that window; split equally among the "
        "outputs that switch.  "
        "Input pins: the same for edges that switch no output, per state "
        "(when).",
        "Pin capacitance: the charge the pin's source delivers from the start "
        "of its edge to its 50 % point, over half the swing, at every input "
        "slew and state; rise_capacitance the greatest of the rising edges, "
        "fall_capacitance the least of the falling edges, each range least "
        "to greatest, capacitance the mean of rise and fall.  Leakage per "
        "state: the DC power delivered by every source (the supply and each "
        "input at its level); cell_leakage_power the mean.  Not "
        "characterized: wire loads.",
    ]
    out = []
    for p in paras:
        # a number and its unit stay on one line
        p = re.sub(r" (?=(%|ns\b|pF\b|ps\b|fF\b|um\b|V\b|C\b|x\b|pJ\b))", "\0", p)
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
    ap.add_argument("--judge-scale", type=float, default=1.0,
                    help="multiplies the judging time (stability test: 2)")
    ap.add_argument("--step-scale", type=float, default=1.0,
                    help="multiplies the largest time steps (stability test: 0.5)")
    ap.add_argument("--only", choices=("constraints",), default=None,
                    help="run the searches alone and write their record, no Liberty")
    ap.add_argument("--proof-record", default=None,
                    help="a folder of proof records (<cell>_<tag>_proofs.json) of a proving"
                         " run: read them instead of simulating the proofs")
    a = ap.parse_args(argv)
    t_start = time.time()
    try:
        if not (a.judge_scale > 0 and a.step_scale > 0):
            raise RuntimeError("--judge-scale and --step-scale must be positive")
        with open(a.desc) as fh:
            desc = json.load(fh)
        cell = bench.Cell(desc, a.netlist)
        corners = [x for x in a.corners.split(",") if x]
        for cn in corners:
            if cn not in chardefs.CORNERS:
                raise RuntimeError("unknown corner %s" % cn)
        axes = chardefs.axes()
        os.makedirs(a.workdir, exist_ok=True)
        results = {}
        errors = []

        def worker(cn):
            try:
                results[cn] = characterize(cell, cn, a.workdir, axes, a.judge_scale,
                                           a.step_scale, a.only, a.proof_record)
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
            with open(os.path.join(a.workdir, "%s_%s.json" % (cell.name, cn)), "w") as fh:
                json.dump(plain(ctx.res), fh, indent=1)
            if a.only:
                continue
            texts[cn] = libwrite.write(
                os.path.join(a.workdir, "%s_%s.lib" % (cell.name, chardefs.CORNERS[cn]["tag"])),
                cell, cn, axes, ctx.res,
                header_text(cell, cn, axes, source, a.judge_scale, a.step_scale), a.area)
        if a.only:
            # the record of the searches: setup, hold and width per corner
            with open(os.path.join(a.outdir, "%s_constraints.json" % cell.name), "w") as fh:
                json.dump({cn: plain({k: results[cn].res[k]
                                      for k in ("setup", "hold", "mpw", "mpw_each", "proofs")})
                           for cn in corners}, fh, indent=1, sort_keys=True)
        # Only now, with every corner complete, do the Liberty files (and,
        # from a proving run, the proof records) appear.
        for cn in texts:
            name = "%s_%s.lib" % (cell.name, chardefs.CORNERS[cn]["tag"])
            with open(os.path.join(a.outdir, name), "w") as fh:
                fh.write(texts[cn])
            if a.proof_record is None:
                proofrec.write(proof_record_path(a.outdir, cell, cn), cell.name, cn,
                               plain(results[cn].res["proofs"]))
        how = ("proved finished" if a.proof_record is None else
               "proved finished by the proof records of %s" % a.proof_record)
        print("eslice_char: %s %s: %d ngspice runs, %.1f s; %s: %s"
              % (cell.name, ",".join(corners), ngrun.runs(), time.time() - t_start, how,
                 ", ".join("%s %d figures (%d probes)" % ((cn,) + results[cn].finished)
                           for cn in corners)))
        return 0
    except Exception as e:  # noqa: BLE001 - every failure exits 1
        print("eslice_char: FAILED: %s" % e, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
