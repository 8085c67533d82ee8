"""The measurements of one corner: delay and transition tables (D->Q while
transparent, E->Q on the opening edge), setup, hold and min pulse width
searches, input pin capacitance and leakage.

Every phase of a transient starts and ends with E high (the latch
transparent), so the state at the start of each phase is set by D alone
and a phase never depends on how the phase before it ended.  Each phase
checks that the latch holds what it should before the measured event.
"""
import math
import os
import shutil

import bench
import chardefs
import edges
import ngrun
import measure

NS = 1e-9


class CharError(Exception):
    pass


class Corner:
    def __init__(self, cell, cname, workdir, slews, loads):
        self.cell = cell
        self.cname = cname
        self.corner = chardefs.CORNERS[cname]
        self.vdd = self.corner["vdd"]
        self.dir = os.path.join(workdir, cname)
        # a fresh run folder: no deck or waveform of an earlier run stays
        if os.path.isdir(self.dir):
            shutil.rmtree(self.dir)
        ngrun.prepare(self.dir)
        self.slews = [s * NS for s in slews]
        self.loads = list(loads)
        self.shapes = None
        self.res = {"dq": {}, "eq": {}, "setup": {}, "hold": {}, "mpw": {},
                    "mpw_each": {}, "cap": {}, "leak": []}
        self.dref = {}
        self.ndeck = 0
        self.write_wait = chardefs.WRITE_WAIT[cname] * NS

    # ------------------------------------------------------------------
    def run_shape(self):
        text = edges.shape_deck(self.cname, self.corner, "shape.txt")
        ngrun.run_deck(self.dir, "shape", text, ["shape.txt"])
        rise, fall = edges.shapes_from_wrdata(os.path.join(self.dir, "shape.txt"), self.vdd)
        edges.write_shape_table(os.path.join(self.dir, "shape.tab"), rise, fall)
        self.shapes = edges.Shapes(rise, fall)

    def job(self, b):
        """A deck job for bench b; returns (job, bench, out)."""
        self.ndeck += 1
        name = "d%03d" % self.ndeck
        out = name + ".txt"
        return (self.dir, name, b.deck(out), [out]), b, out

    # -- helpers --------------------------------------------------------
    def q(self, cols, bit, inst=0):
        return cols["v(q%d_%d)" % (bit, inst)]

    def expect_level(self, t, cols, bit, inst, at, level, what):
        v = measure.value_at(t, self.q(cols, bit, inst), at)
        if abs(v - level * self.vdd) > chardefs.SETTLE_FRAC * self.vdd:
            raise CharError("%s: Q of bit %d is %.3f V at %.4g s, expected %s (%s)"
                            % (self.cname, bit, v, at, "high" if level else "low", what))

    def write(self, b, level):
        """With E high, move every D to level (a fast ramp) and wait until
        the latch has written it; returns the time the wait ends.  Checked
        on Q."""
        slew = self.slews[0]
        if all(b.level("d%d" % i) == level for i in range(self.cell.nbits)):
            # D is already there and the phase before ended with E high
            # for a write wait: the latch holds it (checked below).
            tw = b.t
        else:
            t50 = b.t + b.pre(slew, level == 1, False)
            end = t50
            for i in range(self.cell.nbits):
                end = max(end, b.edge("d%d" % i, level, t50, slew, False))
            tw = end + self.write_wait
        for i in range(self.cell.nbits):
            for k in range(len(b.loads)):
                b.evals.append((0, lambda t, c, i=i, k=k, tw=tw:
                                self.expect_level(t, c, i, k, tw, level, "after a write")))
        b.t = tw
        return tw

    def reopen(self, b, after):
        """E rises again (fastest slew) after `after`; the phase ends once
        the latch has followed D."""
        slew = self.slews[0]
        t50 = after + b.pre(slew, True, False)
        end = b.edge("e", 1, t50, slew, False)
        b.t = end + self.write_wait
        return t50

    # -- delay tables -----------------------------------------------------
    def delay_bench(self, si):
        """All loads at once (one instance per load), input slew si."""
        s = self.slews[si]
        b = bench.Bench(self, "delay slew %.4g ns" % (s / NS), self.loads)
        settle = (chardefs.DELAY_SETTLE_FIXED[self.cname]
                  + chardefs.DELAY_SETTLE_PER_PF[self.cname] * max(self.loads)) * NS
        nb = self.cell.nbits

        def arc(kind, src, level, qlevel):
            t50 = b.t + b.pre(s, level == 1)
            for i in range(nb):
                name = "e" if src == "e" else "d%d" % i
                if src == "e" and i > 0:
                    break
                b.edge(name, level, t50, s)
            tend = t50 + b.post(s, level == 1) + settle
            b.t = tend
            t0 = t50 - b.pre(s, level == 1)
            for i in range(nb):
                for k in range(len(self.loads)):
                    b.evals.append((1, lambda t, c, i=i, k=k, t0=t0, t50=t50, tend=tend:
                                    self.measure_arc(t, c, kind, i, k, si, qlevel,
                                                     t0, t50, tend)))

        def quiet(src, level, hold):
            # an edge that is not measured: a fast ramp
            sq = self.slews[0]
            t50 = b.t + b.pre(sq, level == 1, False)
            for i in range(nb):
                name = "e" if src == "e" else "d%d" % i
                if src == "e" and i > 0:
                    break
                b.edge(name, level, t50, sq, False)
            t0 = b.t
            b.t = t50 + b.post(sq, level == 1, False) + 0.3 * NS
            tend = b.t
            for i in range(nb):
                for k in range(len(self.loads)):
                    b.evals.append((0, lambda t, c, i=i, k=k, t0=t0, tend=tend:
                                    self.expect_steady(t, c, i, k, t0, tend, hold)))

        # start: E high, D low, Q low (transparent operating point)
        arc("dq", "d", 1, 1)        # D rises, Q rises
        arc("dq", "d", 0, 0)        # D falls, Q falls
        quiet("e", 0, 0)            # E falls, Q holds 0
        quiet("d", 1, 0)            # D rises while closed, Q holds 0
        arc("eq", "e", 1, 1)        # E rises, Q rises
        quiet("e", 0, 1)
        quiet("d", 0, 1)
        arc("eq", "e", 1, 0)        # E rises, Q falls
        return b

    def expect_steady(self, t, cols, bit, inst, t0, t1, level):
        q = self.q(cols, bit, inst)
        thr = 0.5 * self.vdd
        if measure.crosses(t, q, thr, level == 0, t0, t1):
            raise CharError("%s: Q of bit %d changed while the latch was closed"
                            % (self.cname, bit))
        self.expect_level(t, cols, bit, inst, t1, level, "closed latch")

    def measure_arc(self, t, cols, kind, bit, inst, si, qlevel, t0, t50, tend):
        q = self.q(cols, bit, inst)
        rising = qlevel == 1
        tq = measure.crossing(t, q, 0.5 * self.vdd, rising, t0, tend)
        tr = measure.slew(t, q, self.vdd, rising, t0, tend)
        self.expect_level(t, cols, bit, inst, tend, qlevel, "settled after the arc")
        vend = measure.value_at(t, q, tend)
        if abs(vend - qlevel * self.vdd) > 0.02 * self.vdd:
            raise CharError("%s: Q of bit %d has not settled within 2 %% by the end of"
                            " its delay phase" % (self.cname, bit))
        d = (tq - t50) / NS
        tr = tr / NS
        edge = "rise" if rising else "fall"
        key = (si, inst)
        self.res[kind].setdefault(bit, {}).setdefault(edge, {})[key] = (
            measure.finite(d, "delay"), measure.finite(tr, "transition"))

    # -- pin capacitance --------------------------------------------------
    def pincap_bench(self):
        s = self.slews[chardefs.PINCAP_SLEW_POS]
        load = self.loads[chardefs.CONSTRAINT_LOAD_POS]
        b = bench.Bench(self, "input capacitance", [load], chardefs.TMAX_PINCAP_NS)
        nb = self.cell.nbits
        gap = 1.0 * NS + self.write_wait

        def step(name, level, pin, cond):
            t50 = b.t + b.pre(s, level == 1)
            b.edge(name, level, t50, s)
            t0 = t50 - b.pre(s, level == 1)
            b.t = t50 + b.post(s, level == 1) + gap
            t1 = b.t
            b.evals.append((1, lambda t, c, t0=t0, t1=t1:
                            self.measure_cap(t, c, name, pin, level, cond, t0, t1)))

        for i in range(nb):
            step("d%d" % i, 1, self.cell.bits[i][0], "E")
            step("d%d" % i, 0, self.cell.bits[i][0], "E")
        step("e", 0, self.cell.enable, "!D")
        for i in range(nb):
            step("d%d" % i, 1, self.cell.bits[i][0], "!E&!Q")
        step("e", 1, self.cell.enable, "D, writing")
        step("e", 0, self.cell.enable, "D")
        for i in range(nb):
            step("d%d" % i, 0, self.cell.bits[i][0], "!E&Q")
        step("e", 1, self.cell.enable, "!D, writing")
        return b

    def measure_cap(self, t, cols, name, pin, level, cond, t0, t1):
        i = cols["i(v%s)" % name]
        # The source's current flows into its + terminal; the charge it
        # delivers to the pin is minus the integral.
        qc = -measure.integral(t, i, t0, t1)
        c = qc / (self.vdd if level == 1 else -self.vdd) * 1e12
        if not (c > 0):
            raise CharError("%s: pin %s drew no charge on its %s edge (%g pF)"
                            % (self.cname, pin, "rising" if level else "falling", c))
        edge = "rise" if level == 1 else "fall"
        self.res["cap"].setdefault(pin, {}).setdefault(edge, []).append(
            (measure.finite(c, "capacitance"), cond))

    # -- leakage ------------------------------------------------------------
    def leak_states(self):
        nb = self.cell.nbits
        states = []
        for e in (0, 1):
            for dv in range(2 ** nb):
                ds = [(dv >> i) & 1 for i in range(nb)]
                if e == 1:
                    states.append((1, ds, list(ds)))
                else:
                    for qv in range(2 ** nb):
                        states.append((0, ds, [(qv >> i) & 1 for i in range(nb)]))
        return states

    def leak_job(self):
        states = self.leak_states()
        self.ndeck += 1
        name = "d%03d_leak" % self.ndeck
        out = name + ".txt"
        text = bench.leak_deck(self, states, out)
        return (self.dir, name, text, [out]), states, out

    def leak_evaluate(self, states, out):
        s, cols = edges.read_wrdata(os.path.join(self.dir, out))
        if abs(s[-1] - 2.0) > 1e-6:
            raise CharError("%s: the leakage sweep ended at %g, not 2" % (self.cname, s[-1]))
        for k, (e, ds, qs) in enumerate(states):
            for i in range(self.cell.nbits):
                v = cols["v(q%d_%d)" % (i, k)][-1]
                if abs(v - qs[i] * self.vdd) > chardefs.SETTLE_FRAC * self.vdd:
                    raise CharError("%s: leakage state %d: Q of bit %d is %.3f V, expected %d"
                                    % (self.cname, k, i, v, qs[i]))
            cur = -cols["i(vvdd%d)" % k][-1]
            p = cur * self.vdd * 1e12
            if not (p > 0) or not math.isfinite(p):
                raise CharError("%s: leakage state %d draws %g pW" % (self.cname, k, p))
            self.res["leak"].append(((e, ds, qs), p))

    # -- searches -----------------------------------------------------------
    def searches(self):
        """Every search of this corner, in groups that share their slews
        and step count: setup and hold per (D slew, E slew) for a rising
        and a falling D, min pulse width per E slew for both data values.
        In each group D alternates, so no phase needs an extra D edge."""
        out = []
        n = len(self.slews)
        nb = self.cell.nbits
        for di in range(n):
            for ei in range(n):
                group = [Search(self, kind, (di, ei, v1), nb)
                         for kind in ("setup", "hold") for v1 in (1, 0)]
                steps = max(s.steps for s in group)
                for s in group:
                    s.steps = steps
                out.append(group)
        for ei in range(n):
            group = [Search(self, "mpw", (ei, v1), 1) for v1 in (1, 0)]
            steps = max(s.steps for s in group)
            for s in group:
                s.steps = steps
            out.append(group)
        return out

    def ref_phase(self, b, di, v1):
        """D->Q delay with E held open: the reference of the setup pushout."""
        sD = self.slews[di]
        self.write(b, 1 - v1)
        t50 = b.t + b.pre(sD, v1 == 1)
        end = t50
        for i in range(self.cell.nbits):
            end = b.edge("d%d" % i, v1, t50, sD)
        t0 = t50 - b.pre(sD, v1 == 1)
        b.t = end + self.write_wait

        def ev(t, c, t0=t0, t50=t50, tend=b.t):
            for i in range(self.cell.nbits):
                tq = measure.crossing(t, self.q(c, i), 0.5 * self.vdd, v1 == 1, t0, tend)
                self.dref[(di, v1, i)] = (tq - t50)
        b.evals.append((0, ev))


class Search:
    """Bisection of one setup, hold or min pulse width value.  Pass is
    monotone in x: a larger x passes.  The bracket [lo, hi] starts at
    values that must fail and pass; both are simulated first."""

    def __init__(self, ctx, kind, key, n):
        self.ctx = ctx
        self.kind = kind
        self.key = key
        self.n = n
        lo, hi = self.bracket()
        self.lo = [lo] * n
        self.hi = [hi] * n
        self.round = 0
        # Bisection steps: a fixed count set by the bracket and the slews
        # (chardefs, RESOLUTION_NS and RESOLUTION_REL).
        if kind == "mpw":
            smax = ctx.slews[key[0]]
        else:
            smax = max(ctx.slews[key[0]], ctx.slews[key[1]])
        res = max(chardefs.RESOLUTION_NS * NS, chardefs.RESOLUTION_REL * smax)
        self.res = res
        self.steps = max(1, int(math.ceil(math.log2((hi - lo) / res))))

    def bracket(self):
        c = self.ctx
        sh = c.shapes
        ww = c.write_wait
        if self.kind == "mpw":
            sE = c.slews[self.key[0]]
            return 0.0, sh.span(sE, True)[1] + sh.span(sE, False)[0] + ww
        di, ei, v1 = self.key
        sD, sE = c.slews[di], c.slews[ei]
        d_pre, d_post = sh.span(sD, v1 == 1)
        e_pre, e_post = sh.span(sE, False)
        if self.kind == "setup":
            # lo: D starts to move 0.1 ns after E has finished falling.
            # hi: D has settled a write wait before E starts to fall.
            return -(e_post + d_pre + 0.1 * NS), d_post + e_pre + ww
        # hold, lo: D has settled a write wait before E starts to fall.
        # hold, hi: D starts to move 0.1 ns after E has finished falling.
        return -(d_post + e_pre + ww), e_post + d_pre + 0.1 * NS

    def probes(self):
        """The x values to simulate this round (per bit)."""
        if self.round == 0:
            return [list(self.lo), list(self.hi)]
        if self.round > self.steps:
            return []
        return [[(a + b) / 2 for a, b in zip(self.lo, self.hi)]]

    def update(self, xs_list, passes_list):
        if self.round == 0:
            (xlo, xhi), (plo, phi) = xs_list, passes_list
            for i in range(self.n):
                if plo[i] or not phi[i]:
                    raise CharError(
                        "%s %s %s bit %d: bracket does not hold (low end %s, high end %s)"
                        % (self.ctx.cname, self.kind, self.key, i,
                           "passes" if plo[i] else "fails", "passes" if phi[i] else "fails"))
        else:
            (xs,), (ps,) = xs_list, passes_list
            for i in range(self.n):
                if ps[i]:
                    self.hi[i] = xs[i]
                else:
                    self.lo[i] = xs[i]
        self.round += 1

    def result(self):
        if self.round <= self.steps:
            raise CharError("%s %s %s: %d of %d bisection steps done"
                            % (self.ctx.cname, self.kind, self.key, self.round - 1, self.steps))
        return [h / NS for h in self.hi]

    # -- phases -------------------------------------------------------------
    def phase(self, b, xs, sink):
        """Add the probe phase for per-bit values xs to bench b; the
        evaluation appends per-bit pass flags to sink."""
        c = self.ctx
        nb = c.cell.nbits
        q = c.q
        vdd = c.vdd
        if self.kind == "mpw":
            ei, v1 = self.key
            sE = c.slews[ei]
            sD = c.slews[0]
            w = xs[0]
            c.write(b, 1 - v1)
            tf = b.t + b.pre(sD, False, False)
            tf_end = b.edge("e", 0, tf, sD, False)
            td = tf_end + b.pre(sD, v1 == 1, False) + 0.1 * NS
            td_end = td
            for i in range(nb):
                td_end = b.edge("d%d" % i, v1, td, sD, False)
            tp = td_end + 0.3 * NS + b.pre(sE, True)
            b.edge("e", 1, tp, sE)
            tpf = tp + w
            b.edge("e", 0, tpf, sE)
            ts = tpf + c.shapes.at(1 - chardefs.CLOSED_FRAC, False, sE) \
                + chardefs.SAMPLE_AFTER[c.cname] * NS
            c.reopen(b, ts)

            tq0, tq1 = tf_end, tp - b.pre(sE, True)

            def ev(t, cols, ts=ts, tq0=tq0, tq1=tq1):
                ok = True
                for i in range(nb):
                    # closed before the pulse: Q still holds the old value
                    c.expect_steady(t, cols, i, 0, tq0, tq1, 1 - v1)
                    v = measure.value_at(t, q(cols, i), ts)
                    ok = ok and abs(v - v1 * vdd) <= chardefs.SETTLE_FRAC * vdd
                sink.append([ok])
            b.evals.append((1, ev))
            return
        di, ei, v1 = self.key
        sD, sE = c.slews[di], c.slews[ei]
        v0 = 1 - v1
        tw = c.write(b, v0)
        d_pre = b.pre(sD, v1 == 1)
        d_post = b.post(sD, v1 == 1)
        e_pre = b.pre(sE, False)
        e_post = b.post(sE, False)
        if self.kind == "setup":
            te = tw + max(e_pre, max(x + d_pre for x in xs))
            tds = [te - x for x in xs]
        else:
            te = tw + max(e_pre, max(d_pre - x for x in xs))
            tds = [te + x for x in xs]
        b.edge("e", 0, te, sE)
        for i in range(nb):
            b.edge("d%d" % i, v1, tds[i], sD)
        # sample SAMPLE_AFTER after E has fallen below CLOSED_FRAC and every
        # D has passed 1 - CLOSED_FRAC of its swing
        e_low = te + c.shapes.at(1 - chardefs.CLOSED_FRAC, False, sE)
        d_done = max(tds) + c.shapes.at(1 - chardefs.CLOSED_FRAC, v1 == 1, sD)
        ts = max(e_low, d_done) + chardefs.SAMPLE_AFTER[c.cname] * NS
        c.reopen(b, ts)
        kind = self.kind

        def ev(t, cols, te=te, tds=tds, ts=ts):
            flags = []
            for i in range(nb):
                qi = q(cols, i)
                vend = measure.value_at(t, qi, ts)
                if kind == "setup":
                    ok = abs(vend - v1 * vdd) <= chardefs.SETTLE_FRAC * vdd
                    if ok:
                        try:
                            tq = measure.crossing(t, qi, 0.5 * vdd, v1 == 1,
                                               tds[i] - d_pre, ts)
                        except measure.MeasureError:
                            tq = None
                        dref = c.dref[(di, v1, i)]
                        ok = tq is not None and (tq - tds[i]) <= chardefs.PUSHOUT * dref
                else:
                    t0 = min(tds[i] - d_pre, te - e_pre)
                    ok = (abs(vend - v0 * vdd) <= chardefs.SETTLE_FRAC * vdd
                          and not measure.crosses(t, qi, 0.5 * vdd, v1 == 1, t0, ts))
                flags.append(ok)
            sink.append(flags)
        b.evals.append((1, ev))


def mpw_value(per_data_value):
    """The min_pulse_width written to Liberty: the pulse must write every
    data value, so the greatest of the widths found for each."""
    return measure.worst(per_data_value, largest=True)
