"""Model against transistors on a phase step"""

import math
import os
import re
from pathlib import Path

import numpy as np

from model import loop
from model.response import CompareError, normalised_step

FILTER_DECK = Path(__file__).resolve().parents[1] / "spice/lpf.sp"

SETTLED = 0.05
# floors of the relative differences: 2 % of the step for the undershoot, one reference period for the settling time
UNDERSHOOT_FLOOR = 0.02
SETTLE_FLOOR = 2.5e-9


def records(time, error):
    try:
        time = np.asarray(time, dtype=float)
        error = np.asarray(error, dtype=float)
    except (TypeError, ValueError):
        raise CompareError("a response holds a value that is not a number") from None
    if time.ndim != 1 or time.shape != error.shape or time.size < 8:
        raise CompareError("a response needs eight or more samples, one error at each time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise CompareError("a response holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise CompareError("the sample times of a response must rise")
    return time, error


def features(time, error, step, r, c1, c2):
    """Fitted crossover (Hz), undershoot peak and time to settle within 5 % of the step (s).

    The response is taken from the first sample after the step, about the record's settled end, and
    in units of the jump at that sample, so a loop that was still moving when the step came is
    compared on the same footing.
    """
    time, error = records(time, error)
    since, response = normalised_step(time, error, step)
    crossover = loop.fitted_crossover(since, response, r, c1, c2)

    # undershoot: the far side of zero after the first crossing
    crossed = np.nonzero(response < 0)[0]
    undershoot = float(-response[crossed[0]:].min()) if crossed.size else 0.0

    # settling: after the last sample outside the band, which must leave a quarter of the record inside it
    outside = np.nonzero(np.abs(response) > SETTLED)[0]
    settle = float(since[outside[-1] + 1]) if outside.size and outside[-1] + 1 < since.size else math.inf
    if not outside.size:
        settle = 0.0
    if settle > 0.75 * since[-1]:
        raise CompareError("the response has not settled within 5 % of the step for the last quarter of its record")
    return crossover, undershoot, settle


def design_filter(environ=None):
    """R, C1 and C2 of the filter schematic, scaled by the corner's rscale and cscale (1 when unset)."""
    environ = os.environ if environ is None else environ
    scales = {"rscale": float(environ.get("SIGNOFF_RSCALE", 1)), "cscale": float(environ.get("SIGNOFF_CSCALE", 1))}
    units = {"k": 1e3, "p": 1e-12, "f": 1e-15, "n": 1e-9, "": 1.0}
    values = {}
    pattern = re.compile(r"(?i)^([rc]\w*)\s+(\w+)\s+(\w+)\s+\{([\d.]+)([kpfn]?)\*(rscale|cscale)\}")
    for line in FILTER_DECK.read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            nodes = {match[2].lower(), match[3].lower()}
            value = float(match[4]) * units[match[5].lower()] * scales[match[6].lower()]
            values[frozenset(nodes)] = value
    try:
        return values[frozenset({"vctrl", "c1"})], values[frozenset({"c1", "vss"})], values[frozenset({"vctrl", "vss"})]
    except KeyError:
        raise CompareError(f"{FILTER_DECK} holds no R between vctrl and c1 or no capacitor on each") from None


def model_error_pct(time_a, error_a, time_b, error_b, step, r=None, c1=None, c2=None):
    """Worst relative difference, in percent, of response a from the reference response b.

    Each response holds the phase error (fb minus ref, s) at the reference edges, from before the step
    to its settled end, and step is the reference's delay step (s). Both are fitted with the filter
    R, C1, C2, which default to the schematic's values at the corner that signoff set.
    """
    if r is None or c1 is None or c2 is None:
        r, c1, c2 = design_filter()
    crossover_a, undershoot_a, settle_a = features(time_a, error_a, step, r, c1, c2)
    crossover_b, undershoot_b, settle_b = features(time_b, error_b, step, r, c1, c2)
    differences = (abs(crossover_a - crossover_b) / crossover_b,
                   abs(undershoot_a - undershoot_b) / max(undershoot_b, UNDERSHOOT_FLOOR),
                   abs(settle_a - settle_b) / max(settle_b, SETTLE_FLOOR))
    return 100 * max(differences)
