"""Waveform arithmetic of the characterizer (pure functions, no I/O).

Waveforms are two lists: times t (s, increasing) and values v.  Crossings
are found by linear interpolation between simulated points, as ngspice's
own measure does.
"""
import math


class MeasureError(Exception):
    """A measurement that could not be made (no crossing, bad window)."""


def _window(t, t0, t1):
    n = len(t)
    if n < 2:
        raise MeasureError("waveform has fewer than two points")
    if t0 is None:
        t0 = t[0]
    if t1 is None:
        t1 = t[-1]
    if t1 <= t0:
        raise MeasureError("empty window %.4g..%.4g" % (t0, t1))
    if t0 < t[0] - 1e-18 or t1 > t[-1] * (1 + 1e-9) + 1e-18:
        raise MeasureError("window %.4g..%.4g outside the run %.4g..%.4g"
                           % (t0, t1, t[0], t[-1]))
    return t0, t1


def crossing(t, v, level, rising, t0=None, t1=None, which=1):
    """Time of the which-th crossing of level in the given direction within
    [t0, t1].  Raises MeasureError when there is none."""
    t0, t1 = _window(t, t0, t1)
    count = 0
    for i in range(1, len(t)):
        if t[i] < t0:
            continue
        if t[i - 1] > t1:
            break
        a, b = v[i - 1], v[i]
        hit = (a < level <= b) if rising else (a > level >= b)
        if not hit:
            continue
        tc = t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
        if tc < t0 or tc > t1:
            continue
        count += 1
        if count == which:
            return tc
    raise MeasureError("no %s crossing of %.4g between %.4g and %.4g s"
                       % ("rising" if rising else "falling", level, t0, t1))


def crosses(t, v, level, rising, t0=None, t1=None):
    """True when v crosses level in the given direction within [t0, t1]."""
    try:
        crossing(t, v, level, rising, t0, t1)
        return True
    except MeasureError:
        return False


def value_at(t, v, at):
    _window(t, t[0], at if at > t[0] else t[0] + 1e-30)
    if at <= t[0]:
        return v[0]
    for i in range(1, len(t)):
        if t[i] >= at:
            a = (at - t[i - 1]) / (t[i] - t[i - 1]) if t[i] > t[i - 1] else 1.0
            return v[i - 1] + a * (v[i] - v[i - 1])
    raise MeasureError("time %.4g after the end of the run" % at)


def integral(t, v, t0, t1):
    """Trapezoidal integral of v over [t0, t1]."""
    t0, t1 = _window(t, t0, t1)
    total = 0.0
    for i in range(1, len(t)):
        a, b = t[i - 1], t[i]
        if b <= t0 or a >= t1:
            continue
        lo, hi = max(a, t0), min(b, t1)
        va = v[i - 1] + (v[i] - v[i - 1]) * (lo - a) / (b - a)
        vb = v[i - 1] + (v[i] - v[i - 1]) * (hi - a) / (b - a)
        total += 0.5 * (va + vb) * (hi - lo)
    return total


def extreme(t, v, t0, t1, largest):
    """Largest (largest=True) or least value of v in [t0, t1]."""
    t0, t1 = _window(t, t0, t1)
    vals = [value_at(t, v, t0), value_at(t, v, t1)]
    vals += [v[i] for i in range(len(t)) if t0 <= t[i] <= t1]
    return max(vals) if largest else min(vals)


def slew(t, v, vdd, rising, t0, t1):
    """20 %-80 % transition time of the first edge in [t0, t1]."""
    lo = vdd * 0.20
    hi = vdd * 0.80
    if rising:
        a = crossing(t, v, lo, True, t0, t1)
        b = crossing(t, v, hi, True, a, t1)
    else:
        a = crossing(t, v, hi, False, t0, t1)
        b = crossing(t, v, lo, False, a, t1)
    return b - a


def worst(values, largest=True):
    """The greatest (largest=True) or least of a non-empty list of finite
    numbers.  Used wherever a worst case is written to Liberty."""
    vals = list(values)
    if not vals:
        raise MeasureError("no values to take the worst of")
    for x in vals:
        if not isinstance(x, (int, float)) or not math.isfinite(x):
            raise MeasureError("non-finite value %r" % (x,))
    best = vals[0]
    for x in vals[1:]:
        if (x > best) if largest else (x < best):
            best = x
    return best


def finite(x, what):
    if not isinstance(x, (int, float)) or not math.isfinite(x):
        raise MeasureError("%s is not a finite number: %r" % (what, x))
    return x
