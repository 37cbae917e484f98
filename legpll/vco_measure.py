"""Oscillator band-table measurements."""

import numpy as np

from legpll import measure

CONTROL = (0.25, 0.35, 0.45)


def frequency(time, value, level, settle):
    """Mean frequency of the crossings of level after the settling time, from rising and falling edges.

    A direction with two or more edges gives a period. At least one must, so a window of one and a half
    periods is enough.
    """
    periods = []
    counts = []
    for rising in (True, False):
        edges = measure.crossings(time, value, level, rising=rising)
        edges = edges[edges >= settle]
        counts.append(edges.size)
        if edges.size >= 2:
            periods.append(((edges[-1] - edges[0]) / (edges.size - 1), edges.size - 1))
    if not periods:
        raise measure.MeasureError(f"{counts[0]} rising and {counts[1]} falling edges are too few for a period")
    mean = sum(length * count for length, count in periods) / sum(count for _, count in periods)
    return 1.0 / mean


def band_figures(table):
    """Figures of a band table: table[band] holds the frequencies at 0.25, 0.35 and 0.45 V, in GHz."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(CONTROL) or table.shape[0] < 2:
        raise measure.MeasureError("the band table needs two or more bands, each at 0.25, 0.35 and 0.45 V")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise measure.MeasureError("the band table holds a frequency that is missing or not positive")
    low, high = table[:, 0], table[:, -1]
    figures = {"f_low_ghz": float(low[0]), "f_high_ghz": float(high[-1]),
               "overlap_min_pct": measure.band_overlap_pct(low, high)}
    for band, row in enumerate(table):
        for volts, value in zip(CONTROL, row):
            figures[f"f_b{band:02d}_v{round(100 * volts)}_ghz"] = float(value)
        figures[f"kvco_b{band:02d}_ghz_per_v"] = float((row[-1] - row[0]) / (CONTROL[-1] - CONTROL[0]))

    # relative steps between adjacent bands at each control voltage
    steps = 100 * (table[1:] / table[:-1] - 1)
    spans = 100 * (high / low - 1)
    figures["step_max_pct"] = float(np.max(steps))
    figures["span_min_pct"] = float(np.min(spans))
    return figures


def control_for(curve, target, control=CONTROL):
    """Control voltage at which a band's curve (frequencies at the voltages in control) reaches target.

    The curve is interpolated linearly between its points.
    """
    curve = np.asarray(curve, dtype=float)
    control = np.asarray(control, dtype=float)
    if control.ndim != 1 or control.size < 2 or curve.shape != control.shape:
        raise measure.MeasureError("a band's curve needs one frequency at each of two or more control voltages")
    if np.any(np.diff(control) <= 0) or np.any(np.diff(curve) <= 0):
        raise measure.MeasureError("a band's curve must rise with control voltage at every point")
    if not curve[0] <= target <= curve[-1]:
        raise measure.MeasureError(f"{target:g} lies outside the band's range {curve[0]:g} to {curve[-1]:g}")
    return float(np.interp(target, curve, control))
