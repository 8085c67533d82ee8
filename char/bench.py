"""Decks of the characterizer: the cell netlist instantiated by its
.subckt ports, ideal supplies, one PWL source per input, loads on the
outputs, a transient (or a DC sweep) and the waveforms written with
wrdata for the measurements in Python.
"""
import os
import re

import chardefs
import edges

NS = 1e-9


def subckt_ports(netlist, cell):
    """Port names of `.subckt cell ...` in netlist (continuation lines
    joined).  An error when the subcircuit is not there."""
    with open(netlist) as fh:
        text = fh.read()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = None
    for l in lines:
        f = l.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1].lower() == cell.lower():
            if found is not None:
                raise RuntimeError("%s defines .subckt %s twice" % (netlist, cell))
            found = [x for x in f[2:] if "=" not in x]
    if found is None:
        raise RuntimeError("%s holds no .subckt %s" % (netlist, cell))
    return found


class Cell:
    """The per-cell description (pins and arcs), checked against the
    netlist's ports."""

    def __init__(self, desc, netlist):
        self.name = desc["cell"]
        if desc.get("function") != "latch_high":
            raise RuntimeError("cell %s: only function latch_high is known, not %r"
                               % (self.name, desc.get("function")))
        self.enable = desc["enable"]
        self.power = desc["power"]
        self.ground = desc["ground"]
        self.bits = [(b["d"], b["q"]) for b in desc["bits"]]
        if not self.bits:
            raise RuntimeError("cell %s has no bits" % self.name)
        # the inverted output of each bit, or None
        self.qn = [b.get("qn") for b in desc["bits"]]
        if any(self.qn) and not all(self.qn):
            raise RuntimeError("cell %s: either every bit or no bit has an inverted output"
                               % self.name)
        self.buses = desc.get("buses", {})
        self.ties = {k.lower(): v for k, v in desc.get("ties", {}).items()}
        self.netlist = os.path.abspath(netlist)
        self.ports = subckt_ports(self.netlist, self.name)
        known = {self.enable.lower(), self.power.lower(), self.ground.lower()}
        for (d, q), qn in zip(self.bits, self.qn):
            known |= {d.lower(), q.lower()}
            if qn:
                known.add(qn.lower())
        low = [p.lower() for p in self.ports]
        missing = sorted(k for k in known if k not in low)
        extra = sorted(p for p in self.ports
                       if p.lower() not in known and p.lower() not in self.ties)
        if missing or extra:
            raise RuntimeError("cell %s: netlist ports %s do not match the description"
                               " (missing %s, unknown %s)"
                               % (self.name, " ".join(self.ports), missing, extra))
        self.nbits = len(self.bits)

    def outputs(self, i):
        """The output roles of bit i: (role, pin, inverted)."""
        out = [("q%d" % i, self.bits[i][1], False)]
        if self.qn[i]:
            out.append(("qn%d" % i, self.qn[i], True))
        return out

    def roles(self):
        """Every output role of the cell, bit by bit."""
        return [r for i in range(self.nbits) for r, _, _ in self.outputs(i)]

    def instance(self, name, nets):
        """An X line; nets maps the role names e, vdd, vss, d<i>, q<i> to
        deck nets."""
        role = {self.enable.lower(): "e", self.power.lower(): "vdd",
                self.ground.lower(): "vss"}
        for i, (d, q) in enumerate(self.bits):
            role[d.lower()] = "d%d" % i
            role[q.lower()] = "q%d" % i
            if self.qn[i]:
                role[self.qn[i].lower()] = "qn%d" % i
        conn = []
        for p in self.ports:
            r = role.get(p.lower())
            if r is None:
                tie = self.ties[p.lower()].lower()
                r = {self.power.lower(): "vdd", self.ground.lower(): "vss"}.get(tie)
                if r is None:
                    raise RuntimeError("port %s is tied to %s, which is neither %s nor %s"
                                       % (p, tie, self.power, self.ground))
            conn.append(nets[r])
        return wrap("X%s %s %s" % (name, " ".join(conn), self.name))


def wrap(line, width=100):
    out = []
    cur = ""
    for w in line.split(" "):
        if cur and len(cur) + 1 + len(w) > width:
            out.append(cur)
            cur = "+ " + w
        else:
            cur = (cur + " " + w) if cur else w
    out.append(cur)
    return "\n".join(out)


def step_points(windows, tstop, marks=()):
    """PWL points (t, V) of the step source: a vertex every spacing inside
    each window (merged where windows overlap, the finer spacing kept) and
    one at each mark, a small zigzag so that no two vertices are alike."""
    times = set(round(m * 1e15) for m in marks if 1e-12 < m < tstop * 0.999)
    for a, b, h in windows:
        a = max(a, 1e-12)
        b = min(b, tstop * 0.999)
        n = int((b - a) / h) + 1
        for k in range(n + 1):
            times.add(round((a + k * (b - a) / max(n, 1)) * 1e15))
    ts = sorted(times)
    pts = [(0.0, 0.0)]
    for j, tf in enumerate(ts):
        t = tf * 1e-15
        if t > pts[-1][0]:
            pts.append((t, 1e-3 * (j % 2)))
    pts.append((tstop, 0.0))
    return pts


class Bench:
    """One transient deck: sources E and D<i>, instances with loads.

    Every instance shares the input sources and has its own supply source
    (VVDD<k>), so that the energy each instance draws can be read apart.
    insts is a list of load maps, one per instance: output role (q<i>,
    qn<i>) -> load in pF; a role that is not named gets the least load of
    the axis."""

    def __init__(self, ctx, title, insts, tmax_ns):
        self.ctx = ctx
        self.tmax = tmax_ns * ctx.step_scale
        self.title = title
        self.insts = [dict(m) for m in insts]
        self.src = {"e": edges.Source(1)}
        for i in range(ctx.cell.nbits):
            self.src["d%d" % i] = edges.Source(0)
        self.t = 0.2 * NS
        self.evals = []
        # step windows: (start s, end s, vertex spacing s); see deck()
        self.windows = []
        # marks: times (s) at which a breakpoint is placed (see deck())
        self.marks = []

    # -- time helpers (s) --------------------------------------------------
    def pre(self, slew, rising, shaped=True):
        return self.ctx.shapes.span(slew, rising, shaped)[0]

    def post(self, slew, rising, shaped=True):
        return self.ctx.shapes.span(slew, rising, shaped)[1]

    def edge(self, name, level, t50, slew, shaped=True):
        """An edge of source name to level with 50 % at t50.  Returns the
        time the edge ends (t50 when no edge was needed)."""
        rising = level == 1
        if self.src[name].to(level, t50, slew, shaped):
            return t50 + self.post(slew, rising, shaped)
        return t50

    def level(self, name):
        return self.src[name].level

    def net(self, role, inst):
        return "%s_%d" % (role, inst)

    def load(self, role, inst):
        return self.insts[inst].get(role, self.ctx.loads[0])

    # -- deck ---------------------------------------------------------------
    def deck(self, out):
        ctx = self.ctx
        c = ctx.corner
        tstop = self.t
        for s in self.src.values():
            for t50, slew, rising, shaped in s.edges:
                tstop = max(tstop, t50 + ctx.shapes.span(slew, rising, shaped)[1])
        tstop += 0.1 * NS
        vdd = c["vdd"]
        L = ["* eslice characterization: %s (%s, %s)" % (self.title, ctx.cell.name, ctx.cname),
             ".lib cornerMOSlv.lib %s" % c["model"],
             ".include %s" % ctx.cell.netlist,
             ".temp %g" % c["temp"],
             ".option method=%s" % chardefs.INTEGRATION,
             "VVSS vss 0 0"]
        for name in sorted(self.src):
            pts = self.src[name].pwl(ctx.shapes, vdd, tstop)
            L.append(wrap("V%s %s 0 PWL(%s)" % (name.upper(), name, edges.pwl_text(pts))))
        if self.windows or self.marks:
            # A source tied to nothing else whose PWL vertices, spaced as
            # each window asks, are breakpoints: ngspice lands on each and
            # restarts with a step a tenth of the distance to the next, so
            # the step inside a window is under its spacing.  A mark is one
            # more breakpoint: ngspice restarts there with a first-order
            # (backward Euler) step, which ends the numerical ringing that
            # the trapezoidal rule leaves on a stiff node, so that a
            # settled-state check a little later reads the circuit's own
            # level.
            L.append(wrap("VSTEP stp 0 PWL(%s)" % edges.pwl_text(
                step_points(self.windows, tstop, self.marks))))
        roles = ctx.cell.roles()
        for k in range(len(self.insts)):
            L.append("VVDD%d vdd%d 0 %g" % (k, k, vdd))
            nets = {"e": "e", "vdd": "vdd%d" % k, "vss": "vss"}
            for i in range(ctx.cell.nbits):
                nets["d%d" % i] = "d%d" % i
            for r in roles:
                nets[r] = self.net(r, k)
                L.append("CL_%s_%d %s 0 %.6gp" % (r, k, self.net(r, k), self.load(r, k)))
            L.append(ctx.cell.instance("C%d" % k, nets))
        vecs = ["v(%s)" % n for n in sorted(self.src)]
        vecs += ["i(v%s)" % n for n in sorted(self.src)]
        for k in range(len(self.insts)):
            vecs += ["v(%s)" % self.net(r, k) for r in roles]
            vecs.append("i(vvdd%d)" % k)
        L += [".control",
              "tran %gp %.6gn 0 %gp" % (self.tmax * 1e3, tstop / NS, self.tmax * 1e3),
              "set wr_singlescale",
              "set wr_vecnames",
              wrap("wrdata %s %s" % (out, " ".join(vecs))),
              ".endc", ".end", ""]
        self.tstop = tstop
        return "\n".join(L)


def leak_deck(ctx, states, out):
    """DC deck for static leakage: one instance per state, each with its own
    supply and its own input sources.  A swept source S drives, through
    behavioural sources, every instance from a transparent start (E high,
    D = the state's Q) to the state: E falls while S goes 0..0.2, then D
    moves to the state's D while S goes 0.2..2, in small steps.  The sweep
    carries the stored value along (each point starts from the last), so
    the latch keeps its Q; Q is checked at the end.  Each input reaches its
    pin through a 0 V source (VI<pin>_<k>) that reads the current the
    input draws, so that the power every source delivers can be summed."""
    c = ctx.corner
    vdd = c["vdd"]
    cell = ctx.cell
    L = ["* eslice characterization: leakage (%s, %s)" % (cell.name, ctx.cname),
         ".lib cornerMOSlv.lib %s" % c["model"],
         ".include %s" % cell.netlist,
         ".temp %g" % c["temp"],
         "VS s 0 0",
         "VVSS vss 0 0"]
    vecs = []
    for k, st in enumerate(states):
        e, ds, qs = st
        L.append("VVDD%d vdd%d 0 %g" % (k, k, vdd))
        ea, eb = 1, e
        L.append("BE%d es%d 0 V = %g * (%d + (%d - %d) * min(1, max(0, V(s) / 0.2)))"
                 % (k, k, vdd, ea, eb, ea))
        L.append("VIE_%d es%d e%d 0" % (k, k, k))
        nets = {"e": "e%d" % k, "vdd": "vdd%d" % k, "vss": "vss"}
        vecs += ["v(e%d)" % k, "i(vie_%d)" % k]
        for i in range(cell.nbits):
            a, b = qs[i], ds[i]
            L.append("BD%d_%d ds%d_%d 0 V = %g * (%d + (%d - %d) * min(1, max(0, (V(s) - 0.2) / 1.8)))"
                     % (i, k, i, k, vdd, a, b, a))
            L.append("VID%d_%d ds%d_%d d%d_%d 0" % (i, k, i, k, i, k))
            nets["d%d" % i] = "d%d_%d" % (i, k)
            vecs += ["v(d%d_%d)" % (i, k), "i(vid%d_%d)" % (i, k)]
            for r, _, _ in cell.outputs(i):
                nets[r] = "%s_%d" % (r, k)
                vecs.append("v(%s_%d)" % (r, k))
        L.append(cell.instance("L%d" % k, nets))
        vecs.append("i(vvdd%d)" % k)
    n = chardefs.LEAK_SWEEP_POINTS
    L += [".control",
          "dc VS 0 2 %g" % (2.0 / n),
          "set wr_singlescale",
          "set wr_vecnames",
          wrap("wrdata %s %s" % (out, " ".join(vecs))),
          ".endc", ".end", ""]
    return "\n".join(L)
