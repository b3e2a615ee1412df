"""Transient measurements by linear interpolation between samples.

    find_crossing(t, v, level, edge="rise", after=0.0, before=None) -> float | None
    crossing(t, v, level, edge="rise", after=0.0, before=None, name="signal") -> float
    value_at(t, v, when) -> float
    access_time(t, clk, dout, vdd, clk_edge_after, window) -> float
    split_at_edge(t, strobe, a, b, vdd, after) -> float
    difference_at_edge(t, strobe, a, b, vdd, after, fraction=0.5) -> float
    widest_split(t, strobe, pairs, vdd, after, fraction=0.5) -> float
    split_time(t, strobe, a, b, level, vdd, after, before) -> float
    lowest(t, v, start, stop) -> float
    rise_time(t, v, vdd, after) -> float
    write_delay(t, wl, node, vdd, after) -> float
    worst(values, kind="max") -> float
    mean_over(t, v, start, stop) -> float

Times are in seconds and voltages in volts. The edge is "rise", "fall" or
"either".
"""

import math

import numpy as np

from measure import MeasureError

EDGES = {"rise": "rises", "fall": "falls", "either": "crosses"}


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time has {t.size} points but the signal {v.size}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _half(vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply {vdd} V is not a positive voltage")
    return vdd / 2


def find_crossing(t, v, level, edge="rise", after=0.0, before=None):
    """Time of the first crossing of level in [after, before], or None."""
    t, v = _checked(t, v)
    if edge not in EDGES:
        raise MeasureError(f"edge {edge!r} is not one of {', '.join(EDGES)}")
    if not math.isfinite(level):
        raise MeasureError(f"level {level} is not a voltage")
    if before is not None and before <= after:
        raise MeasureError(f"window {after:.4g} s to {before:.4g} s is empty")

    # Window, with its ends interpolated
    start = max(after, t[0])
    stop = t[-1] if before is None else min(before, t[-1])
    if stop <= start:
        return None
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))

    # Samples exactly at the level carry no side, so a waveform that only
    # touches the level does not cross it.
    side = np.sign(values - level)
    placed = np.flatnonzero(side)
    sides = side[placed]
    changes = np.flatnonzero(sides[:-1] != sides[1:])
    if edge == "rise":
        changes = changes[sides[changes] < 0]
    elif edge == "fall":
        changes = changes[sides[changes] > 0]
    if changes.size == 0:
        return None

    first = placed[changes[0]]
    second = placed[changes[0] + 1]
    if second > first + 1:
        return float(times[first + 1])
    fraction = (level - values[first]) / (values[second] - values[first])
    return float(times[first] + fraction * (times[second] - times[first]))


def crossing(t, v, level, edge="rise", after=0.0, before=None, name="signal"):
    """Time of the first crossing of level in [after, before]; raises if there is none."""
    when = find_crossing(t, v, level, edge, after, before)
    if when is None:
        window = f"after {after:.4g} s"
        if before is not None:
            window += f" and before {before:.4g} s"
        raise MeasureError(f"{name} never {EDGES[edge]} through {level:.4g} V {window}")
    return when


def value_at(t, v, when):
    """Value of v at time when, which must lie within the span of t."""
    t, v = _checked(t, v)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when:.4g} s is outside the span {t[0]:.4g} s to {t[-1]:.4g} s")
    return float(np.interp(when, t, v))


def access_time(t, clk, dout, vdd, clk_edge_after, window):
    """Clock rise through vdd/2 to the data output crossing vdd/2, in seconds."""
    half = _half(vdd)
    if not window > 0:
        raise MeasureError(f"access window {window} s is not positive")
    edge = crossing(t, clk, half, "rise", after=clk_edge_after, name="clock")
    data = crossing(t, dout, half, "either", after=edge, before=edge + window, name="data output")
    return data - edge


def split_at_edge(t, strobe, a, b, vdd, after):
    """Difference |a - b| in volts when strobe first rises through vdd/2 after after."""
    return abs(difference_at_edge(t, strobe, a, b, vdd, after))


def difference_at_edge(t, strobe, a, b, vdd, after, fraction=0.5):
    """Signed difference a - b in volts when strobe first rises through fraction of vdd after after."""
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction {fraction} of the supply is not between 0 and 1")
    when = crossing(t, strobe, 2 * fraction * _half(vdd), "rise", after=after, name="strobe")
    return value_at(t, a, when) - value_at(t, b, when)


def widest_split(t, strobe, pairs, vdd, after, fraction=0.5):
    """Largest |a - b| over the (a, b) pairs when strobe first rises through fraction of vdd after after."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no signal pairs to compare")
    return worst([abs(difference_at_edge(t, strobe, a, b, vdd, after, fraction)) for a, b in pairs], "max")


def split_time(t, strobe, a, b, level, vdd, after, before):
    """Strobe rise through vdd/2 after after to a - b first rising through level, in seconds.

    The difference is signed, so a pair that starts split the other way must
    first cross zero. It must reach level before before.
    """
    if not (math.isfinite(level) and level > 0):
        raise MeasureError(f"split level {level} V is not a positive voltage")
    t, a = _checked(t, a)
    _, b = _checked(t, b)
    rise = crossing(t, strobe, _half(vdd), "rise", after=after, before=before, name="strobe")
    difference = a - b
    if value_at(t, difference, rise) >= level:
        return 0.0
    split = crossing(t, difference, level, "rise", after=rise, before=before, name="split")
    return split - rise


def _window(t, v, start, stop):
    """t and v checked, with start to stop a window inside t."""
    t, v = _checked(t, v)
    if not stop > start:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s leaves the span {t[0]:.4g} s to {t[-1]:.4g} s")
    return t, v


def lowest(t, v, start, stop):
    """Lowest value of v from start to stop, both ends interpolated."""
    t, v = _window(t, v, start, stop)
    ends = np.interp([start, stop], t, v)
    return float(np.concatenate((ends, v[(t > start) & (t < stop)])).min())


def rise_time(t, v, vdd, after):
    """10% to 90% of vdd on the first rise through 10% after after, in seconds."""
    _half(vdd)
    start = crossing(t, v, 0.1 * vdd, "rise", after=after, name="signal at 10%")
    stop = crossing(t, v, 0.9 * vdd, "rise", after=start, name="signal at 90%")
    if find_crossing(t, v, 0.1 * vdd, "fall", after=start, before=stop) is not None:
        raise MeasureError("the signal falls back through 10% before it reaches 90%")
    return stop - start


def write_delay(t, wl, node, vdd, after):
    """Wordline rise through vdd/2 to the storage node crossing vdd/2, in seconds."""
    half = _half(vdd)
    rise = crossing(t, wl, half, "rise", after=after, name="wordline")
    flip = crossing(t, node, half, "either", after=rise, name="storage node")
    return flip - rise


def worst(values, kind="max"):
    """Largest (kind "max") or smallest (kind "min") of a non-empty list."""
    if kind not in ("max", "min"):
        raise MeasureError(f"kind {kind!r} is neither max nor min")
    try:
        numbers = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{values!r} are not numbers") from None
    if numbers.ndim != 1 or numbers.size == 0:
        raise MeasureError("no values to take the worst of")
    if not np.all(np.isfinite(numbers)):
        raise MeasureError(f"values hold nan or inf: {numbers.tolist()}")
    return float(numbers.max() if kind == "max" else numbers.min())


def mean_over(t, v, start, stop):
    """Time average of v from start to stop by the trapezoid rule, both ends interpolated."""
    t, v = _window(t, v, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))
