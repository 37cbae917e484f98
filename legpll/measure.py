"""Measurements on simulated waveforms."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that does not hold what the measurement needs."""


def record(time, value):
    """A waveform's time and value as arrays, refused when short, unequal, garbled or running backwards."""
    return tuple(_checked(time, value))


def _checked(*arrays):
    out = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.ndim != 1 or array.size < 2:
            raise MeasureError("a waveform needs at least two samples")
        if not np.all(np.isfinite(array)):
            raise MeasureError("a waveform holds a value that is not a number")
        out.append(array)
    if len({array.size for array in out}) != 1:
        raise MeasureError("time and value have different lengths")
    if np.any(np.diff(out[0]) < 0):
        raise MeasureError("time runs backwards")
    return out


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, interpolated linearly."""
    time, value = _checked(time, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(edges, skip=0):
    """Mean period of a list of edge times, after skipping the first ones."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges are too few for a period")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def edge_offsets(reference, feedback):
    """Each reference edge's nearest feedback edge, as feedback minus reference (positive: feedback late)."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to compare")
    index = np.clip(np.searchsorted(feedback, reference), 1, max(feedback.size - 1, 1))
    before = feedback[index - 1]
    after = feedback[np.minimum(index, feedback.size - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    return nearest - reference


def lock_state(reference, feedback, ref_period, window, offset_max, wander_max):
    """Whether feedback holds lock on reference over the last `window` reference edges.

    Lock: exactly one feedback edge near every reference edge, a mean offset within offset_max,
    and a peak-to-peak wander of the offset within wander_max. Returns (locked, mean offset).
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < window + 1:
        raise MeasureError(f"{reference.size} reference edges, {window + 1} needed")
    start, stop = reference[-window] - ref_period / 2, reference[-1] + ref_period / 2
    inside = feedback[(feedback >= start) & (feedback < stop)]
    offsets = edge_offsets(reference[-window:], feedback)
    if inside.size != window:
        return False, float(np.mean(offsets))
    mean = float(np.mean(offsets))
    wander = float(np.ptp(offsets))
    return (abs(mean) <= offset_max and wander <= wander_max), mean


def first_harmonic(time, value, frequency, periods=None):
    """Amplitude of the component of value at frequency, over the last whole periods of the record."""
    time, value = _checked(time, value)
    if frequency <= 0:
        raise MeasureError("the frequency must be positive")
    whole = math.floor((time[-1] - time[0]) * frequency + 1e-9)
    if periods is not None:
        whole = min(whole, periods)
    if whole < 1:
        raise MeasureError("the record is shorter than one period")
    start = time[-1] - whole / frequency
    grid = np.linspace(start, time[-1], 64 * whole + 1)
    sampled = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * grid
    span = grid[-1] - grid[0]
    cosine = 2 / span * np.trapezoid(sampled * np.cos(phase), grid)
    sine = 2 / span * np.trapezoid(sampled * np.sin(phase), grid)
    return float(math.hypot(cosine, sine))


def spur_dbc(ripple_amplitude, kvco, f_ref):
    """Reference spur from a sinusoidal control ripple of the given amplitude (narrow-band FM)."""
    if ripple_amplitude < 0 or kvco <= 0 or f_ref <= 0:
        raise MeasureError("ripple, oscillator gain and reference frequency must be positive")
    beta = kvco * ripple_amplitude / f_ref
    if beta == 0:
        raise MeasureError("no ripple at all: the run holds no spur to measure")
    return 20 * math.log10(beta / 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees, and the unity-gain frequency, of a loop gain.

    The gain is complex and reads near 0 deg at low frequency for negative feedback.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size or not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain needs matching, finite frequency and gain points")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain starts below unity")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to unity")
    k = below[0]
    log_f = np.log10(frequency[k - 1:k + 1])
    log_m = np.log10(magnitude[k - 1:k + 1])
    crossing = log_f[0] + (0 - log_m[0]) * (log_f[1] - log_f[0]) / (log_m[1] - log_m[0])
    phase = np.unwrap(np.angle(gain[:k + 1]))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError("the loop gain's low-frequency phase is not that of negative feedback")
    at = np.interp(crossing, np.log10(frequency[:k + 1]), phase)
    return float(180 + math.degrees(at)), float(10 ** crossing)


def mismatch_pct(i_up, i_down):
    """Up/down current mismatch in percent of their mean, worst over the points given."""
    i_up = np.atleast_1d(np.asarray(i_up, dtype=float))
    i_down = np.atleast_1d(np.asarray(i_down, dtype=float))
    if i_up.size == 0 or i_up.size != i_down.size or not np.all(np.isfinite(i_up)) or not np.all(np.isfinite(i_down)):
        raise MeasureError("up and down currents must be finite and paired")
    mean = (i_up + i_down) / 2
    if np.any(mean <= 0):
        raise MeasureError("pump currents must both flow out of the pump's own terminals as positive values")
    return float(np.max(100 * np.abs(i_up - i_down) / mean))


def band_overlap_pct(f_low, f_high):
    """Worst overlap of adjacent bands, in percent of the smaller band's span.

    f_low and f_high hold each band's frequency at the low and high ends of the control range, in code order.
    """
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.size < 2 or f_low.size != f_high.size:
        raise MeasureError("two or more bands, each with both ends, are needed")
    span = f_high - f_low
    if np.any(span <= 0):
        raise MeasureError("a band does not rise with control voltage")
    worst = math.inf
    for band in range(f_low.size - 1):
        shared = min(f_high[band], f_high[band + 1]) - max(f_low[band], f_low[band + 1])
        worst = min(worst, 100 * shared / min(span[band], span[band + 1]))
    return float(worst)


def quad_spacings(edges, ring_period):
    """Signed error of each of the four successive spacings ck0-ck90-ck180-ck270-ck0 against a quarter
    period (positive: the spacing is long), each the mean over every cycle but the first and last.

    edges holds the rising edges of ck0, ck90, ck180 and ck270, in that order.
    """
    if len(edges) != 4:
        raise MeasureError("four phases are needed")
    edges = [np.asarray(phase, dtype=float) for phase in edges]
    if any(phase.size < 3 for phase in edges):
        raise MeasureError("each phase needs three or more edges")
    quarter = ring_period / 4
    errors = np.zeros(4)
    for phase in range(4):
        start, stop = edges[phase], edges[(phase + 1) % 4]
        spacing = edge_offsets(start, stop)
        # the next phase's edge falls a quarter period after this one, not before it
        spacing = np.where(spacing < 0, spacing + ring_period, spacing)
        errors[phase] = float(np.mean(spacing[1:-1])) - quarter
    return errors


def quad_error(edges, ring_period):
    """Worst error of the four successive spacings ck0-ck90-ck180-ck270-ck0 against a quarter period.

    edges holds the rising edges of ck0, ck90, ck180 and ck270, in that order.
    """
    return float(np.max(np.abs(quad_spacings(edges, ring_period))))
