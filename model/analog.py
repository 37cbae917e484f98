"""Analog side, one reference cycle at a time"""

import bisect
import math

import numpy as np

from benches import lockdet as lockdet_bench
from model.params import TRIM_CODES, Params

PINS = ("pd", "hold", "pre", "psel", "band", "trim", "nsel", "calen", "ldsel")
PIN_LIMITS = {"pd": 1, "hold": 1, "pre": 1, "psel": 2, "band": 15, "trim": TRIM_CODES - 1, "nsel": 2,
              "calen": 1, "ldsel": 3}
COUNT_MASK = (1 << 11) - 1
DIVIDE_BASE = 8
# The lock detector is fitted at ldsel = 1 alone. The other codes scale that window by the ratios
# that the lock-detector bench expects of its buffer delays.
WINDOW_SCALE = {lockdet_bench.DEFAULT_CODE: 1.0, **lockdet_bench.EXPECTED_RATIO}
SLOWEST = 1e6

# three-point Gauss-Legendre rule on [0, 1]
NODES = (0.5 - math.sqrt(15) / 10, 0.5, 0.5 + math.sqrt(15) / 10)
WEIGHTS = (5 / 18, 8 / 18, 5 / 18)


class Trajectory:
    """vctrl and c1 over one segment of constant inputs: a + b s + alpha exp(lambda1 s) + beta exp(lambda2 s)."""

    __slots__ = ("vctrl", "plate")

    def __init__(self, vctrl, plate):
        self.vctrl = vctrl
        self.plate = plate

    @staticmethod
    def value(terms, s):
        a, b, alpha, rate1, beta, rate2 = terms
        value = a + b * s + alpha * math.exp(rate1 * s)
        if beta:
            value += beta * math.exp(rate2 * s)
        return value


class Filter:
    """R in series with C1, C2 on vctrl, and the preset taps onto both plates, solved in closed form."""

    def __init__(self, r, c1, c2, tap_c1, tap_vctrl):
        self.r, self.c1, self.c2 = r, c1, c2
        self.total = c1 + c2
        self.tau = r * c1 * c2 / self.total
        self.tap_c1, self.tap_vctrl = tap_c1, tap_vctrl

        # state matrix with the taps connected
        self.a00 = -(1 / r + 1 / tap_vctrl) / c2
        self.a01 = 1 / (r * c2)
        self.a10 = 1 / (r * c1)
        self.a11 = -(1 / r + 1 / tap_c1) / c1
        trace = self.a00 + self.a11
        determinant = self.a00 * self.a11 - self.a01 * self.a10
        root = math.sqrt(trace * trace / 4 - determinant)
        self.rate1, self.rate2 = trace / 2 + root, trace / 2 - root
        self.determinant = determinant

    def free(self, vctrl, plate, current):
        """Trajectory with the taps open and a constant current into vctrl."""
        charge = self.c2 * vctrl + self.c1 * plate
        difference = vctrl - plate
        final = current * self.r * self.c1 / self.total
        decay = difference - final
        slope = current / self.total
        rate = -1 / self.tau
        return Trajectory(
            ((charge + self.c1 * final) / self.total, slope, self.c1 * decay / self.total, rate, 0.0, 0.0),
            ((charge - self.c2 * final) / self.total, slope, -self.c2 * decay / self.total, rate, 0.0, 0.0))

    def preset(self, vctrl, plate, current, tap):
        """Trajectory with both plates pulled toward the tap and a constant current into vctrl."""
        b0 = (current + tap / self.tap_vctrl) / self.c2
        b1 = tap / (self.tap_c1 * self.c1)

        # settled point, -A^-1 b
        final0 = -(self.a11 * b0 - self.a01 * b1) / self.determinant
        final1 = -(-self.a10 * b0 + self.a00 * b1) / self.determinant
        d0, d1 = vctrl - final0, plate - final1
        split = self.rate1 - self.rate2
        alpha0 = ((self.a00 - self.rate2) * d0 + self.a01 * d1) / split
        beta0 = -((self.a00 - self.rate1) * d0 + self.a01 * d1) / split
        alpha1 = (self.a10 * d0 + (self.a11 - self.rate2) * d1) / split
        beta1 = -(self.a10 * d0 + (self.a11 - self.rate1) * d1) / split
        return Trajectory((final0, 0.0, alpha0, self.rate1, beta0, self.rate2),
                          (final1, 0.0, alpha1, self.rate1, beta1, self.rate2))


def preset_response(time, vctrl, plate, tap, tap_c1, tap_vctrl, r, c1, c2):
    """vctrl and c1 at the given times after the taps connect, from their starting values (for the fit)."""
    path = Filter(r, c1, c2, tap_c1, tap_vctrl).preset(vctrl, plate, 0.0, tap)
    time = np.asarray(time, dtype=float)
    values = []
    for terms in (path.vctrl, path.plate):
        a, b, alpha, rate1, beta, rate2 = terms
        values.append(a + b * time + alpha * np.exp(rate1 * time) + beta * np.exp(rate2 * time))
    return values


def natural_spline(x, y):
    """Coefficients (a, b, c, d) of each interval of the natural cubic spline through the points, so that
    y = a + b t + c t^2 + d t^3 with t the distance from the interval's left point."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    width = np.diff(x)
    size = x.size
    matrix = np.zeros((size, size))
    right = np.zeros(size)
    matrix[0, 0] = matrix[-1, -1] = 1.0
    for index in range(1, size - 1):
        matrix[index, index - 1:index + 2] = width[index - 1], 2 * (width[index - 1] + width[index]), width[index]
        right[index] = 3 * ((y[index + 1] - y[index]) / width[index] - (y[index] - y[index - 1]) / width[index - 1])
    curvature = np.linalg.solve(matrix, right)
    slope = np.diff(y) / width - width * (2 * curvature[:-1] + curvature[1:]) / 3
    cubic = np.diff(curvature) / (3 * width)
    return [tuple(float(value) for value in terms) for terms in zip(y[:-1], slope, curvature[:-1], cubic)]


class Oscillator:
    """Frequency of each band against vctrl: a natural cubic spline through the band table's points,
    straight beyond its ends.

    The spline passes through every measured point, so a count at a preset tap, which is a point of
    the table, reads the measured frequency, and the slope between points follows the measured bend.
    """

    def __init__(self, control, table):
        self.control = [float(value) for value in control]
        self.low, self.high = self.control[0], self.control[-1]
        self.splines = [natural_spline(self.control, row) for row in np.asarray(table, dtype=float)]
        self.ends = []
        for spline in self.splines:
            a, b, _, _ = spline[0]
            width = self.high - self.control[-2]
            last = spline[-1]
            self.ends.append((a, b, self._value(last, width), last[1] + 2 * last[2] * width + 3 * last[3] * width ** 2))

    @staticmethod
    def _value(terms, distance):
        a, b, c, d = terms
        return ((d * distance + c) * distance + b) * distance + a

    def frequency(self, band, vctrl):
        if vctrl < self.low:
            value, slope = self.ends[band][0], self.ends[band][1]
            return max(value + slope * (vctrl - self.low), SLOWEST)
        if vctrl > self.high:
            value, slope = self.ends[band][2], self.ends[band][3]
            return max(value + slope * (vctrl - self.high), SLOWEST)
        interval = min(bisect.bisect_right(self.control, vctrl) - 1, len(self.control) - 2)
        return self._value(self.splines[band][interval], vctrl - self.control[interval])

    def slope(self, band, vctrl, step=1e-4):
        return (self.frequency(band, vctrl + step) - self.frequency(band, vctrl - step)) / (2 * step)

    def control_for(self, band, frequency):
        """Control voltage at which a band runs at frequency, by bisection over the table's range."""
        low, high = self.low, self.high
        if not self.frequency(band, low) <= frequency <= self.frequency(band, high):
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, middle) < frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def check_pins(pins):
    try:
        values = {name: int(pins[name]) for name in PINS}
    except KeyError as missing:
        raise ValueError(f"pin {missing.args[0]} is not driven") from None
    except (TypeError, ValueError):
        raise ValueError(f"a pin holds a value that is not an integer: {pins}") from None
    for name, value in values.items():
        if not 0 <= value <= PIN_LIMITS[name]:
            raise ValueError(f"pin {name} = {value} is out of range")
    return values


class AnalogSide:
    """The fitted analog blocks, advanced from one reference edge to the next."""

    def __init__(self, params, vctrl=0.0, plate=None):
        if not isinstance(params, Params):
            raise ValueError("AnalogSide needs a Params")
        params.check()
        self.params = params
        self.period = 1 / params.fref
        self.filter = Filter(params.r, params.c1, params.c2, params.tap_resistance, params.tap_resistance_vctrl)
        self.oscillator = Oscillator(params.band_control, params.band_table)

        # analog state
        self.vctrl = float(vctrl)
        self.plate = float(vctrl if plate is None else plate)
        self.phase = 0.0
        self.wrap = float(DIVIDE_BASE)
        self.pending = []
        self.last_fb = None

        # detector and logic-facing state
        self.up = self.down = False
        self.reset_at = None
        self.hold = True
        self.calen = False
        self.count = 0
        self.count_exact = 0.0
        self.count_start = 0.0
        self.bias_ready = None

        # time at which hold fell and the gate filters' switches opened; None while they are on
        self.released_at = None
        self.offset_v = 0.0

        # reference edges; reference_delay moves every later edge (a phase step)
        self.edges = 0
        self.reference_delay = 0.0
        self.time = 0.0
        self.fb_edges = []
        self.keep_edges = False

    # block equations
    def frequency(self, band, vctrl):
        """The oscillator with the gate filters' release as an offset on its control."""
        return self.oscillator.frequency(band, vctrl + self.offset_v)

    def pump_current(self, trim):
        current = 0.0
        if self.up:
            current += self.params.icp_up[trim] * (
                1 + self.params.icp_slope_up * (self.vctrl - self.params.icp_control))
        if self.down:
            current -= self.params.icp_down[trim] * (
                1 + self.params.icp_slope_down * (self.vctrl - self.params.icp_control))
        return current

    def phase_gain(self, path, band, span):
        """VCO cycles over span along a trajectory."""
        if span <= 0:
            return 0.0
        total = 0.0
        for node, weight in zip(NODES, WEIGHTS):
            total += weight * self.frequency(band, Trajectory.value(path.vctrl, node * span))
        return total * span

    def crossing(self, path, band, cycles, span):
        """Time along a trajectory at which the VCO has run the given cycles, by Newton's method."""
        guess = cycles / self.frequency(band, path.vctrl[0] + path.vctrl[2] + path.vctrl[4])
        guess = min(max(guess, 0.0), span)
        for _ in range(8):
            error = self.phase_gain(path, band, guess) - cycles
            step = error / self.frequency(band, Trajectory.value(path.vctrl, guess))
            guess = min(max(guess - step, 0.0), span)
            if abs(step) < 1e-16:
                break
        return guess

    # events
    def detector_edge(self, which, time):
        if self.hold:
            return
        if which == "ref":
            self.up = True
        else:
            self.down = True
        if self.up and self.down and self.reset_at is None:
            self.reset_at = time + self.params.pfd_reset_s

    def cycle(self, pins):
        """Run one reference cycle with the pins as the logic drives them; returns outputs and observations."""
        pins = check_pins(pins)
        start = self.time
        self.edges += 1
        end = self.edges * self.period + self.reference_delay
        if end <= start:
            raise ValueError("a reference phase step may not move an edge back past the one before it")

        # reference edge under the previous hold, then the new codes
        self.detector_edge("ref", start)
        self.hold = bool(pins["hold"])
        if self.hold:
            self.up = self.down = False
            self.reset_at = None
            self.released_at = None
        elif self.released_at is None:
            self.released_at = start
        if pins["pd"]:
            self.bias_ready = None
        elif self.bias_ready is None:
            self.bias_ready = start + self.params.bias_settle_s

        # counter window opens or closes on this edge
        if pins["calen"] and not self.calen:
            self.count_start = self.phase
        if self.calen and not pins["calen"]:
            self.count = (math.floor(self.phase) - math.floor(self.count_start)) & COUNT_MASK
            self.count_exact = self.phase - self.count_start
        self.calen = bool(pins["calen"])

        before = self.last_fb
        after = None
        modulus = DIVIDE_BASE + pins["nsel"]
        tap = self.params.tap_volts[pins["psel"]]
        band, trim = pins["band"], pins["trim"]
        time = start
        while True:
            running = self.bias_ready is not None and time >= self.bias_ready
            stop, last = end, True
            if self.reset_at is not None and self.reset_at < stop:
                stop, last = self.reset_at, False
            if self.pending and self.pending[0] < stop:
                stop, last = self.pending[0], False
            if not running and self.bias_ready is not None and self.bias_ready < stop:
                stop, last = self.bias_ready, False
            span = stop - time

            # The filters relax over hundreds of nanoseconds, so their offset is taken at the segment's start.
            self.offset_v = 0.0 if self.released_at is None else self.params.filter_offset_v(time - self.released_at)

            # trajectory of this segment
            current = self.pump_current(trim) if running else 0.0
            if pins["pre"]:
                path = self.filter.preset(self.vctrl, self.plate, current, tap)
            else:
                path = self.filter.free(self.vctrl, self.plate, current)

            # divider output, delayed
            gained = self.phase_gain(path, band, span) if running else 0.0
            if running and self.phase + gained >= self.wrap:
                span = self.crossing(path, band, self.wrap - self.phase, span)
                gained = self.wrap - self.phase
                self.pending.append(time + span + self.params.divider_delay_s)
                self.wrap += modulus
                last = False
                stop = time + span
            self.vctrl = Trajectory.value(path.vctrl, span)
            self.plate = Trajectory.value(path.plate, span)
            self.phase += gained
            time = stop

            # detector events at this time
            if self.reset_at is not None and self.reset_at <= time:
                self.up = self.down = False
                self.reset_at = None
            while self.pending and self.pending[0] <= time:
                edge = self.pending.pop(0)
                self.last_fb = edge
                if after is None:
                    after = edge
                if self.keep_edges:
                    self.fb_edges.append(edge)
                self.detector_edge("fb", edge)
            if last:
                break
        self.time = end

        # phase error at this cycle's reference edge, from the nearest divider edge
        if after is None and self.pending:
            after = self.pending[0]
        candidates = [edge - start for edge in (before, after) if edge is not None]
        error = min(candidates, key=abs) if candidates else math.nan
        window = WINDOW_SCALE[pins["ldsel"]]
        early = int(error < -window * self.params.lockdet_early_s) if candidates else 0
        late = int(error > window * self.params.lockdet_late_s) if candidates else 1

        if self.calen:
            calq = (math.floor(self.phase) - math.floor(self.count_start)) & COUNT_MASK
        else:
            calq = self.count
        running = self.bias_ready is not None and end >= self.bias_ready
        frequency = self.frequency(band, self.vctrl) if running else 0.0
        return {"calq": calq, "early": early, "late": late, "vctrl": self.vctrl, "phase_error_s": error,
                "freq_hz": frequency, "time_s": start}
