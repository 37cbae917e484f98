"""Phase detector and preset measurement tests."""

import numpy as np
import pytest

from legpll import pfd_measure
from legpll.measure import MeasureError

STEP = 0.1e-12
PERIOD = 2.5e-9


def square(time, rises, width, edge=10e-12, high=0.7):
    """Trapezoid pulses of the given width (at half height) starting at each rise."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        value += high * (up - down)
    return value


def record(stop=4 * PERIOD):
    return np.arange(0, stop, STEP)


# reset pulse
def test_equal_pulses_overlap_by_their_width():
    time = record()
    rises = 0.5e-9 + PERIOD * np.arange(4)
    up = square(time, rises, 50e-12)
    down = square(time, rises, 50e-12)
    assert pfd_measure.overlaps(time, up, down, 0.35) == pytest.approx(np.full(4, 50e-12), abs=0.05e-12)


def test_overlap_is_the_shared_time_in_both_orders():
    time = record()
    rises = 0.5e-9 + PERIOD * np.arange(4)
    early = square(time, rises, 90e-12)
    late = square(time, rises + 40e-12, 50e-12)
    assert pfd_measure.overlaps(time, early, late, 0.35) == pytest.approx(np.full(4, 50e-12), abs=0.05e-12)
    assert pfd_measure.overlaps(time, late, early, 0.35) == pytest.approx(np.full(4, 50e-12), abs=0.05e-12)


def test_overlap_skips_cycles_before_the_start():
    time = record()
    rises = 0.5e-9 + PERIOD * np.arange(4)
    up = square(time, rises, 100e-12)
    down = square(time, rises, 100e-12)
    assert pfd_measure.overlaps(time, up, down, 0.35, after=PERIOD).size == 3


def test_pulses_that_never_meet_fail():
    time = record()
    rises = 0.5e-9 + PERIOD * np.arange(4)
    with pytest.raises(MeasureError):
        pfd_measure.overlaps(time, square(time, rises, 40e-12), square(time, rises + 1e-9, 40e-12), 0.35)


def test_a_missing_down_pulse_fails():
    time = record()
    rises = 0.5e-9 + PERIOD * np.arange(4)
    with pytest.raises(MeasureError):
        pfd_measure.overlaps(time, square(time, rises, 50e-12), square(time, rises[:3], 50e-12), 0.35)


def test_a_flat_output_fails():
    time = record()
    with pytest.raises(MeasureError):
        pfd_measure.overlaps(time, np.zeros_like(time), square(time, [1e-9], 50e-12), 0.35)


# complement skew
def test_late_complement_reads_positive():
    time = record()
    rises = 0.5e-9 + PERIOD * np.arange(4)
    true = square(time, rises, 50e-12)
    complement = 0.7 - square(time, rises + 2e-12, 50e-12)
    assert pfd_measure.complement_skew(time, true, complement, 0.35) == pytest.approx(2e-12, abs=0.05e-12)


def test_early_complement_reads_negative():
    time = record()
    rises = 0.5e-9 + PERIOD * np.arange(4)
    true = square(time, rises, 50e-12)
    complement = 0.7 - square(time, rises - 1e-12, 50e-12)
    assert pfd_measure.complement_skew(time, true, complement, 0.35) == pytest.approx(-1e-12, abs=0.05e-12)


def test_skew_picks_the_worse_edge_in_both_orders():
    time = record()
    rises = 0.5e-9 + PERIOD * np.arange(4)
    true = square(time, rises, 50e-12)
    rising_worse = 0.7 - square(time, rises + 3e-12, 48e-12)
    falling_worse = 0.7 - square(time, rises + 1e-12, 53e-12)
    assert pfd_measure.complement_skew(time, true, rising_worse, 0.35) == pytest.approx(3e-12, abs=0.05e-12)
    assert pfd_measure.complement_skew(time, true, falling_worse, 0.35) == pytest.approx(4e-12, abs=0.05e-12)


def test_a_complement_that_never_switches_fails():
    time = record()
    true = square(time, [1e-9], 50e-12)
    with pytest.raises(MeasureError):
        pfd_measure.complement_skew(time, true, np.full_like(time, 0.7), 0.35)


# tap accuracy and settling
def test_tap_error_is_the_worst_signed_deviation():
    time = np.linspace(0, 400e-9, 4001)
    value = 0.35 + 1e-3 * np.sin(2 * np.pi * time / 100e-9)
    value[2500] = 0.35 - 1.5e-3
    assert pfd_measure.tap_error(time, value, 0.35, 160e-9, 400e-9) == pytest.approx(-1.5e-3)


def test_tap_error_window_outside_the_record_fails():
    time = np.linspace(0, 400e-9, 401)
    with pytest.raises(MeasureError):
        pfd_measure.tap_error(time, np.full_like(time, 0.35), 0.35, 160e-9, 500e-9)


def test_exponential_settles_at_the_log_of_the_band():
    time = np.linspace(0, 400e-9, 40001)
    tau = 20e-9
    falling = 0.25 + 0.2 * np.exp(-time / tau)
    rising = 0.45 - 0.2 * np.exp(-time / tau)
    expected = tau * np.log(200)
    assert pfd_measure.settle_time(time, falling, 0.0, 0.25, 1e-3) == pytest.approx(expected, rel=1e-3)
    assert pfd_measure.settle_time(time, rising, 0.0, 0.45, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_settling_measured_from_the_start():
    time = np.linspace(0, 400e-9, 40001)
    value = np.where(time < 100e-9, 0.45, 0.25 + 0.2 * np.exp(-(time - 100e-9) / 10e-9))
    assert pfd_measure.settle_time(time, value, 100e-9, 0.25, 1e-3) == pytest.approx(10e-9 * np.log(200), rel=1e-3)


def test_settling_ignores_what_follows_the_window():
    time = np.linspace(0, 400e-9, 40001)
    value = np.where(time < 200e-9, 0.25 + 0.2 * np.exp(-time / 10e-9), 0.35)
    assert pfd_measure.settle_time(time, value, 0.0, 0.25, 1e-3, stop=199e-9) == pytest.approx(
        10e-9 * np.log(200), rel=1e-3)
    with pytest.raises(MeasureError):
        pfd_measure.settle_time(time, value, 0.0, 0.25, 1e-3)


def test_a_record_that_never_settles_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        pfd_measure.settle_time(time, 0.45 - 0.15 * time / 100e-9, 0.0, 0.25, 1e-3)


def test_a_garbled_record_fails():
    time = np.linspace(0, 100e-9, 101)
    value = np.full_like(time, 0.35)
    value[10] = np.nan
    with pytest.raises(MeasureError):
        pfd_measure.settle_time(time, value, 0.0, 0.35, 1e-3)
    with pytest.raises(MeasureError):
        pfd_measure.tap_error(time[:-1], value[1:], 0.35, 0.0, 50e-9)


# drift
def test_drift_reads_a_slope_of_either_sign():
    time = np.linspace(0, 1e-6, 1001)
    assert pfd_measure.drift_rate(time, 0.35 + 2e3 * time, 0.2e-6, 1e-6) == pytest.approx(2e3)
    assert pfd_measure.drift_rate(time, 0.35 - 0.5e3 * time, 0.2e-6, 1e-6) == pytest.approx(-0.5e3)


def test_drift_ignores_the_release_step_before_its_window():
    time = np.linspace(0, 1e-6, 1001)
    value = 0.35 + 1e3 * time + np.where(time < 0.1e-6, 0.0, -5e-3)
    assert pfd_measure.drift_rate(time, value, 0.2e-6, 1e-6) == pytest.approx(1e3)


def test_drift_with_too_few_samples_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        pfd_measure.drift_rate(time, np.full_like(time, 0.35), 0.5e-6, 0.55e-6)
