import math

import numpy as np


def _curve(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"{what}: the two arrays differ in shape ({x.shape}, {y.shape})")
    if x.size < 2:
        raise ValueError(f"{what}: fewer than two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{what}: NaN or infinite value")
    return x, y


def _waveform(t, v):
    t, v = _curve(t, v, "waveform")
    if np.any(np.diff(t) < 0):
        raise ValueError("waveform: time runs backwards")
    return t, v


def crossing_time(t, v, level, edge, after=None):
    t, v = _waveform(t, v)
    if edge == "rise":
        hits = (v[:-1] < level) & (v[1:] >= level)
    elif edge == "fall":
        hits = (v[:-1] > level) & (v[1:] <= level)
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    index = np.flatnonzero(hits)
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    if after is not None:
        times = times[times >= after]
    return float(times[0]) if times.size else None


def hold_snm(butterfly):
    # curve 1 is y = f(x), curve 2 is x = g(y), both drawn in the (x, y) plane
    (x1, y1), (x2, y2) = butterfly
    along1, across1 = _rotate(*_curve(x1, y1, "first curve"))
    along2, across2 = _rotate(*_curve(x2, y2, "second curve"))

    start = max(along1[0], along2[0])
    stop = min(along1[-1], along2[-1])
    grid = np.union1d(along1, along2)
    grid = grid[(grid >= start) & (grid <= stop)]
    if grid.size < 2:
        raise ValueError("butterfly: the two curves do not overlap")

    # gap > 0 in the upper-left lobe, < 0 in the lower-right one
    gap = np.interp(grid, along1, across1) - np.interp(grid, along2, across2)

    # best split between the lobes, so a missing lobe gives zero or less
    upper = np.maximum.accumulate(gap)
    lower = np.maximum.accumulate(-gap[::-1])[::-1]
    diagonal = np.max(np.minimum(upper[:-1], lower[1:]))
    return float(diagonal / math.sqrt(2))


def _rotate(x, y):
    along = (x - y) / math.sqrt(2)
    across = (x + y) / math.sqrt(2)
    order = np.argsort(along, kind="stable")
    return along[order], across[order]


def slope_per_doubling(current, voltage, low=2e-9, high=64e-9):
    current, voltage = _curve(current, voltage, "transfer")
    if not 0 < 2 * low <= high:
        raise ValueError(f"range {low:g} to {high:g} A holds no doubling")
    if np.any(current <= 0):
        raise ValueError("transfer: current is not positive")

    steps = np.diff(current)
    if np.all(steps < 0):
        current, voltage = current[::-1], voltage[::-1]
    elif not np.all(steps > 0):
        raise ValueError("transfer: current is not monotonic")

    # numdgt=7 rounding may leave the end points a hair inside the range
    slack = 1e-6
    if current[0] > low * (1 + slack) or current[-1] < high * (1 - slack):
        raise ValueError(
            f"transfer: current spans {current[0]:.4g} to {current[-1]:.4g} A, not {low:g} to {high:g} A"
        )

    octave = np.log2(current)
    first, last = math.log2(low), math.log2(high) - 1
    # the change over one octave is piecewise linear in its start, so its least value is at a knot
    starts = np.concatenate(([first, last], octave, octave - 1))
    starts = starts[(starts >= first) & (starts <= last)]
    change = np.interp(starts + 1, octave, voltage) - np.interp(starts, octave, voltage)

    total = np.interp(last + 1, octave, voltage) - np.interp(first, octave, voltage)
    direction = 1.0 if total >= 0 else -1.0
    return float(np.min(direction * change))


def settle_time(t, v, t0, tolerance=1e-3):
    t, v = _waveform(t, v)
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    if not t[0] <= t0 < t[-1]:
        raise ValueError(f"t0 = {t0:g} s lies outside the waveform ({t[0]:g} to {t[-1]:g} s)")

    inside = t >= t0
    t, v = t[inside], v[inside]
    if t.size < 2:
        raise ValueError("waveform: fewer than two points after t0")
    end = t[-1]

    tail = v[t >= end - 0.1 * (end - t0)]
    if np.ptp(tail) > tolerance:
        return float(end - t0)

    excess = np.abs(v - v[-1]) - tolerance
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    time = t[i] + excess[i] * (t[i + 1] - t[i]) / (excess[i] - excess[i + 1])
    return float(time - t0)
