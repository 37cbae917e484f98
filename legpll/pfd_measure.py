"""Phase detector and preset measurements."""

import math

import numpy as np

from legpll.measure import MeasureError, crossings, edge_offsets, record


def _pulses(time, value, level):
    """(rise, fall) pairs of every whole high pulse."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0]))
    return np.array(pairs).reshape(-1, 2)


def overlaps(time, up, down, level, after=0.0):
    """Up/down overlap of each cycle that starts after `after`: the shorter output's high time shared with the other."""
    time, up = record(time, up)
    time, down = record(time, down)
    up_pulses = _pulses(time, up, level)
    down_pulses = _pulses(time, down, level)
    up_pulses = up_pulses[up_pulses[:, 0] >= after]
    down_pulses = down_pulses[down_pulses[:, 0] >= after]
    if up_pulses.shape[0] == 0 or down_pulses.shape[0] == 0:
        raise MeasureError("up or down holds no whole pulse in the record")
    if up_pulses.shape[0] != down_pulses.shape[0]:
        raise MeasureError(f"{up_pulses.shape[0]} up pulses against {down_pulses.shape[0]} down pulses")
    start = np.maximum(up_pulses[:, 0], down_pulses[:, 0])
    stop = np.minimum(up_pulses[:, 1], down_pulses[:, 1])
    shared = stop - start
    if np.any(shared <= 0):
        raise MeasureError("an up pulse and its down pulse do not overlap")
    return shared


def complement_skew(time, true, complement, level, after=0.0):
    """Worst skew between an output's edges and its complement's opposite edges (positive: complement late)."""
    time, true = record(time, true)
    time, complement = record(time, complement)
    worst = 0.0
    found = False
    for rising in (True, False):
        edges = crossings(time, true, level, rising=rising)
        other = crossings(time, complement, level, rising=not rising)
        edges = edges[edges >= after]
        if edges.size == 0 or other.size == 0:
            raise MeasureError("an output or its complement never switches in the record")
        skew = edge_offsets(edges, other)
        pick = int(np.argmax(np.abs(skew)))
        if not found or abs(skew[pick]) > abs(worst):
            worst = float(skew[pick])
            found = True
    return worst


def tap_error(time, value, target, start, stop):
    """Worst deviation of value from target within [start, stop], signed."""
    time, value = record(time, value)
    if not math.isfinite(target):
        raise MeasureError("the target must be a number")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("the window lies outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the window holds fewer than two samples")
    deviation = value[inside] - target
    return float(deviation[int(np.argmax(np.abs(deviation)))])


def settle_time(time, value, start, final, band, stop=None):
    """Time after start from which value stays within band of final, up to stop (default: the record's end)."""
    time, value = record(time, value)
    if not math.isfinite(final) or not band > 0:
        raise MeasureError("the final value must be a number and the band positive")
    stop = time[-1] if stop is None else stop
    if start < time[0] or stop > time[-1] or start >= stop:
        raise MeasureError("the start or stop lies outside the record")
    inside = (time >= start) & (time <= stop)
    outside = np.nonzero(inside & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == value.size - 1 or time[last + 1] > stop:
        raise MeasureError("the window ends outside the settling band")
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    edge = final + math.copysign(band, v0 - final)
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(max(crossing - start, 0.0))


def drift_rate(time, value, start, stop):
    """Slope of a straight-line fit to value within [start, stop], in the record's units a second."""
    time, value = record(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("the window lies outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("the window holds fewer than three samples")
    slope, _ = np.polyfit(time[inside] - start, value[inside], 1)
    return float(slope)
