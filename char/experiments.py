"""The measurements of one corner: delay, transition and internal power
of every output arc, setup and hold (searched together) and the minimum
pulse width of E, input pin capacitance and input-pin internal power, and
leakage (docs/characterization.md says what each one means and how it is
measured).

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


def upward(t, v, t0, t1, noise):
    """The upward variation of v over [t0, t1]: the sum of its rises, each
    counted from the lowest point before it, ignoring wiggles under noise
    (a load's charge that came through the cell's pull-up is C times this)."""
    base = measure.value_at(t, v, t0)
    total = 0.0
    for j in range(len(t)):
        if t[j] <= t0:
            continue
        x = v[j] if t[j] < t1 else measure.value_at(t, v, t1)
        if x < base:
            base = x
        elif x - base > noise:
            total += x - base
            base = x
        if t[j] >= t1:
            break
    return total


def energy_pj(t, cols, k, loads, vdd, t0, t1, p_static):
    """Internal energy (pJ) of instance k over [t0, t1]: the energy its
    supply source delivers, less the energy it delivers into the loads
    (VDD times each load's capacitance times the upward variation of its
    output: the charge that came through the cell's pull-up), less the
    static power p_static (W, the supply's DC power in the state the cell
    settles in, from the leakage run) times the window.  ngspice's current
    of a voltage source flows into its + terminal, so the supply delivers
    -V * I(VVDD).  (A capacitor's current in the trapezoidal method can
    alternate from step to step while its voltage stays put; its integral
    is exact, its samples are not, so only integrals and voltages are
    used.)"""
    e = -measure.integral(t, cols["i(vvdd%d)" % k], t0, t1) * vdd
    for role, cl in loads.items():
        e -= vdd * cl * 1e-12 * upward(t, cols["v(%s_%d)" % (role, k)], t0, t1, UPWARD_NOISE)
    return (e - p_static * (t1 - t0)) * 1e12


# Wiggles of an output's voltage (V) not counted as charging its load.
UPWARD_NOISE = 1e-4


class Corner:
    def __init__(self, cell, cname, workdir, axes, judge_scale=1.0, step_scale=1.0):
        self.cell = cell
        self.cname = cname
        self.corner = chardefs.CORNERS[cname]
        self.vdd = self.corner["vdd"]
        self.dir = os.path.join(workdir, cname)
        # a fresh run folder: no deck or waveform of an earlier run stays
        if os.path.isdir(self.dir):
            shutil.rmtree(self.dir)
        ngrun.prepare(self.dir)
        slews, loads, cslews = axes
        self.slews = [s * NS for s in slews]
        self.loads = list(loads)
        self.cslews = [s * NS for s in cslews]
        self.judge = chardefs.JUDGE_NS[cname] * judge_scale * NS
        self.step_scale = step_scale
        self.shapes = None
        self.res = {"dq": {}, "eq": {}, "setup": {}, "hold": {}, "mpw": {},
                    "mpw_each": {}, "cap": {}, "pinpower": {}, "leak": [], "proofs": []}
        self.ndeck = 0
        # the supply's DC power (W) per state (e, ds, qs), from the leakage run
        self.leak_supply = {}
        self.write_wait = chardefs.WRITE_WAIT[cname] * NS
        # (figures, probes) proved finished
        self.finished = (0, 0)

    # ------------------------------------------------------------------
    def run_shape(self):
        text = edges.shape_deck(self.cname, self.corner, "shape.txt")
        ngrun.run_deck(self.dir, "shape", text, ["shape.txt"])
        rise, fall = edges.shapes_from_wrdata(os.path.join(self.dir, "shape.txt"), self.vdd)
        self.shapes = edges.Shapes(rise, fall)
        self.shapes.write_table(os.path.join(self.dir, "shape.tab"))
        self.shapes.write_thinned(os.path.join(self.dir, "edges.tab"))

    def job(self, b):
        """A deck job for bench b; returns (job, bench, out)."""
        self.ndeck += 1
        name = "d%03d" % self.ndeck
        out = name + ".txt"
        return (self.dir, name, b.deck(out), [out]), b, out

    # -- helpers --------------------------------------------------------
    def wave(self, cols, role, inst=0):
        return cols["v(%s_%d)" % (role, inst)]

    def out_level(self, level, inverted):
        """The rail (0 or 1) of an output when its bit holds level."""
        return 1 - level if inverted else level

    def expect_level(self, t, cols, bit, inst, at, level, what, frac=None):
        """Every output of bit within frac of VDD (SETTLE_FRAC unless
        given) of the rail of level."""
        if frac is None:
            frac = chardefs.SETTLE_FRAC
        for role, pin, inv in self.cell.outputs(bit):
            v = measure.value_at(t, self.wave(cols, role, inst), at)
            want = self.out_level(level, inv)
            if abs(v - want * self.vdd) > frac * self.vdd:
                raise CharError("%s: %s is %.4f V at %.4g s, not within %g %% of VDD of its %s"
                                " rail (%s)" % (self.cname, pin, v, at, 100 * frac,
                                                "high" if want else "low", what))

    def settled(self, b, at, levels, what):
        """Check, when deck b is evaluated, that every output of every bit
        of every instance is within RAIL_FRAC of VDD of its rail at time
        at: the cell has settled (levels: the value each bit holds)."""
        # a breakpoint shortly before: no numerical ringing at the check
        b.marks.append(at - chardefs.DAMP_LEAD_NS * NS)
        for i in range(self.cell.nbits):
            for k in range(len(b.insts)):
                b.evals.append((0, lambda t, c, i=i, k=k, lv=levels[i]:
                                self.expect_level(t, c, i, k, at, lv, what,
                                                  chardefs.RAIL_FRAC)))

    def settled_state(self, t, cols, bit, inst, at):
        """The value (0 or 1) bit i has settled in at time at: Q within
        SETTLE_FRAC of a rail and the inverted output, if any, within
        SETTLE_FRAC of the other rail; None when it has not settled (an
        output between, or Q_N not the complement of Q)."""
        level = None
        for role, pin, inv in self.cell.outputs(bit):
            v = measure.value_at(t, self.wave(cols, role, inst), at)
            if v >= (1 - chardefs.SETTLE_FRAC) * self.vdd:
                lv = self.out_level(1, inv)
            elif v <= chardefs.SETTLE_FRAC * self.vdd:
                lv = self.out_level(0, inv)
            else:
                return None
            if level is not None and lv != level:
                return None
            level = lv
        return level

    def write(self, b, level):
        """With E high, move every D to level (a fast ramp) and wait until
        the latch has written it; returns the time the wait ends, at which
        every output is checked to have settled (RAIL_FRAC)."""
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
        self.settled(b, tw, [level] * self.cell.nbits, "after a write wait")
        b.t = tw
        return tw

    def preclose(self, b, level):
        """The same recent history before every probe, whatever the probe
        before it gave: with the latch holding level (E high), E falls, stays
        low for PRECLOSE_NS and rises again (fast ramps), then a write wait.
        A node of the cell that floats while E is high (the stack node of a
        clocked feedback inverter) is thereby charged the same way before
        each probe.  Returns the time the write wait ends, at which every
        output is checked to have settled (RAIL_FRAC)."""
        slew = self.slews[0]
        t0 = b.t
        t50 = b.t + b.pre(slew, False, False)
        end = b.edge("e", 0, t50, slew, False) + chardefs.PRECLOSE_NS * NS
        t50 = end + b.pre(slew, True, False)
        tw = b.edge("e", 1, t50, slew, False) + self.write_wait
        nb = self.cell.nbits
        for i in range(nb):
            b.evals.append((0, lambda t, c, i=i, t0=t0, tw=tw:
                            self.expect_steady(t, c, i, 0, t0, tw, level)))
        self.settled(b, tw, [level] * nb, "after the close and re-open before a probe")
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

    def expect_steady(self, t, cols, bit, inst, t0, t1, level, frac=None):
        """No output of bit crosses 50 % in [t0, t1], and each is at the
        rail of level at t1 (within frac of VDD, SETTLE_FRAC unless
        given)."""
        for role, pin, inv in self.cell.outputs(bit):
            want = self.out_level(level, inv)
            if measure.crosses(t, self.wave(cols, role, inst), 0.5 * self.vdd, want == 0, t0, t1):
                raise CharError("%s: %s changed while the latch was closed" % (self.cname, pin))
        self.expect_level(t, cols, bit, inst, t1, level, "closed latch", frac)

    # -- delay, transition and output-arc internal power ------------------
    def delay_insts(self, li):
        """Instances of the delay deck of load li: (kind, load index, load
        map).  kind is 'q' (every Q loaded with the load) or 'qn' (every
        inverted output loaded, Q at the least load)."""
        kinds = ["q"] + (["qn"] if any(self.cell.qn) else [])
        out = []
        for kind in kinds:
            m = {}
            for i in range(self.cell.nbits):
                m["%s%d" % (kind, i)] = self.loads[li]
            out.append((kind, li, m))
        return out

    def delay_bench(self, si, li):
        """One deck per input slew si and load li (one instance per output
        kind), so that each waits only as long as its own load needs."""
        s = self.slews[si]
        insts = self.delay_insts(li)
        b = bench.Bench(self, "delay slew %.4g ns load %g pF" % (s / NS, self.loads[li]),
                        [m for _, _, m in insts], chardefs.TMAX_NS)
        settle = (chardefs.DELAY_SETTLE_FIXED[self.cname]
                  + chardefs.DELAY_SETTLE_PER_PF[self.cname] * self.loads[li]) * NS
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
            # the event starts and ends with the cell settled
            self.settled(b, t0, [1 - qlevel] * nb, "before a measured %s edge" % src.upper())
            self.settled(b, tend, [qlevel] * nb, "at the end of a measured %s edge's wait"
                         % src.upper())
            for k, (ikind, li, m) in enumerate(insts):
                b.evals.append((1, lambda t, c, k=k, ikind=ikind, li=li, t0=t0, t50=t50, tend=tend:
                                self.measure_arc(t, c, kind, k, ikind, si, li, qlevel,
                                                 t0, t50, tend)))

        qsettle = (chardefs.QUIET_SETTLE_FIXED[self.cname]
                   + chardefs.QUIET_SETTLE_PER_PF[self.cname] * self.loads[li]) * NS

        def close_and_set(dlevel, hold):
            # edges that are not measured (fast ramps): E falls, and 0.1 ns
            # after it has ended every D moves to dlevel; the outputs hold
            sq = self.slews[0]
            t0 = b.t
            t50 = b.t + b.pre(sq, False, False)
            end = b.edge("e", 0, t50, sq, False) + 0.1 * NS
            t50 = end + b.pre(sq, dlevel == 1, False)
            for i in range(nb):
                end = b.edge("d%d" % i, dlevel, t50, sq, False)
            b.t = end + qsettle
            tend = b.t
            for i in range(nb):
                for k in range(len(insts)):
                    b.evals.append((0, lambda t, c, i=i, k=k, t0=t0, tend=tend:
                                    self.expect_steady(t, c, i, k, t0, tend, hold)))

        # start: E high, D low, Q low (transparent operating point)
        arc("dq", "d", 1, 1)        # D rises, Q rises
        arc("dq", "d", 0, 0)        # D falls, Q falls
        close_and_set(1, 0)         # E falls, D rises while closed, Q holds 0
        arc("eq", "e", 1, 1)        # E rises, Q rises
        close_and_set(0, 1)         # E falls, D falls while closed, Q holds 1
        arc("eq", "e", 1, 0)        # E rises, Q falls
        return b

    def step_windows(self, b, t, cols):
        """From a first run of delay deck b: a window around every edge of
        every output (its 50 % crossing, 1.5 times its 20 %-80 % time plus
        20 ps each side), with a vertex spacing of a tenth of that time
        (0.5 ps to TMAX_NS), for the second run, whose steps are then tied
        to the output edges that it measures."""
        vdd = self.vdd
        wins = []
        for k in range(len(b.insts)):
            for role in self.cell.roles():
                w = self.wave(cols, role, k)
                for j in range(1, len(t)):
                    a, c = w[j - 1], w[j]
                    if (a < 0.5 * vdd) == (c < 0.5 * vdd):
                        continue
                    rising = c > a
                    tc = t[j - 1] + (0.5 * vdd - a) * (t[j] - t[j - 1]) / (c - a)
                    lo = (0.2 if rising else 0.8) * vdd
                    hi = (0.8 if rising else 0.2) * vdd
                    i0 = j - 1
                    while i0 > 0 and ((w[i0] > lo) if rising else (w[i0] < lo)):
                        i0 -= 1
                    i1 = j
                    while i1 < len(t) - 1 and ((w[i1] < hi) if rising else (w[i1] > hi)):
                        i1 += 1
                    tr = max(t[i1] - t[i0], 1e-12)
                    if tr / 10 >= chardefs.TMAX_NS * NS:
                        # a slow edge: the largest step is already finer
                        continue
                    h = max(tr / 10, 0.5e-12) * self.step_scale
                    half = 1.5 * tr + 20e-12
                    wins.append((tc - half, tc + half, h))
        return wins

    def measure_arc(self, t, cols, kind, k, ikind, si, li, qlevel, t0, t50, tend):
        """Delay and transition of the loaded outputs of instance k, and the
        internal energy of the event, split equally among the outputs that
        switched (every output of the cell switches in these arcs)."""
        vdd = self.vdd
        switched = []
        for i in range(self.cell.nbits):
            for role, pin, inv in self.cell.outputs(i):
                rising = self.out_level(qlevel, inv) == 1
                w = self.wave(cols, role, k)
                tq = measure.crossing(t, w, 0.5 * vdd, rising, t0, tend)
                switched.append((role, rising, tq))
        nb = self.cell.nbits
        after = (1, (qlevel,) * nb, (qlevel,) * nb)
        loads = {r: self.delay_insts(li)[k][2].get(r, self.loads[0]) for r in self.cell.roles()}
        e = energy_pj(t, cols, k, loads, vdd, t0, tend, self.leak_supply[after])
        e_each = e / len(switched)
        for role, rising, tq in switched:
            if not role.startswith(ikind) or not role[len(ikind):].isdigit():
                continue
            tr = measure.slew(t, self.wave(cols, role, k), vdd, rising, t0, tend)
            d = (tq - t50) / NS
            edge = "rise" if rising else "fall"
            self.res[kind].setdefault(role, {}).setdefault(edge, {})[(si, li)] = (
                measure.finite(d, "delay"), measure.finite(tr / NS, "transition"),
                measure.finite(e_each, "internal energy"))

    # -- pin capacitance and input-pin internal power ----------------------
    def pin_bench(self, si):
        """One instance at the least load; every input edge at slew si in
        every state of the docs.  Each measured edge gives the pin's
        capacitance (the charge its source delivers from the start of the
        edge to its 50 % point, over half the swing); an edge that switches no output also gives the pin's
        internal energy (the supply's, less its static power)."""
        s = self.slews[si]
        b = bench.Bench(self, "pins slew %.4g ns" % (s / NS), [{}], chardefs.TMAX_PIN_NS)
        nb = self.cell.nbits
        settle = chardefs.PASSIVE_SETTLE[self.cname] * NS
        cell = self.cell

        # the state of the cell, followed edge by edge
        st = {"e": 1, "d": [0] * nb, "q": [0] * nb}

        def follow(name, level):
            if name == "e":
                st["e"] = level
            else:
                st["d"][int(name[1:])] = level
            if st["e"] == 1:
                st["q"] = list(st["d"])
            return (st["e"], tuple(st["d"]), tuple(st["q"]))

        def fast(name, level):
            sq = self.slews[0]
            t50 = b.t + b.pre(sq, level == 1, False)
            b.t = b.edge(name, level, t50, sq, False) + self.write_wait
            follow(name, level)

        def measured(name, level, pin, cond, when, quiet_bits):
            rising = level == 1
            t50 = b.t + b.pre(s, rising)
            t0 = t50 - b.pre(s, rising)
            # the edge starts with the cell settled
            self.settled(b, t0, list(st["q"]), "before a measured %s edge of %s" % (
                "rising" if rising else "falling", pin))
            t1 = b.edge(name, level, t50, s)
            if t1 == t50:
                raise CharError("pin bench: %s is already at %d" % (name, level))
            t2 = t1 + settle
            b.t = t2
            after = follow(name, level)
            b.evals.append((1, lambda t, c, t0=t0, t50=t50, t2=t2, after=after:
                            self.measure_pin(t, c, name, pin, level, si, cond, when,
                                             quiet_bits, after, t0, t50, t2)))

        allbits = list(range(nb))
        qstate = lambda v: "&".join(("" if v else "!") + q for _, q in cell.bits)
        dqstate = lambda v: "&".join("%s%s&%s%s" % ("" if v else "!", d, "" if v else "!", q)
                                     for d, q in cell.bits)
        en = cell.enable
        # D pins.  Start: E high, D low, Q low.
        for i in range(nb):
            d, q = cell.bits[i]
            dn = "d%d" % i
            measured(dn, 1, d, "%s (Q follows)" % en, None, None)
            measured(dn, 0, d, "%s (Q follows)" % en, None, None)
            fast("e", 0)
            measured(dn, 1, d, "!%s&!%s" % (en, q), "!%s&!%s" % (en, q), [i])
            measured(dn, 0, d, "!%s&!%s" % (en, q), "!%s&!%s" % (en, q), [i])
            fast("e", 1)
            fast(dn, 1)
            fast("e", 0)
            measured(dn, 0, d, "!%s&%s" % (en, q), "!%s&%s" % (en, q), [i])
            measured(dn, 1, d, "!%s&%s" % (en, q), "!%s&%s" % (en, q), [i])
            fast("e", 1)
            fast(dn, 0)
        # E.  E high, every D low, every Q low.
        measured("e", 0, en, dqstate(0), dqstate(0), allbits)
        measured("e", 1, en, dqstate(0), dqstate(0), allbits)
        for i in range(nb):
            fast("d%d" % i, 1)
        measured("e", 0, en, dqstate(1), dqstate(1), allbits)
        measured("e", 1, en, dqstate(1), dqstate(1), allbits)
        fast("e", 0)
        for i in range(nb):
            fast("d%d" % i, 0)
        measured("e", 1, en, "writing 0 (%s)" % qstate(1), None, None)
        fast("e", 0)
        for i in range(nb):
            fast("d%d" % i, 1)
        measured("e", 1, en, "writing 1 (%s)" % qstate(0), None, None)
        return b

    def measure_pin(self, t, cols, name, pin, level, si, cond, when, quiet_bits, after,
                    t0, t50, t2):
        i = cols["i(v%s)" % name]
        # The source's current flows into its + terminal; the charge it
        # delivers to the pin from the start of its edge to its 50 % point,
        # over half the swing: the capacitance a driver charges until its
        # own delay threshold.
        qc = -measure.integral(t, i, t0, t50)
        c = qc / (0.5 * self.vdd if level == 1 else -0.5 * self.vdd) * 1e12
        if not (c > 0):
            raise CharError("%s: pin %s drew no charge on its %s edge (%g pF)"
                            % (self.cname, pin, "rising" if level else "falling", c))
        edge = "rise" if level == 1 else "fall"
        self.res["cap"].setdefault(pin, {}).setdefault(edge, []).append(
            (measure.finite(c, "capacitance"), si, cond))
        if when is None:
            return
        for bit in quiet_bits:
            for role, opin, inv in self.cell.outputs(bit):
                w = self.wave(cols, role, 0)
                if measure.crosses(t, w, 0.5 * self.vdd, True, t0, t2) or \
                        measure.crosses(t, w, 0.5 * self.vdd, False, t0, t2):
                    raise CharError("%s: %s switched on a %s edge of %s meant to switch no"
                                    " output (%s)" % (self.cname, opin, edge, pin, when))
        loads = {r: self.loads[0] for r in self.cell.roles()}
        e = energy_pj(t, cols, 0, loads, self.vdd, t0, t2, self.leak_supply[after])
        self.res["pinpower"].setdefault(pin, {}).setdefault(when, {}).setdefault(edge, {})[si] = \
            measure.finite(e, "input-pin energy")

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
        """Leakage per state: the DC power delivered by every source, the
        supply and each input source at its level (-V * I of each)."""
        s, cols = edges.read_wrdata(os.path.join(self.dir, out))
        if abs(s[-1] - 2.0) > 1e-6:
            raise CharError("%s: the leakage sweep ended at %g, not 2" % (self.cname, s[-1]))
        for k, (e, ds, qs) in enumerate(states):
            for i in range(self.cell.nbits):
                for role, pin, inv in self.cell.outputs(i):
                    v = cols["v(%s_%d)" % (role, k)][-1]
                    want = self.out_level(qs[i], inv)
                    if abs(v - want * self.vdd) > chardefs.SETTLE_FRAC * self.vdd:
                        raise CharError("%s: leakage state %d: %s is %.3f V, expected %d"
                                        % (self.cname, k, pin, v, want))
            p = -cols["i(vvdd%d)" % k][-1] * self.vdd
            self.leak_supply[(e, tuple(ds), tuple(qs))] = p
            # input sources: V(pin) times the current into the pin
            p += cols["v(e%d)" % k][-1] * cols["i(vie_%d)" % k][-1]
            for i in range(self.cell.nbits):
                p += cols["v(d%d_%d)" % (i, k)][-1] * cols["i(vid%d_%d)" % (i, k)][-1]
            p *= 1e12
            if not (p > 0) or not math.isfinite(p):
                raise CharError("%s: leakage state %d draws %g pW" % (self.cname, k, p))
            self.res["leak"].append(((e, ds, qs), p))

    # -- searches -----------------------------------------------------------
    def searches(self):
        """Every search of this corner, in groups that share their slews
        and round count: setup and hold together per (D slew, E slew) for
        a rising and a falling D, min pulse width per E slew for both data
        values.  In each group D alternates, so no phase needs an extra D
        edge."""
        out = []
        n = len(self.cslews)
        nb = self.cell.nbits
        for di in range(n):
            for ei in range(n):
                out.append([ConstraintSearch(self, (di, ei, v1), nb) for v1 in (1, 0)])
        for ei in range(n):
            out.append([MpwSearch(self, (ei, v1)) for v1 in (1, 0)])
        for group in out:
            steps = max(s.steps for s in group)
            for s in group:
                s.steps = steps
        return out


def _steps(width, res):
    if not width > 0:
        raise CharError("a search bracket is empty or reversed (width %g s)" % width)
    return max(1, int(math.ceil(math.log2(width / res))))


def band_steps(grid):
    """k: the number of whole grid steps in the band FINISHED_NS."""
    return int(math.floor(chardefs.FINISHED_NS * NS / grid * (1 + 1e-9)))


def merge_probes(cand, grid):
    """Candidate probes (x, figure, passes) sorted by x, those closer than
    a thousandth of the grid merged: [(x, [(figure, passes), ...]), ...]."""
    merged = []
    for x, fig, ok in sorted(cand, key=lambda c: c[0]):
        if merged and abs(merged[-1][0] - x) < grid * 1e-3:
            merged[-1][1].append((fig, ok))
        else:
            merged.append((x, [(fig, ok)]))
    return merged


# What each outcome of a setup/hold probe means (docs/characterization.md,
# section 6).
OUTCOME = {"S": "the cell settles in the new value",
           "H": "the cell holds the old value without a glitch through 50 %",
           "N": "the cell holds the old value after a glitch through 50 %",
           "U": "the cell has not settled at the judging time"}


class ConstraintSearch:
    """Setup and hold of one D edge (v1 the new value) at one pair of D
    and E slews, per bit, searched together.  x is the setup offset, E's
    50 % point minus D's (s); a probe at x gives per bit
      'S' the cell settles in the new value (setup passes),
      'H' it settles in the old value and Q never crossed 50 % toward the
          new one (hold passes),
      'N' it settles in the old value after Q crossed 50 % (neither),
      'U' it has not settled at the judging time (neither).
    Setup passes for x at or above its boundary, hold for x at or below
    its own; both brackets start as one, [lo, hi] with lo 'H' and hi 'S'
    (simulated first), and split when a probe gives 'N' or 'U'.  Every
    bit's D is at the same offset in a probe; every probe lies on the grid
    lo + j (hi - lo) / 2^steps."""

    kind = "constraint"

    def __init__(self, ctx, key, n):
        self.ctx = ctx
        self.key = key
        self.n = n
        lo, hi = self.bracket()
        self.lo0, self.hi0 = lo, hi
        self.br = [[lo, hi, lo, hi] for _ in range(n)]   # lo_h, hi_h, lo_s, hi_s
        self.round = 0
        self.res = chardefs.RESOLUTION_NS * NS
        self.steps = _steps(hi - lo, self.res)

    def bracket(self):
        c = self.ctx
        sh = c.shapes
        di, ei, v1 = self.key
        sD, sE = c.cslews[di], c.cslews[ei]
        ww = c.write_wait
        # hi: D has passed 90 % of its swing a write wait before E has
        #     fallen to 90 % (the latch still open): captured.
        # lo: D has not yet reached 10 % of its swing 0.1 ns after E has
        #     fallen to 10 % (the latch closed): held.
        d90 = sh.at(0.9, v1 == 1, sD)
        d10 = sh.at(0.1, v1 == 1, sD)
        e90 = sh.at(0.1, False, sE)     # fall progress 0.1: E at 90 %
        e10 = sh.at(0.9, False, sE)     # fall progress 0.9: E at 10 %
        hi = d90 - e90 + ww
        lo = -(e10 - d10 + 0.1 * NS)
        return lo, hi

    def grid(self):
        """The spacing of the bisection grid (s)."""
        return (self.hi0 - self.lo0) / 2 ** self.steps

    def name(self, i, fig):
        di, ei, v1 = self.key
        c = self.ctx
        return "%s %s %s of %s (D slew %g ns, E slew %g ns)" % (
            c.cname, fig, "rise_constraint" if v1 else "fall_constraint",
            c.cell.bits[i][0], c.cslews[di] / NS, c.cslews[ei] / NS)

    def joint(self, i):
        b = self.br[i]
        return b[0] == b[2] and b[1] == b[3]

    def brackets(self, i):
        """The open brackets of bit i: (lower, upper, kind) with kind
        'joint', 'hold' or 'setup'."""
        b = self.br[i]
        if self.joint(i):
            return [(b[0], b[1], "joint")]
        return [(b[0], b[1], "hold"), (b[2], b[3], "setup")]

    def probes(self):
        """The x values of each phase this round, one per bit (every bit of
        a multi-bit cell at the same offset, driven alike: a bit's outcome
        depends by a few ps on whether its neighbour switches at the same
        time).  Round 0: the bracket ends; then one phase per distinct
        middle of the bits' brackets, so that every bracket halves."""
        if self.round == 0:
            return [[b[0] for b in self.br], [b[1] for b in self.br]]
        if self.round > self.steps:
            return []
        mids = []
        for i in range(self.n):
            for lo, hi, _ in self.brackets(i):
                m = (lo + hi) / 2
                if not any(abs(m - x) < self.grid() * 1e-3 for x in mids):
                    mids.append(m)
        return [[m] * self.n for m in sorted(mids)]

    def update(self, xs_list, out_list):
        if self.round == 0:
            (olo, ohi) = out_list
            for i in range(self.n):
                if olo[i] != "H" or ohi[i] != "S":
                    raise CharError(
                        "%s setup/hold %s bit %d: bracket does not hold (low end %s, high end %s;"
                        " expected H and S)" % (self.ctx.cname, self.key, i, olo[i], ohi[i]))
        else:
            tol = self.grid() * 1e-3
            for i in range(self.n):
                b = self.br[i]
                for lo, hi, kind in self.brackets(i):
                    m = (lo + hi) / 2
                    got = [outs[i] for xs, outs in zip(xs_list, out_list) if abs(xs[i] - m) < tol]
                    if len(got) != 1:
                        raise CharError("%s setup/hold %s bit %d: no probe at the middle of its"
                                        " %s bracket" % (self.ctx.cname, self.key, i, kind))
                    o = got[0]
                    if kind == "joint":
                        if o == "S":
                            b[1] = b[3] = m
                        elif o == "H":
                            b[0] = b[2] = m
                        else:
                            # N or U: neither passes
                            b[1] = m
                            b[2] = m
                    elif kind == "hold":
                        if o == "H":
                            b[0] = m
                        else:
                            b[1] = m
                    else:
                        if o == "S":
                            b[3] = m
                        else:
                            b[2] = m
        self.round += 1

    def result(self):
        """(setup per bit, hold per bit) in ns."""
        if self.round <= self.steps:
            raise CharError("%s setup/hold %s: %d of %d bisection rounds done"
                            % (self.ctx.cname, self.key, self.round - 1, self.steps))
        for i, b in enumerate(self.br):
            if b[1] - b[0] > self.res * 1.0001 or b[3] - b[2] > self.res * 1.0001:
                raise CharError("%s setup/hold %s bit %d: last bracket wider than %g ps"
                                % (self.ctx.cname, self.key, i, self.res / NS * 1e3))
        return [b[3] / NS for b in self.br], [-b[0] / NS for b in self.br]

    def verify_probes(self):
        """The probes that prove each figure finished (docs/characterization.md,
        section 6): on the bisection grid g, with k the whole steps of g in
        FINISHED_NS, setup (written x_s) passes at x_s + k g and fails at
        x_s - (k + 1) g; hold (written -x_h) passes at x_h - k g and fails
        at x_h + (k + 1) g.  Probes of one bit that fall together are one.
        Returns phases [(xs per bit, [(figure, passes), ...] per bit)]."""
        g = self.grid()
        k = band_steps(g)
        per_bit = []
        for b in self.br:
            xs_, xh_ = b[3], b[0]
            per_bit.append(merge_probes(
                [(xs_ + k * g, "setup", True), (xs_ - (k + 1) * g, "setup", False),
                 (xh_ - k * g, "hold", True), (xh_ + (k + 1) * g, "hold", False)], g))
        # one phase per distinct offset, every bit at it (as in the search);
        # each bit judged only where the probe is its own
        offsets = []
        for m in per_bit:
            for x, _ in m:
                if not any(abs(x - y) < g * 1e-3 for y in offsets):
                    offsets.append(x)
        phases = []
        for x in sorted(offsets):
            ex = []
            for m in per_bit:
                mine = [e for y, e in m if abs(x - y) < g * 1e-3]
                ex.append(mine[0] if mine else [])
            phases.append(([x] * self.n, ex))
        return phases

    def value(self, i, fig):
        """The figure written for bit i (ns): setup or hold."""
        return (self.br[i][3] if fig == "setup" else -self.br[i][0]) / NS

    @staticmethod
    def passes(fig, o):
        """Whether outcome o of a probe passes setup or hold."""
        return (o == "S") if fig == "setup" else (o == "H")

    def check(self, xs, expects, outs, setting):
        """Raise when a proving probe's outcome is not the expected one."""
        for i in range(self.n):
            o = outs[i]
            for fig, ok in expects[i]:
                got = self.passes(fig, o)
                if got == ok:
                    continue
                x0 = self.br[i][3] if fig == "setup" else self.br[i][0]
                val = x0 if fig == "setup" else -x0
                raise CharError(
                    "%s = %.4f ns is not finished (eslice specification, section 9): %s, the"
                    " probe %.2f ps %s it (offset %.4f ns) gives %s (%s), where %s must %s"
                    % (self.name(i, fig), val / NS, setting, abs(xs[i] - x0) / NS * 1e3,
                       "above" if (xs[i] - x0) * (1 if fig == "setup" else -1) > 0 else "below",
                       xs[i] / NS, o, OUTCOME[o], fig, "pass" if ok else "fail"))

    def phase(self, b, xs, sink, judges=(1.0,)):
        """Add the probe phase for per-bit offsets xs to bench b; the
        evaluation appends to sink one list per judging time (the judging
        time times each of judges) of the per-bit outcomes."""
        c = self.ctx
        nb = c.cell.nbits
        vdd = c.vdd
        di, ei, v1 = self.key
        sD, sE = c.cslews[di], c.cslews[ei]
        v0 = 1 - v1
        c.write(b, v0)
        tw = c.preclose(b, v0)
        d_pre = b.pre(sD, v1 == 1)
        e_pre = b.pre(sE, False)
        live = [x for x in xs if x is not None]
        te = tw + max(e_pre, max(x + d_pre for x in live))
        tds = [None if x is None else te - x for x in xs]
        b.edge("e", 0, te, sE)
        for i in range(nb):
            if tds[i] is not None:
                b.edge("d%d" % i, v1, tds[i], sD)
        # judge a judging time after E has fallen below CLOSED_FRAC and
        # every D has passed 1 - CLOSED_FRAC of its swing
        e_low = te + c.shapes.at(1 - chardefs.CLOSED_FRAC, False, sE)
        d_done = max(td for td in tds if td is not None) + \
            c.shapes.at(1 - chardefs.CLOSED_FRAC, v1 == 1, sD)
        tjs = [max(e_low, d_done) + c.judge * j for j in judges]
        c.reopen(b, tjs[-1])

        def ev(t, cols, te=te, tds=tds, tjs=tjs):
            res = []
            for tj in tjs:
                outs = []
                for i in range(nb):
                    if tds[i] is None:
                        outs.append(None)
                        continue
                    level = c.settled_state(t, cols, i, 0, tj)
                    if level is None:
                        # not settled at the judging time: neither passes
                        outs.append("U")
                        continue
                    if level == v1:
                        outs.append("S")
                        continue
                    t0 = min(tds[i] - d_pre, te - e_pre)
                    q = c.wave(cols, "q%d" % i)
                    glitch = measure.crosses(t, q, 0.5 * vdd, v1 == 1, t0, tj)
                    outs.append("N" if glitch else "H")
                res.append(outs)
            sink.append(res)
        b.evals.append((1, ev))


class MpwSearch:
    """Minimum pulse width of E high for one data value v1 at one E slew.
    The pulse's edges are linear ramps of the slew (0 to 100 % in slew /
    0.6).  The narrowest pulse that reaches full swing at the pin (its
    rising ramp has reached VDD when its falling ramp starts: a width of
    slew / 0.6) is tried first (round 0); if it stores v1 it is the
    result, else the bracket's high end is tried (round 1, it must pass)
    and bisection follows on the grid wFS + j (write wait) / 2^steps.  A
    width passes when every bit settles in v1."""

    kind = "mpw"

    def __init__(self, ctx, key):
        self.ctx = ctx
        self.key = key
        self.n = 1
        ei, v1 = key
        sE = ctx.cslews[ei]
        self.wfs = ctx.shapes.span(sE, True, False)[1] + ctx.shapes.span(sE, False, False)[0]
        self.lo = self.wfs
        self.hi = self.wfs + ctx.write_wait
        self.round = 0
        self.done = False
        self.res = chardefs.RESOLUTION_NS * NS
        self.steps = _steps(self.hi - self.lo, self.res)

    def grid(self):
        return self.ctx.write_wait / 2 ** self.steps

    def name(self, i, fig):
        ei, v1 = self.key
        c = self.ctx
        return "%s min_pulse_width of %s (E slew %g ns, writing %d)" % (
            c.cname, c.cell.enable, c.cslews[ei] / NS, v1)

    def probes(self):
        # round 0: the full-swing width alone; round 1, if it failed: the
        # high end of the bracket; then bisection
        if self.round == 0:
            return [[self.lo]]
        if self.done or self.round > self.steps + 1:
            return []
        if self.round == 1:
            return [[self.hi]]
        return [[(self.lo + self.hi) / 2]]

    def update(self, xs_list, out_list):
        if self.round == 0:
            (plo,), = out_list
            if plo:
                self.hi = self.lo
                self.done = True
        elif self.round == 1:
            (phi,), = out_list
            if not phi:
                raise CharError("%s min pulse width %s: a pulse %g ns wider than full swing"
                                " does not store the data" % (self.ctx.cname, self.key,
                                                               self.ctx.write_wait / NS))
        else:
            (x,), (p,) = xs_list[0], out_list[0]
            if p:
                self.hi = x
            else:
                self.lo = x
        self.round += 1

    def result(self):
        if not self.done and self.round <= self.steps + 1:
            raise CharError("%s min pulse width %s: %d of %d bisection rounds done"
                            % (self.ctx.cname, self.key, self.round - 1, self.steps))
        if self.hi < self.wfs:
            raise CharError("%s min pulse width %s: below full swing" % (self.ctx.cname, self.key))
        return self.hi / NS

    def verify_probes(self):
        """On the bisection grid g, with k the whole steps of g in
        FINISHED_NS: the width written, w, passes at w + k g and fails at
        w - (k + 1) g, unless that is narrower than full swing (not a
        pulse the definition allows: the width cannot move there)."""
        g = self.grid()
        k = band_steps(g)
        w = self.hi
        out = [([w + k * g], [[("min_pulse_width", True)]])]
        if w - (k + 1) * g >= self.wfs - g * 1e-3:
            out.append(([w - (k + 1) * g], [[("min_pulse_width", False)]]))
        return out

    def value(self, i, fig):
        """The width written (ns)."""
        return self.hi / NS

    @staticmethod
    def passes(fig, o):
        """Whether outcome o of a probe (the data stored) passes."""
        return o is True

    def check(self, xs, expects, outs, setting):
        for fig, ok in expects[0]:
            if self.passes(fig, outs[0]) == ok:
                continue
            raise CharError(
                "%s = %.4f ns is not finished (eslice specification, section 9): %s, a pulse"
                " %.2f ps %s it (%.4f ns) %s the data, where it must %s"
                % (self.name(0, fig), self.hi / NS, setting, abs(xs[0] - self.hi) / NS * 1e3,
                   "wider than" if xs[0] > self.hi else "narrower than", xs[0] / NS,
                   "stores" if outs[0] else "does not store", "store it" if ok else "not"))

    def phase(self, b, xs, sink, judges=(1.0,)):
        c = self.ctx
        nb = c.cell.nbits
        ei, v1 = self.key
        sE = c.cslews[ei]
        sD = c.slews[0]
        w = xs[0]
        c.write(b, 1 - v1)
        tf = b.t + b.pre(sD, False, False)
        tf_end = b.edge("e", 0, tf, sD, False)
        td = tf_end + b.pre(sD, v1 == 1, False) + 0.1 * NS
        td_end = td
        for i in range(nb):
            td_end = b.edge("d%d" % i, v1, td, sD, False)
        # the pulse: linear ramps of slew sE
        tp = td_end + 0.3 * NS + b.pre(sE, True, False)
        b.edge("e", 1, tp, sE, False)
        tpf = tp + w
        b.edge("e", 0, tpf, sE, False)
        e_low = tpf + c.shapes.at(1 - chardefs.CLOSED_FRAC, False, sE, False)
        tjs = [e_low + c.judge * j for j in judges]
        c.reopen(b, tjs[-1])
        tq0, tq1 = tf_end, tp - b.pre(sE, True, False)
        b.marks.append(tq1 - chardefs.DAMP_LEAD_NS * NS)
        # a fast pulse's step tied to the pulse (chardefs.MPW_FAST_RAMP_STEPS):
        # from its start to MPW_WINDOW_NS after E is closed, a breakpoint
        # every MPW_SPACING of the deck's largest step (halved with it in the
        # decks that prove the figure finished); whether the pulse is fast
        # is judged on the run's largest step, so that the proving decks
        # hold the same windows
        ramp = sE / 0.6
        if ramp < chardefs.MPW_FAST_RAMP_STEPS * chardefs.TMAX_SEARCH_NS * c.step_scale * NS:
            b.windows.append((tq1, e_low + chardefs.MPW_WINDOW_NS * NS,
                              b.tmax * chardefs.MPW_SPACING * NS))

        def ev(t, cols, tjs=tjs, tq0=tq0, tq1=tq1):
            for i in range(nb):
                # closed before the pulse: the old value held, settled
                c.expect_steady(t, cols, i, 0, tq0, tq1, 1 - v1, chardefs.RAIL_FRAC)
            res = []
            for tj in tjs:
                ok = True
                for i in range(nb):
                    # not settled at the judging time (None) fails
                    ok = c.settled_state(t, cols, i, 0, tj) == v1 and ok
                res.append([ok])
            sink.append(res)
        b.evals.append((1, ev))


def mpw_value(per_data_value):
    """The min_pulse_width written to Liberty: the pulse must write every
    data value, so the greatest of the widths found for each."""
    return measure.worst(per_data_value, largest=True)
