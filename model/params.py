"""Fitted analog parameters"""

import dataclasses
import json
import math
from pathlib import Path

BANDS = 16
TRIM_CODES = 16
TRIM_STEP = 1.076
FILTER_CURRENT_LIMIT = 10e-6


@dataclasses.dataclass
class Params:
    """The analog blocks at one corner, in SI units."""

    source: str
    corner: str
    vdd: float
    fref: float
    tap_volts: list
    tap_resistance: float
    tap_resistance_vctrl: float
    band_control: list
    band_table: list
    icp_up: list
    icp_down: list
    icp_control: float
    icp_slope_up: float
    icp_slope_down: float
    pfd_reset_s: float
    divider_delay_s: float
    div_fmax_hz: float
    r: float
    c1: float
    c2: float
    lockdet_early_s: float
    lockdet_late_s: float
    bias_settle_s: float
    filter_step_a: float
    filter_offset_a: float
    filter_tau_s: float
    control_slope_a_per_v: float

    def __post_init__(self):
        self.check()

    def check(self):
        """Refuse a set with a missing, misshapen or non-physical value."""
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type is float:
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ValueError(f"{field.name} is not a finite number: {value!r}")
        positive = ("vdd", "fref", "tap_resistance", "tap_resistance_vctrl", "pfd_reset_s", "divider_delay_s",
                    "div_fmax_hz", "r", "c1", "c2", "lockdet_early_s", "lockdet_late_s", "filter_tau_s",
                    "control_slope_a_per_v")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        if self.bias_settle_s < 0:
            raise ValueError("bias_settle_s must not be negative")
        # a release that moves the oscillator current by a percent would be a fault, not a filter
        for name in ("filter_step_a", "filter_offset_a"):
            if abs(getattr(self, name)) > FILTER_CURRENT_LIMIT:
                raise ValueError(f"{name} is {getattr(self, name):g} A, beyond {FILTER_CURRENT_LIMIT:g} A")
        if len(self.tap_volts) != 3 or not all(0 < volts < self.vdd for volts in self.tap_volts):
            raise ValueError("tap_volts needs three voltages inside the supply")
        control = self.band_control
        if len(control) < 4 or any(b <= a for a, b in zip(control, control[1:])):
            raise ValueError("band_control needs four or more rising control voltages")
        if len(self.band_table) != BANDS or any(len(row) != len(control) for row in self.band_table):
            raise ValueError(f"band_table needs {BANDS} bands of {len(control)} frequencies")
        for band, row in enumerate(self.band_table):
            if not all(math.isfinite(value) and value > 0 for value in row):
                raise ValueError(f"band {band} holds a frequency that is missing or not positive")
        for name in ("icp_up", "icp_down"):
            currents = getattr(self, name)
            if len(currents) != TRIM_CODES or not all(math.isfinite(value) and value > 0 for value in currents):
                raise ValueError(f"{name} needs {TRIM_CODES} positive currents")

    def to_json(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as problem:
            raise ValueError(f"{path} can't be read: {problem}") from None
        names = {field.name for field in dataclasses.fields(cls)}
        missing = names - set(data)
        if missing:
            raise ValueError(f"{path} lacks {', '.join(sorted(missing))}")
        return cls(**{name: data[name] for name in names})

    # derived values
    def tap_span(self):
        """Control span between adjacent taps."""
        return self.tap_volts[1] - self.tap_volts[0]

    def filter_offset_v(self, since):
        """The gate filters' release as an offset on vctrl, `since` seconds after hold fell.

        The oscillator sees only the current into vtail, so a current step counts as the control
        step that moves the V-I stage's output by as much.
        """
        current = self.filter_offset_a + (self.filter_step_a - self.filter_offset_a) * math.exp(
            -since / self.filter_tau_s)
        return current / self.control_slope_a_per_v

    def pump_gain(self):
        """Mean up current over the nominal 20 uA x 1.076^k of every code."""
        ratios = [current / (20e-6 * TRIM_STEP ** code) for code, current in enumerate(self.icp_up)]
        return sum(ratios) / len(ratios)
