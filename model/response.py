"""Phase-step responses"""

import math

import numpy as np

BASE_SAMPLES = 4


class CompareError(ValueError):
    """A response that can't be compared."""


def step_index(time, error, step):
    """The first sample after the step, where the error jumps by about -step.

    A record that begins with the step has its first sample there: its distance from the settled end
    must then be about -step.
    """
    if not (math.isfinite(step) and step != 0):
        raise CompareError("the step must be a finite, non-zero time")
    jumps = np.nonzero(np.abs(np.diff(error) / -step - 1) < 0.5)[0]
    if jumps.size:
        return int(jumps[0]) + 1
    if abs((error[0] - settled_value(error)) / -step - 1) < 0.5:
        return 0
    raise CompareError("no sample shows the step")


def settled_value(error):
    return float(np.mean(error[-BASE_SAMPLES:]))


def normalised_step(times, errors, step):
    """Samples from the first reference edge after a step, as time since it and error about the settled end
    in units of the jump there (1 at the step)."""
    first = step_index(times, errors, step)
    base = settled_value(errors)
    return times[first:] - times[first], (errors[first:] - base) / (errors[first] - base)
