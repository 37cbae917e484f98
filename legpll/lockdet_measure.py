"""Lock detector thresholds."""

import math

import numpy as np

from legpll.measure import MeasureError, record


def held_levels(time, value, sample_times):
    """The value at each sample time, by linear interpolation; every sample must lie inside the record."""
    time, value = record(time, value)
    sample_times = np.atleast_1d(np.asarray(sample_times, dtype=float))
    if sample_times.size == 0 or not np.all(np.isfinite(sample_times)):
        raise MeasureError("no sample times given")
    if sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise MeasureError("a sample time lies outside the record")
    return np.interp(sample_times, time, value)


def asserted_every_cycle(time, value, sample_times, vdd):
    """Whether a flag is above 80 % of vdd at every sample time.

    A flag still between the logic levels at a sample, as a flop left metastable near the threshold
    can be, counts as not asserted.
    """
    if not vdd > 0:
        raise MeasureError("the supply must be positive")
    return bool(np.all(held_levels(time, value, sample_times) > 0.8 * vdd))


def quiet_every_cycle(time, value, sample_times, vdd):
    """Whether a flag is below 20 % of vdd at every sample time."""
    if not vdd > 0:
        raise MeasureError("the supply must be positive")
    return bool(np.all(held_levels(time, value, sample_times) < 0.2 * vdd))


class Bisection:
    """A bounded bisection for the smallest error that trips a flag.

    The error is searched between low and high in a fixed number of steps. The flag is taken to be
    quiet below the threshold and tripped above it. The result is the smallest error seen to trip,
    so it errs by at most (high - low) / 2**steps on the side of a wider window. An end of the range
    that no step has tried is tried last, so a threshold outside the range fails.
    """

    def __init__(self, low, high, steps):
        if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
            raise MeasureError("the search needs a finite range with high above low")
        if steps < 1:
            raise MeasureError("the search needs at least one step")
        self.low, self.high, self.steps = float(low), float(high), int(steps)
        self.taken = 0
        self.high_tripped = False
        self.low_quiet = False

    def next_error(self):
        """The error to try next, or None when the search is over."""
        if self.taken < self.steps:
            return (self.low + self.high) / 2
        if not self.high_tripped:
            return self.high
        if not self.low_quiet:
            return self.low
        return None

    def record(self, error, tripped):
        """Take the result of a trial at the error that next_error gave."""
        expected = self.next_error()
        if expected is None or not math.isclose(error, expected, rel_tol=0, abs_tol=1e-18):
            raise MeasureError(f"a trial at {error:g} was not asked for")
        if self.taken < self.steps:
            self.taken += 1
            if tripped:
                self.high, self.high_tripped = error, True
            else:
                self.low, self.low_quiet = error, True
        elif not self.high_tripped:
            if not tripped:
                raise MeasureError(f"the flag does not trip even at {error:g}, the top of the search")
            self.high_tripped = True
        else:
            if tripped:
                raise MeasureError(f"the flag trips already at {error:g}, the bottom of the search")
            self.low_quiet = True

    @property
    def threshold(self):
        """The smallest error seen to trip."""
        if self.next_error() is not None:
            raise MeasureError("the search is not finished")
        return self.high


def search_thresholds(trial, ranges, steps):
    """Run bounded bisections side by side; trial(errors) takes and returns dicts keyed like ranges.

    trial gets {key: error} for the searches still going and returns {key: tripped}.
    Returns {key: threshold}.
    """
    if not ranges:
        raise MeasureError("nothing to search")
    searches = {key: Bisection(low, high, steps) for key, (low, high) in ranges.items()}
    while True:
        errors = {key: search.next_error() for key, search in searches.items()}
        errors = {key: error for key, error in errors.items() if error is not None}
        if not errors:
            return {key: search.threshold for key, search in searches.items()}
        results = trial(errors)
        missing = set(errors) - set(results)
        if missing:
            raise MeasureError(f"the trial gave no result for {sorted(missing)}")
        for key, error in errors.items():
            searches[key].record(error, bool(results[key]))


def trip_span(early, late):
    """The smaller and the larger of the early and late thresholds."""
    values = [float(early), float(late)]
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise MeasureError("thresholds must be finite and not negative")
    return min(values), max(values)
