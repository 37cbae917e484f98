"""Known-answer tests of the pump and bias measurements."""

import numpy as np
import pytest

from legpll import cp_measure
from legpll.measure import MeasureError


# trim ratios
def test_exact_geometric_trim_has_no_error():
    i0 = 20e-6
    assert cp_measure.trim_ratio_error_pct(i0, i0 * 1.076 ** 8, i0 * 1.076 ** 15) == pytest.approx(0, abs=1e-9)


def test_trim_error_reads_the_low_ratio():
    i0 = 20e-6
    i8 = i0 * 1.076 ** 8 * 0.97
    i15 = i8 * 1.076 ** 7
    assert cp_measure.trim_ratio_error_pct(i0, i8, i15) == pytest.approx(3.0, rel=1e-6)


def test_trim_error_picks_the_worse_ratio_in_both_orders():
    i0 = 20e-6
    first = cp_measure.trim_ratio_error_pct(i0, i0 * 1.076 ** 8 * 1.02, i0 * 1.076 ** 15 * 1.02 * 0.95)
    second = cp_measure.trim_ratio_error_pct(i0, i0 * 1.076 ** 8 * 1.05, i0 * 1.076 ** 15 * 1.05 * 1.01)
    assert first == pytest.approx(5.0, rel=1e-6)
    assert second == pytest.approx(5.0, rel=1e-6)


def test_linear_trim_steps_fail_by_far():
    # 2.5 uA steps from 20 uA reach 40 uA at code 8, well short of 1.076**8
    error = cp_measure.trim_ratio_error_pct(20e-6, 40e-6, 57.5e-6)
    assert error > 10


def test_trim_codes_given_in_the_wrong_order_show_a_large_error():
    i0, i8, i15 = 20e-6, 20e-6 * 1.076 ** 8, 20e-6 * 1.076 ** 15
    assert cp_measure.trim_ratio_error_pct(i15, i8, i0) > 40


@pytest.mark.parametrize("currents", [(0.0, 35e-6, 60e-6), (20e-6, -35e-6, 60e-6), (20e-6, float("nan"), 60e-6)])
def test_trim_rejects_missing_or_garbled_currents(currents):
    with pytest.raises(MeasureError):
        cp_measure.trim_ratio_error_pct(*currents)


# settling
def rise(tau, start=1e-9, stop=300e-9, final=10e-6):
    time = np.linspace(0, stop, 30001)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settle_time_of_an_exponential():
    time, value = rise(10e-9)
    # 95 % of the final value is reached after ln(20) time constants
    assert cp_measure.settle_time(time, value, 1e-9, 10e-6) == pytest.approx(10e-9 * np.log(20), rel=1e-3)


def test_settle_time_scales_with_the_time_constant():
    fast = cp_measure.settle_time(*rise(5e-9), 1e-9, 10e-6)
    slow = cp_measure.settle_time(*rise(10e-9), 1e-9, 10e-6)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_settle_time_counts_from_the_start_given():
    time, value = rise(10e-9, start=21e-9)
    assert cp_measure.settle_time(time, value, 21e-9, 10e-6) == pytest.approx(10e-9 * np.log(20), rel=1e-3)
    assert cp_measure.settle_time(time, value, 1e-9, 10e-6) == pytest.approx(20e-9 + 10e-9 * np.log(20), rel=1e-3)


def test_settle_time_waits_for_a_late_dip():
    time, value = rise(2e-9)
    value = value.copy()
    value[(time > 100e-9) & (time < 120e-9)] = 5e-6
    assert cp_measure.settle_time(time, value, 1e-9, 10e-6) == pytest.approx(119e-9, abs=0.05e-9)


def test_settle_time_rejects_a_record_that_has_not_settled():
    time, value = rise(10e-9)
    value = value.copy()
    value[-2:] = 0.1e-6
    with pytest.raises(MeasureError):
        cp_measure.settle_time(time, value, 1e-9, 10e-6)


def test_settle_time_is_zero_for_a_record_settled_throughout():
    time = np.linspace(0, 100e-9, 101)
    assert cp_measure.settle_time(time, np.full(101, 10e-6), 1e-9, 10e-6) == 0.0


@pytest.mark.parametrize("damage", ["short", "nan", "backwards", "dead", "start"])
def test_settle_time_rejects_garbled_input(damage):
    time, value = rise(10e-9)
    start, final = 1e-9, 10e-6
    if damage == "short":
        time, value = time[:1], value[:1]
    elif damage == "nan":
        value = value.copy()
        value[50] = np.nan
    elif damage == "backwards":
        time = time[::-1].copy()
    elif damage == "dead":
        final = 0.0
    elif damage == "start":
        start = 1.0
    with pytest.raises(MeasureError):
        cp_measure.settle_time(time, value, start, final)


# charge a cycle
PERIOD = 2.5e-9


def pulse_train(charge, cycles=6, width=60e-12, points=4000):
    """A current of square pulses of the given charge, one a period."""
    time = np.linspace(0, cycles * PERIOD, points * cycles + 1)
    current = np.where((time % PERIOD) < width, charge / width, 0.0)
    return time, current


def test_constant_current_gives_current_times_period():
    time = np.linspace(0, 10e-9, 101)
    assert cp_measure.charge_per_cycle(time, np.full(time.size, 2e-6), PERIOD, 3) == pytest.approx(5e-15)


def test_pulse_train_gives_its_charge_and_sign():
    for charge in (0.05e-15, -0.08e-15):
        time, current = pulse_train(charge)
        assert cp_measure.charge_per_cycle(time, current, PERIOD, 4) == pytest.approx(charge, rel=0.01)


def test_twice_the_pulse_reads_twice_the_charge():
    one = cp_measure.charge_per_cycle(*pulse_train(0.05e-15), PERIOD, 4)
    two = cp_measure.charge_per_cycle(*pulse_train(0.10e-15), PERIOD, 4)
    assert two == pytest.approx(2 * one, rel=0.01)


def test_charge_needs_the_whole_cycles():
    time, current = pulse_train(0.05e-15, cycles=3)
    with pytest.raises(MeasureError):
        cp_measure.charge_per_cycle(time, current, PERIOD, 4)


@pytest.mark.parametrize("period, cycles", [(0.0, 2), (-PERIOD, 2), (PERIOD, 0), (PERIOD, 1.5)])
def test_charge_refuses_a_bad_period_or_count(period, cycles):
    time, current = pulse_train(0.05e-15)
    with pytest.raises(MeasureError):
        cp_measure.charge_per_cycle(time, current, period, cycles)


def test_charge_refuses_a_garbled_record():
    time, current = pulse_train(0.05e-15)
    current[10] = np.nan
    with pytest.raises(MeasureError):
        cp_measure.charge_per_cycle(time, current, PERIOD, 4)


def test_settle_cycles_of_a_known_loop():
    # 1 % in ln(100) time constants: 4.605/(2 pi 20 MHz) = 36.6 ns, 15 periods of 2.5 ns
    assert cp_measure.settle_cycles(20e6, 2.5e-9) == 15
    assert cp_measure.settle_cycles(40e6, 2.5e-9) == 8


def test_settle_cycles_grow_for_a_finer_fraction():
    assert cp_measure.settle_cycles(20e6, 2.5e-9, 0.001) == 22


@pytest.mark.parametrize("crossover, period, fraction", [(0, 2.5e-9, 0.01), (-1e6, 2.5e-9, 0.01),
                                                         (float("nan"), 2.5e-9, 0.01), (20e6, 0, 0.01),
                                                         (20e6, 2.5e-9, 0), (20e6, 2.5e-9, 1)])
def test_settle_cycles_refuse_bad_input(crossover, period, fraction):
    with pytest.raises(MeasureError):
        cp_measure.settle_cycles(crossover, period, fraction)


def test_worst_static_error_is_charge_over_current():
    # 0.4 fC at 40 uA is 10 ps
    error, index = cp_measure.worst_static_ps([0.1e-15, -0.4e-15, 0.2e-15], [40e-6, 40e-6, 40e-6])
    assert error == pytest.approx(10.0)
    assert index == 1


def test_worst_static_error_picks_the_worst_in_both_orders():
    charges, currents = [0.3e-15, -0.2e-15], [30e-6, 40e-6]
    assert cp_measure.worst_static_ps(charges, currents) == (pytest.approx(10.0), 0)
    assert cp_measure.worst_static_ps(charges[::-1], currents[::-1]) == (pytest.approx(10.0), 1)


def test_worst_static_error_reads_each_point_at_its_own_current():
    # the same charge at a lower current gives the larger error
    assert cp_measure.worst_static_ps([0.2e-15, 0.2e-15], [40e-6, 20e-6]) == (pytest.approx(10.0), 1)


@pytest.mark.parametrize("charges, currents", [([], []), ([0.1e-15], [40e-6, 40e-6]),
                                               ([float("nan")], [40e-6]), ([0.1e-15], [0.0]),
                                               ([0.1e-15], [-40e-6])])
def test_worst_static_error_refuses_garbled_input(charges, currents):
    with pytest.raises(MeasureError):
        cp_measure.worst_static_ps(charges, currents)
