"""Edge-by-edge loop runs"""

import math
import sys

import numpy as np

from legpll import loopcalc
from model.analog import DIVIDE_BASE, AnalogSide, Oscillator
from model.response import normalised_step

BANDWIDTH = 6e6
MODULI = (8, 9, 10)
LOCK_RANGE = (0.27, 0.43)
GAIN_WINDOW = 160
ICP_BASE = 20e-6
# bandwidth step: small against the lock window, long enough to settle at the slowest zero
STEP = 50e-12
STEP_AT = 20e-9
STEP_RUN = 800e-9
COLD_START_CYCLES = 4000
# A cold start cut here is in TRACK with hold still high: band and trim are final and the loop has not
# run, so the lock detector and the divider never act.
CALIBRATION_CYCLES = 820


class ModelError(RuntimeError):
    """A model run that gave no usable result."""


def progress(text):
    print(text, file=sys.stderr, flush=True)


# linear loop
def linear_step(time, gain, r, c1, c2):
    """Phase error after a unit reference step, for the loop gain Icp Kvco / N (A Hz/V): 1 at t = 0, then 0."""
    total = c1 + c2
    zero = r * c1
    pole = r * c1 * c2 / total
    denominator = np.array([total * pole, total, gain * zero, gain])
    numerator = np.array([total * pole, total, 0.0])
    roots = np.roots(denominator)
    derivative = np.polyder(denominator)
    time = np.asarray(time, dtype=float)
    response = np.zeros(time.shape, dtype=complex)
    for root in roots:
        response += np.polyval(numerator, root) / np.polyval(derivative, root) * np.exp(root * time)
    return response.real


def fit_gain(time, response, r, c1, c2):
    """Loop gain whose linear step fits a normalised response (1 at the step) best in least squares."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)

    def misfit(log_gain):
        return float(np.sum((linear_step(time, math.exp(log_gain), r, c1, c2) - response) ** 2))

    # coarse grid, then golden section
    guess = (2 * math.pi * BANDWIDTH) / r
    grid = np.linspace(math.log(guess / 100), math.log(guess * 100), 81)
    scores = [misfit(value) for value in grid]
    best = int(np.argmin(scores))
    if best in (0, grid.size - 1):
        raise ModelError("the step response fits no loop gain within a factor of 100 of the plan")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(left) < misfit(right):
            high = right
        else:
            low = left
    return math.exp((low + high) / 2)


def fitted_crossover(time, response, r, c1, c2):
    """Open-loop unity-gain frequency of the linear loop fitted to a normalised step response.

    The samples are the reference edges, the first one at the step.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 8 or np.any(np.diff(time) <= 0):
        raise ModelError("a step response needs eight or more rising sample times")

    # The pump delivers each cycle's charge at the cycle's start, half a period ahead of the
    # continuous loop's average current, so the fit moves the samples by half a period. The first
    # sample is the step itself and is left out.
    half = float(np.median(np.diff(time))) / 2
    gain = fit_gain(time[1:] + half, np.asarray(response, dtype=float)[1:], r, c1, c2)
    return loopcalc.crossover(gain, 1.0, 1, r, c1, c2)[0]


def trim_target(params, bandwidth=BANDWIDTH):
    """The value of d x 1.076^k / N that puts the crossover at the bandwidth.

    d is the count difference over one tap span in a GAIN_WINDOW-cycle window. The crossover goes with
    Icp Kvco / N = 20 uA g fref (Kvco / f) 1.076^k, with g the measured pump gain, so the target is
    the value of (Kvco / f) 1.076^k found here, times the window and the tap span.
    """
    base = ICP_BASE * params.pump_gain() * params.fref
    low, high = 1e-3, 1e3
    for _ in range(100):
        middle = math.sqrt(low * high)
        if loopcalc.crossover(base * middle, 1.0, 1, params.r, params.c1, params.c2)[0] < bandwidth:
            low = middle
        else:
            high = middle
    return GAIN_WINDOW * params.tap_span() * math.sqrt(low * high)


# edge-by-edge runs
def pins_for(band, trim, n):
    return {"pd": 0, "hold": 0, "pre": 0, "psel": 1, "band": band, "trim": trim, "nsel": n - DIVIDE_BASE,
            "calen": 0, "ldsel": 1}


def lock_point(params, band, n):
    """Control voltage at which a band runs at N x fref long after the release, or None outside the band table."""
    vctrl = Oscillator(params.band_control, params.band_table).control_for(band, n * params.fref)
    return None if vctrl is None else vctrl - params.filter_offset_v(math.inf)


def locked_side(params, band, n, vctrl, error=0.0):
    """An AnalogSide at vctrl with its bias up and its divider edge due `error` after the next reference edge.

    The side starts with hold high, so the detector ignores the first reference edge, which has no
    divider edge beside it, and with the gate filters released long before, at their settled offset.
    """
    side = AnalogSide(params, vctrl=vctrl)
    side.bias_ready = -1.0
    side.released_at = -math.inf
    side.offset_v = params.filter_offset_v(math.inf)
    frequency = side.frequency(band, vctrl)
    side.wrap = float(n)
    side.phase = n - (side.period + error - params.divider_delay_s) * frequency
    return side


def step_response(params, band, trim, n, vctrl0, phase_step, t_step, duration, error0=0.0):
    """Phase error (fb minus ref, s) at every reference edge of a run with the reference stepped late at t_step.

    The run starts at vctrl0 with the divider's first edge error0 after the first reference edge that
    the detector sees, one period in. Returns the reference edge times and the errors.
    """
    if not (0 < t_step < duration):
        raise ModelError("the step must fall inside the run")
    side = locked_side(params, band, n, vctrl0, error0)
    pins = pins_for(band, trim, n)
    side.cycle(pins)
    times, errors = [], []
    while side.time < duration:
        if (side.edges + 1) * side.period > t_step:
            side.reference_delay = phase_step
        outputs = side.cycle(pins)
        times.append(outputs["time_s"])
        errors.append(outputs["phase_error_s"])
    times, errors = np.array(times), np.array(errors)
    if not np.all(np.isfinite(errors)):
        raise ModelError("the step run lost its divider edges")
    return times, errors


def bandwidth_after_trim(params, band, trim, n):
    vctrl = lock_point(params, band, n)
    times, errors = step_response(params, band, trim, n, vctrl, STEP, STEP_AT, STEP_RUN)
    time, response = normalised_step(times, errors, STEP)
    return fitted_crossover(time, response, params.r, params.c1, params.c2)


def lockable_bands(params, n):
    """Bands whose lock point for N lies inside LOCK_RANGE, with that point."""
    found = []
    for band in range(len(params.band_table)):
        vctrl = lock_point(params, band, n)
        if vctrl is not None and LOCK_RANGE[0] <= vctrl <= LOCK_RANGE[1]:
            found.append((band, vctrl))
    return found


def field(result, name):
    if not hasattr(result, name):
        raise ModelError(f"the cold start gave no {name}")
    return getattr(result, name)


def counted_gain(params, result, exact=False):
    """Oscillator gain from the logic's two gain counts, Hz/V, between the taps it counted at.

    exact takes the oscillator cycles in each window before the counter rounded them.
    """
    counts = field(result, "counts")
    try:
        first, second = counts["gain_exact" if exact else "gain"]
        taps = counts["gain_taps"]
        span = params.tap_volts[taps[0]] - params.tap_volts[taps[1]]
    except (KeyError, TypeError, ValueError, IndexError):
        raise ModelError(f"the cold start's counts hold no gain pair: {counts.get('gain')!r}") from None
    if span == 0:
        raise ModelError("the two gain counts were taken at the same tap")
    return (first - second) * params.fref / GAIN_WINDOW / span


def run_cold_starts(requests, runner=None, workers=2, folder=None):
    if runner is None:
        try:
            from model.coldstart import ColdStartError, cold_starts
        except ImportError as problem:
            raise ModelError(f"the cold-start harness can't be loaded: {problem}") from None
        try:
            return cold_starts(requests, folder=folder, workers=workers)
        except ColdStartError as problem:
            raise ModelError(str(problem)) from None
    return runner(requests)


def calibrated_codes(params, n, folder=None, runner=None, measured=None):
    """Band and trim as the logic picks them at N = n, from a cold start cut after TRIM, and the set of
    bands that its count windows read.

    Where measured names the bands whose rows of the band table were run and a window read another,
    the codes are not judged, since a stand-in row can end the sequence anywhere, CAL_FAIL included;
    band and trim then come back as None. runner(requests) stands in for model.coldstart.cold_starts
    when given.
    """
    request = {"params": params, "n": n, "max_cycles": CALIBRATION_CYCLES}
    result = run_cold_starts([request], runner, workers=1, folder=folder)[0]
    if result.problems:
        raise ModelError(f"the cold start did not calibrate: {result.problems}")
    try:
        read = {int(window["band"]) for window in result.counts["windows"]}
    except (KeyError, TypeError, ValueError):
        raise ModelError("the cold start's counts name no band for their windows") from None
    if measured is not None and not read <= set(measured):
        return None, None, read
    if result.cal_fail:
        raise ModelError("the cold start did not calibrate: CAL_FAIL")
    if result.trace["state"][-1] != "TRACK" or not result.trace["hold"][-1]:
        raise ModelError(f"the cold start was cut in {result.trace['state'][-1]}, not in TRACK with hold high")
    band, trim = int(result.band), int(result.trim)
    if not (0 <= band < len(params.band_table) and 0 <= trim < len(params.icp_up)):
        raise ModelError(f"the cold start gave band {band} and trim {trim}, outside the codes")
    if band not in read:
        raise ModelError(f"the cold start's windows never counted band {band}, which it chose")
    return band, trim, read


def loop_figures(params, runner=None):
    """Cold starts at N = 8, 9, 10, then the bandwidth after trim of every band that can lock each.

    runner(requests) stands in for model.coldstart.cold_starts when given.
    """
    cases = [(n, band, vctrl) for n in MODULI for band, vctrl in lockable_bands(params, n)]
    for n in MODULI:
        if not any(case[0] == n for case in cases):
            raise ModelError(f"no band can lock N = {n} within {LOCK_RANGE[0]} to {LOCK_RANGE[1]} V")
    requests = [{"params": params, "n": n, "max_cycles": COLD_START_CYCLES} for n in MODULI]
    requests += [{"params": params, "n": n, "band_override": band, "max_cycles": COLD_START_CYCLES}
                 for n, band, _ in cases]
    progress(f"{len(requests)} cold starts of the logic around the model")
    results = run_cold_starts(requests, runner)
    if len(results) != len(requests):
        raise ModelError(f"{len(results)} cold-start results for {len(requests)} requests")

    # cold starts
    lock_times, lock_points = [], []
    for n, result in zip(MODULI, results):
        problems = field(result, "problems")
        if problems:
            raise ModelError(f"cold start N {n}: {problems[0]}")
        locked = bool(field(result, "locked"))
        vctrl = float(field(result, "vctrl"))
        lock_time = float(field(result, "lock_time_s")) if locked else COLD_START_CYCLES / params.fref
        lock_times.append(lock_time)
        lock_points.append(vctrl)
        progress(f"cold start N {n}: {'locked' if locked else 'no lock'} after {lock_time * 1e6:.3f} us, "
                 f"band {field(result, 'band')}, trim {field(result, 'trim')}, vctrl {vctrl:.4f} V, "
                 f"cal_fail {int(bool(field(result, 'cal_fail')))}")

    # bandwidth after the logic's trim
    target = trim_target(params)
    progress(f"trim target {target:.3f} (d x 1.076^k / N)")
    progress("   N  band  trim  lock V   crossover MHz  error %  counted/local gain %, unrounded and as read")
    errors, gain_errors, read_errors = [], [], []
    for (n, band, vctrl), result in zip(cases, results[len(MODULI):]):
        problems = field(result, "problems")
        if problems:
            raise ModelError(f"cold start N {n}, band {band}: {problems[0]}")
        if field(result, "cal_fail") or int(field(result, "band")) != band:
            raise ModelError(f"the logic gave no trim for N {n}, band {band}")
        trim = int(field(result, "trim"))
        crossover = bandwidth_after_trim(params, band, trim, n)
        error = 100 * (crossover / BANDWIDTH - 1)
        local = side_slope(params, band, vctrl)
        gain_error = 100 * (counted_gain(params, result, exact=True) / local - 1)
        read_error = 100 * (counted_gain(params, result) / local - 1)
        errors.append(error)
        gain_errors.append(gain_error)
        read_errors.append(read_error)
        progress(f"  {n:2d}  {band:4d}  {trim:4d}  {vctrl:.4f}  {crossover / 1e6:13.3f}  {error:+7.2f}  "
                 f"{gain_error:+7.2f}  {read_error:+7.2f}")
    return {
        "lock_time_us": 1e6 * max(lock_times),
        "lock_vctrl_min_v": min(lock_points),
        "lock_vctrl_max_v": max(lock_points),
        "bw_err_pct": max(abs(value) for value in errors),
        "gain_slope_err_pct": max(abs(value) for value in gain_errors),
        "gain_slope_read_err_pct": max(abs(value) for value in read_errors),
        "trim_target": target,
        "bw_cases": len(errors),
    }


def side_slope(params, band, vctrl):
    return Oscillator(params.band_control, params.band_table).slope(band, vctrl)

