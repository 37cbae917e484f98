"""Measurements for the charge pump and bias benches."""

import math

import numpy as np

from legpll.measure import MeasureError, record

TRIM_STEP = 1.076


def trim_ratio_error_pct(i_code0, i_code8, i_code15, step=TRIM_STEP):
    """Worst error in percent of the ratios I8/I0 and I15/I8 against step**8 and step**7."""
    currents = [float(value) for value in (i_code0, i_code8, i_code15)]
    if not all(math.isfinite(value) and value > 0 for value in currents):
        raise MeasureError("trim currents must be finite and positive")
    i_code0, i_code8, i_code15 = currents
    errors = (i_code8 / i_code0 / step ** 8 - 1, i_code15 / i_code8 / step ** 7 - 1)
    return float(100 * max(abs(error) for error in errors))


def settle_time(time, value, start, final, fraction=0.95):
    """Time after start from which value stays at or above fraction of final."""
    time, value = record(time, value)
    if not math.isfinite(final) or final <= 0:
        raise MeasureError("the final value must be positive")
    if start < time[0] or start >= time[-1]:
        raise MeasureError("the start lies outside the record")
    level = fraction * final
    below = np.nonzero(value < level)[0]
    if below.size == 0:
        return 0.0
    last = below[-1]
    if last == value.size - 1:
        raise MeasureError("the record ends below the settling level")
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return float(max(crossing - start, 0.0))


def charge_per_cycle(time, current, period, cycles):
    """Mean charge a cycle, in coulombs, of current over the last whole cycles of the record."""
    time, current = record(time, current)
    if not (math.isfinite(period) and period > 0):
        raise MeasureError("the period must be positive")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError("the cycle count must be a whole number from 1")
    start = time[-1] - cycles * period
    if start < time[0]:
        raise MeasureError(f"the record holds fewer than {cycles} cycles")
    inside = time > start
    grid = np.concatenate(([start], time[inside]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside]))
    return float(np.trapezoid(values, grid) / cycles)


def settle_cycles(crossover, period, fraction=0.01):
    """Whole periods that a loop of one dominant pole at crossover needs to settle to fraction."""
    if not (math.isfinite(crossover) and crossover > 0):
        raise MeasureError("the crossover must be positive")
    if not (math.isfinite(period) and period > 0):
        raise MeasureError("the period must be positive")
    if not 0 < fraction < 1:
        raise MeasureError("the settling fraction must lie between 0 and 1")
    return math.ceil(math.log(1 / fraction) / (2 * math.pi * crossover) / period)


def worst_static_ps(charges, currents):
    """The largest static phase error, in ps, that a charge a cycle gives alone at its up current,
    and the index of its point."""
    charges = np.asarray(charges, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if charges.ndim != 1 or charges.size == 0 or charges.shape != currents.shape:
        raise MeasureError("one up current is needed for each charge")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(currents)) and np.all(currents > 0)):
        raise MeasureError("charges must be finite and up currents finite and positive")
    errors = 1e12 * np.abs(charges) / currents
    index = int(np.argmax(errors))
    return float(errors[index]), index
