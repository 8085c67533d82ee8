"""Input edges of the characterizer.

A linear ramp as input edge makes delays that differ from the kit's tables
by up to 12 % (below), because a real driver's edge is curved.  So every
input edge here has the shape of an inverter's output: at each corner, one
short ngspice run drives an inverter (0.74 um NMOS, 1.12 um PMOS, kit
minimum length) with a 5 ps ramp into 50 fF; its rising and falling output
waveforms are normalised to 0..1 in voltage and to a 20 %-80 % time of 1
in time (origin at the 50 % point), cut at 0.2 % and 99.8 % (where the
edge starts at 0 and ends at 1), and thinned to about a dozen points
(error under 0.2 % of the swing between 5 % and 95 %, under 1 % in the
tails), the same points at every slew; the thinned polyline is what the
simulator sees, so its own 50 % point and 20 %-80 % time set the time
axis.  An edge of slew S
(20 %-80 %, as the Liberty index) is that shape stretched by S and placed
with its 50 % point at the wanted time.  Such a heavily loaded,
fast-driven inverter edge reproduced the kit's sg13g2_inv_1 typ delay
table at 18 points (input slews 0.0186, 0.3294, 1.263 ns; loads 0.001,
0.039, 0.108 pF; both edges) within 3.3 % (mean 0.5 %), where a linear
ramp missed by up to 12 % (development runs under build/chardev, ngspice,
typ corner).

A source is a level and a sequence of edges; edges that overlap in time
(a short pulse with slow edges) are combined as the lesser of the two for
a high pulse and the greater for a low pulse, with exact crossing points.
"""
import os

import measure

SHAPE_CUT = 0.002
THIN_TOL = 0.002
THIN_TOL_TAIL = 0.01

SHAPE_DECK = """* eslice characterization: inverter edge shape ({corner})
.lib cornerMOSlv.lib {model}
.temp {temp}
VVDD vdd 0 {vdd}
VA a 0 PWL(0 0 100p 0 105p {vdd} 3100p {vdd} 3105p 0)
XN y a 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
CY y 0 50f
.control
tran 0.1p 6n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata {out} v(y)
.endc
.end
"""


def shape_deck(corner, c, out):
    return SHAPE_DECK.format(corner=corner, model=c["model"], temp=c["temp"],
                             vdd=c["vdd"], out=out)


def _raw(t, y):
    """y rises 0..1.  The simulated edge between SHAPE_CUT and
    1 - SHAPE_CUT as points (t - t50, y), starting at 0 and ending at 1."""
    t50 = measure.crossing(t, y, 0.5, True)
    ta = measure.crossing(t, y, SHAPE_CUT, True)
    tb = measure.crossing(t, y, 1 - SHAPE_CUT, True)
    pts = [(ta - t50, 0.0)]
    for ti, yi in zip(t, y):
        if ta < ti < tb:
            pts.append((ti - t50, yi))
    pts.append((tb - t50, 1.0))
    return pts


def _normalise(pts, tol_core, tol_tail):
    """Thinned shape as points (x, y), with x such that the thinned
    polyline itself crosses 50 % at x = 0 and takes exactly 1 from 20 % to
    80 %."""
    pts = _thin(pts, tol_core, tol_tail)
    xs = [p[0] for p in pts]
    ys = [p[1] for p in pts]
    x20 = measure.crossing(xs, ys, 0.2, True)
    x50 = measure.crossing(xs, ys, 0.5, True)
    x80 = measure.crossing(xs, ys, 0.8, True)
    s = x80 - x20
    if s <= 0:
        raise measure.MeasureError("edge shape has no 20-80 % time")
    return [((x - x50) / s, yy) for x, yy in pts]


def _thin(pts, tol_core, tol_tail):
    """Greedy thinning: from each kept point, the farthest point such that
    the straight line to it passes every dropped point within tol_core
    where the edge is between 5 % and 95 % (where a receiving gate
    switches) and within tol_tail in the tails."""
    keep = [pts[0]]
    i = 0
    n = len(pts)
    while i < n - 1:
        best = i + 1
        j = i + 2
        while j < n:
            x0, y0 = pts[i]
            x1, y1 = pts[j]
            ok = True
            for k in range(i + 1, j):
                xk, yk = pts[k]
                yl = y0 + (y1 - y0) * (xk - x0) / (x1 - x0)
                tol = tol_core if 0.05 <= yk <= 0.95 else tol_tail
                if abs(yl - yk) > tol:
                    ok = False
                    break
            if not ok:
                break
            best = j
            j += 1
        keep.append(pts[best])
        i = best
    return keep


def shapes_from_wrdata(path, vdd):
    """(rise, fall) normalised shapes from the shape run's output: the
    inverter output falls after the input rises (first half) and rises
    after the input falls (second half)."""
    t, cols = read_wrdata(path)
    v = cols["v(y)"]
    half = 3.0e-9
    t1 = [x for x in t if x < half]
    v1 = [v[i] for i in range(len(t1))]
    t2 = t[len(t1):]
    v2 = v[len(t1):]
    fall = _raw(t1, [1 - x / vdd for x in v1])
    rise = _raw(t2, [x / vdd for x in v2])
    return rise, fall


def read_wrdata(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header of
    names, then rows.  Returns (time, {name: values})."""
    with open(path) as fh:
        lines = [l.split() for l in fh if l.strip()]
    if len(lines) < 3:
        raise measure.MeasureError("%s holds no data" % path)
    names = lines[0]
    cols = {n: [] for n in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise measure.MeasureError("%s: a row has %d fields, the header %d"
                                    % (path, len(row), len(names)))
        for n, x in zip(names, row):
            cols[n].append(float(x))
    t = cols.pop(names[0])
    return t, cols


class Shapes:
    """Rising and falling edge shapes of one corner, thinned once (within
    THIN_TOL of the swing between 5 % and 95 %, THIN_TOL_TAIL in the
    tails): an edge of any slew is the same polyline stretched in time."""

    def __init__(self, rise, fall):
        self.raw = {True: rise, False: fall}
        self.thinned = {r: _normalise(self.raw[r], THIN_TOL, THIN_TOL_TAIL)
                        for r in (True, False)}

    def write_table(self, path):
        """The simulated inverter edges as a table: for each point, the
        time from the 50 % point in ps (of the inverter's own edge, as
        simulated) and in units of its 20 %-80 % time, and the progress
        0..1; rising edge first."""
        with open(path, "w") as fh:
            fh.write("# edge  t-t50 (ps)  (t-t50)/slew  progress (0..1)\n")
            for rising in (True, False):
                pts = self.raw[rising]
                xs = [p[0] for p in pts]
                ys = [p[1] for p in pts]
                s = measure.crossing(xs, ys, 0.8, True) - measure.crossing(xs, ys, 0.2, True)
                for x, y in pts:
                    fh.write("%s %.4f %.6f %.6f\n" % ("rise" if rising else "fall",
                                                       x * 1e12, x / s, y))

    def write_thinned(self, path):
        """The thinned edges that every deck uses: for each vertex, the time
        from the polyline's own 50 % point in units of its own 20 %-80 %
        time, and the progress 0..1; rising edge first."""
        with open(path, "w") as fh:
            fh.write("# edge  (t-t50)/slew  progress (0..1)   (vertices of the PWL edges)\n")
            for rising in (True, False):
                for x, y in self.thinned[rising]:
                    fh.write("%s %.6f %.6f\n" % ("rise" if rising else "fall", x, y))

    def shape(self, slew, rising):
        return self.thinned[rising]

    def edge(self, t50, slew, rising, shaped=True):
        """Progress 0..1 of one edge as absolute (t, y) points (s).  An
        edge that is not measured (shaped=False) is a linear ramp with the
        same 20 %-80 % time: two breakpoints instead of a dozen."""
        if not shaped:
            half = slew / 1.2
            return [(t50 - half, 0.0), (t50 + half, 1.0)]
        return [(t50 + x * slew, y) for x, y in self.shape(slew, rising)]

    def at(self, progress, rising, slew, shaped=True):
        """Time (s) from the 50 % point at which an edge of this slew
        reaches the given progress (0..1); a linear ramp (shaped=False)
        runs from 0 to 1 in slew / 0.6."""
        if not shaped:
            return (progress - 0.5) * slew / 0.6
        p = self.shape(slew, rising)
        return measure.crossing([a for a, _ in p], [b for _, b in p], progress, True) * slew

    def span(self, slew, rising, shaped=True):
        """(before, after) the 50 % point, in s, of an edge of this slew."""
        if not shaped:
            return slew / 1.2, slew / 1.2
        p = self.shape(slew, rising)
        return -p[0][0] * slew, p[-1][0] * slew


def _eval(pts, t):
    if t <= pts[0][0]:
        return pts[0][1]
    if t >= pts[-1][0]:
        return pts[-1][1]
    lo, hi = 0, len(pts) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if pts[mid][0] <= t:
            lo = mid
        else:
            hi = mid
    (ta, ya), (tb, yb) = pts[lo], pts[hi]
    return ya + (yb - ya) * (t - ta) / (tb - ta)


def _combine(a, b, take_min):
    """Pointwise min or max of two piecewise-linear functions (constant
    outside their points), with exact crossing points."""
    ts = sorted(set([p[0] for p in a] + [p[0] for p in b]))
    out = []
    prev = None
    for t in ts:
        va, vb = _eval(a, t), _eval(b, t)
        if prev is not None:
            tp, pa, pb = prev
            d0, d1 = pa - pb, va - vb
            if d0 * d1 < 0:
                tc = tp + (t - tp) * d0 / (d0 - d1)
                out.append((tc, _eval(a, tc)))
        out.append((t, min(va, vb) if take_min else max(va, vb)))
        prev = (t, va, vb)
    return out


class Source:
    """One input: an initial level (0 or 1) and edges (t50 s, slew s)."""

    def __init__(self, level):
        if level not in (0, 1):
            raise ValueError("source level must be 0 or 1")
        self.level0 = level
        self.level = level
        self.edges = []

    def to(self, level, t50, slew, shaped=True):
        """An edge to level at t50 (no edge when already there).  Returns
        True when an edge was added."""
        if level == self.level:
            return False
        if self.edges and t50 < self.edges[-1][0]:
            raise ValueError("edges of one source must be in time order")
        self.edges.append((t50, slew, level == 1, shaped))
        self.level = level
        return True

    def pwl(self, shapes, vdd, tstop):
        """PWL points (t, V) from 0 to tstop."""
        if not self.edges:
            return [(0.0, self.level0 * vdd), (tstop, self.level0 * vdd)]
        comp = None
        for t50, slew, rising, shaped in reversed(self.edges):
            e = shapes.edge(t50, slew, rising, shaped)
            if not rising:
                e = [(t, 1 - y) for t, y in e]
            comp = e if comp is None else _combine(e, comp, take_min=rising)
        pts = [(t, y * vdd) for t, y in comp]
        if pts[0][0] <= 0:
            raise ValueError("an edge starts at or before time 0")
        if pts[-1][0] >= tstop:
            raise ValueError("an edge ends after the end of the run")
        first = (0.0, pts[0][1])
        last = (tstop, pts[-1][1])
        out = [first]
        for p in pts:
            if p[0] - out[-1][0] > 1e-16:
                out.append(p)
        out.append(last)
        return out


def pwl_text(points):
    return " ".join("%.9e %.6e" % p for p in points)


def ensure_dir(d):
    os.makedirs(d, exist_ok=True)
    return d
