"""Expected calibration results from a parameter set"""

import copy
import math

from model.analog import Oscillator

TRIM_STEP = 1.076
TRIM_CODES = 16
BANDS = 16
BAND_CYCLES = 32
GAIN_CYCLES = 160
# band margin in tenths of a percent of the target count, as in the logic's default
BAND_MARGIN_PERMILLE = 35
QUARTER = 4


def window_count(params, band, volts, cycles):
    """VCO cycles in a window of reference cycles with vctrl held at volts, fractional."""
    return Oscillator(params.band_control, params.band_table).frequency(band, volts) * cycles / params.fref


def band_limit(n, margin=BAND_MARGIN_PERMILLE):
    target = BAND_CYCLES * n
    return target - (target * margin + 500) // 1000


def fastest_below(counts, limit):
    passing = [band for band, count in enumerate(counts) if count <= limit]
    return max(passing) if passing else 0


def expected_bands(params, n, margin=BAND_MARGIN_PERMILLE):
    """Bands the search may keep: the fastest band at or under the limit, with each count floored or rounded up."""
    counts = [window_count(params, band, params.tap_volts[0], BAND_CYCLES) for band in range(BANDS)]
    limit = band_limit(n, margin)
    return {fastest_below([math.floor(count) for count in counts], limit),
            fastest_below([math.ceil(count) for count in counts], limit)}


def nearest_trim(difference, n, target_quarters):
    """The code whose d x 1.076^k / N lies nearest the target on a log scale."""
    goal = math.log(target_quarters / QUARTER)
    if difference <= 0:
        return TRIM_CODES - 1
    errors = [abs(math.log(difference * TRIM_STEP ** code / n) - goal) for code in range(TRIM_CODES)]
    return errors.index(min(errors))


def gain_differences(params, n, band):
    """True count differences over the tap span that brackets lock, or both spans when the middle count is within a count."""
    low, middle, high = (window_count(params, band, volts, GAIN_CYCLES) for volts in params.tap_volts)
    goal = GAIN_CYCLES * n
    spans = []
    if middle + 1 >= goal:
        spans.append(middle - low)
    if middle - 1 < goal:
        spans.append(high - middle)
    return spans


def expected_trims(params, n, band, target_quarters):
    """Codes the trim may take, over the true difference and one count either way."""
    codes = set()
    for difference in gain_differences(params, n, band):
        for offset in (-1.0, 0.0, 1.0):
            codes.add(nearest_trim(difference + offset, n, target_quarters))
    return codes


def trim_position(difference, n, target_quarters):
    """Where d x 1.076^k / N sits against its nearest code, in code steps from -0.5 to 0.5."""
    code = nearest_trim(difference, n, target_quarters)
    return code, math.log(difference * TRIM_STEP ** code / n / (target_quarters / QUARTER)) / math.log(TRIM_STEP)


def cannot_calibrate(params, n):
    """The slowest band above the target at the low tap, or the fastest below it at the high tap."""
    oscillator = Oscillator(params.band_control, params.band_table)
    goal = n * params.fref
    return (oscillator.frequency(0, params.tap_volts[0]) > goal or
            oscillator.frequency(BANDS - 1, params.tap_volts[2]) < goal)


def scaled(params, factor):
    """A copy with every band's frequencies multiplied by factor."""
    changed = copy.deepcopy(params)
    changed.band_table = [[value * factor for value in row] for row in params.band_table]
    changed.check()
    return changed


def with_straight_band(params, band, points):
    """A copy with one band's curve replaced by the line through two (volts, hertz) points."""
    (v0, f0), (v1, f1) = points
    slope = (f1 - f0) / (v1 - v0)
    changed = copy.deepcopy(params)
    changed.band_table[band] = [f0 + slope * (volts - v0) for volts in params.band_control]
    changed.check()
    return changed
