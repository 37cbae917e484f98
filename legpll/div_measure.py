"""Measurements for the dividers and the calibration counter."""

import numpy as np

from legpll.measure import MeasureError


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edge times must be a flat list of finite numbers")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must rise strictly")
    return edges


def cycle_counts(fb_edges, clock_period, skip=2):
    """Each fb period in input clock periods, after skipping the first edges."""
    if not clock_period > 0:
        raise MeasureError("the clock period must be positive")
    edges = _edges(fb_edges)[skip:]
    return np.diff(edges) / clock_period


def counts_right(fb_edges, clock_period, modulus, skip=2, periods=3, tolerance=0.1):
    """Whether every fb period after the skipped edges is modulus clock periods, over at least `periods` periods."""
    if modulus < 1:
        raise MeasureError("the modulus must be a positive count")
    counts = cycle_counts(fb_edges, clock_period, skip)
    if counts.size < periods:
        return False
    return bool(np.all(np.abs(counts - modulus) <= tolerance))


def window_count(clock_edges, start, stop, guard):
    """Fewest and most clock edges that a counter gated from start to stop can see.

    An edge within guard of either end may count either way.
    """
    edges = _edges(clock_edges)
    if not stop > start or guard < 0:
        raise MeasureError("the window must be open for a positive time and the guard must not be negative")
    fewest = int(np.count_nonzero((edges > start + guard) & (edges < stop - guard)))
    most = int(np.count_nonzero((edges > start - guard) & (edges < stop + guard)))
    return fewest, most


def read_code(levels, vdd, margin=0.2):
    """The number held on bit levels given most significant first; a level near mid-supply is an error."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)) or not vdd > 0:
        raise MeasureError("bit levels and the supply must be finite")
    high = levels > (1 - margin) * vdd
    low = levels < margin * vdd
    if not np.all(high | low):
        raise MeasureError("a bit sits between the logic levels")
    code = 0
    for bit in high:
        code = 2 * code + int(bit)
    return code


def count_error(code, fewest, most):
    """How far a count lies outside the range of counts that the window allows."""
    if fewest > most:
        raise MeasureError("the fewest count exceeds the most")
    return max(fewest - code, code - most, 0)
