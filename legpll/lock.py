"""Lock verdict of a loop run."""

import math
from dataclasses import dataclass

import numpy as np

from legpll import lockdet_measure
from legpll.measure import MeasureError, edge_offsets

SETTLE_BOUND = 1e-12
FLAG_CYCLES = 32


@dataclass
class Tail:
    """A decaying tail fitted to the phase error: final + envelope * exp(-rate t) * cos(omega t + angle)."""

    model: str
    final: float
    remainder: float
    rate: float
    omega: float
    window: float
    rms: float
    still: bool
    settled: bool
    reason: str


def phase_errors(reference, feedback, start=-math.inf):
    """The reference edges after start and, for each, its nearest feedback edge less the reference edge."""
    reference = np.asarray(reference, dtype=float)
    reference = reference[reference > start]
    if reference.size == 0:
        raise MeasureError("no reference edges after the start")
    return reference, edge_offsets(reference, feedback)


def slips(reference, feedback, ref_period, start=-math.inf):
    """Reference edges after start that do not have exactly one feedback edge within half a period."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if not np.all(np.isfinite(reference)) or not np.all(np.isfinite(feedback)):
        raise MeasureError("an edge time is not a number")
    reference = reference[reference > start]
    if reference.size == 0:
        raise MeasureError("no reference edges after the start")

    # count feedback edges in a period centred on each reference edge
    low = np.searchsorted(feedback, reference - ref_period / 2)
    high = np.searchsorted(feedback, reference + ref_period / 2)
    return int(np.count_nonzero(high - low != 1))


def _solve(time, error, rate, omega):
    """Linear least squares for final and amplitudes at a fixed rate and frequency."""
    decay = np.exp(-rate * time)
    columns = [np.ones_like(time), decay * np.cos(omega * time)]
    if omega > 0:
        columns.append(decay * np.sin(omega * time))
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, error, rcond=1e-12)
    residual = error - basis @ coefficients
    return float(residual @ residual), coefficients


def _search(time, error, rates, omegas):
    best = (math.inf, None, 0.0, 0.0)
    for rate in rates:
        for omega in omegas:
            rss, coefficients = _solve(time, error, rate, omega)
            if rss < best[0]:
                best = (rss, coefficients, rate, omega)
    return best


def _refine(time, error, found, rate_step, omega_step, damped):
    """Shrink a grid around the best point until the steps are fine."""
    for _ in range(12):
        rss, coefficients, rate, omega = found
        rates = rate + rate_step * np.linspace(-1, 1, 9)
        omegas = [value for value in omega + omega_step * np.linspace(-1, 1, 9) if value > 0] if damped else [0.0]
        candidate = _search(time, error, rates, omegas)
        if candidate[0] < rss:
            found = candidate
        rate_step, omega_step = rate_step / 3, omega_step / 3
    return found


def fit_tail(times, errors, bound=SETTLE_BOUND):
    """Fit a decaying tail to per-cycle phase errors and judge whether less than bound is left to go.

    The fit is an exponential or a damped oscillation about a final value, whichever the Bayesian
    information criterion prefers. What is left to go is the fitted envelope at the last point.
    Settled needs a decay rate of at least one time constant over the window, a fit within a quarter
    of the bound, and less than the bound left to go. A tail that moves less than a tenth of the
    bound over the whole window is still, and settled with that movement as what is left.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasureError("edge times and phase errors must be paired")
    if times.size < 12:
        raise MeasureError(f"{times.size} cycles are too few for a tail fit, 12 needed")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error or edge time is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("edge times must rise")

    # work in ps and in units of the window
    window = times[-1] - times[0]
    time = (times - times[0]) / window
    error = errors * 1e12
    count = time.size
    limit = bound * 1e12

    # fit both forms: rate and frequency per window, the fastest oscillation four points a period
    rates = np.concatenate([np.linspace(-6, -0.05, 24), np.geomspace(0.05, count / 2, 60)])
    omega_top = 2 * np.pi * (count - 1) / 4
    omegas = np.linspace(np.pi / 2, omega_top, max(8, int(omega_top / (np.pi / 4))))
    fits = {}
    found = _search(time, error, rates, [0.0])
    fits["exponential"] = (_refine(time, error, found, 0.2 * max(abs(found[2]), 0.5), 0, False), 3)
    found = _search(time, error, rates[::2], omegas)
    fits["damped"] = (_refine(time, error, found, 0.2 * max(abs(found[2]), 0.5), omegas[1] - omegas[0], True), 5)

    # choose by the information criterion, with a floor on the residual for exact inputs
    def criterion(item):
        (rss, *_), parameters = item[1]
        return count * math.log(max(rss, count * 1e-12) / count) + parameters * math.log(count)

    model, ((rss, coefficients, rate, omega), _) = min(fits.items(), key=criterion)
    final = float(coefficients[0])
    envelope = float(math.hypot(*coefficients[1:]))
    remainder = envelope * math.exp(-rate)
    rms = math.sqrt(rss / count)
    movement = float(np.ptp(error))

    # judge
    still = movement < limit / 10
    if still:
        settled, reason, remainder = True, "still", movement
    elif rate < 1:
        settled, reason = False, "no decay over the window"
    elif rms > limit / 4:
        settled, reason = False, "the fit misses the tail"
    elif remainder >= limit:
        settled, reason = False, "too much left to go"
    else:
        settled, reason = True, "converged"
    return Tail(model=model, final=final * 1e-12, remainder=remainder * 1e-12, rate=float(rate / window),
                omega=float(omega / window), window=float(window), rms=rms * 1e-12, still=still, settled=settled,
                reason=reason)


def flags_quiet(time, early, late, reference, ref_period, vdd, cycles=FLAG_CYCLES):
    """Whether both detector flags are low half a period after each of the last `cycles` reference edges."""
    reference = np.asarray(reference, dtype=float)
    samples = reference + ref_period / 2
    samples = samples[samples <= time[-1]][-cycles:]
    if samples.size < cycles:
        raise MeasureError(f"{samples.size} reference cycles for the flags, {cycles} needed")
    return (lockdet_measure.quiet_every_cycle(time, early, samples, vdd)
            and lockdet_measure.quiet_every_cycle(time, late, samples, vdd))
