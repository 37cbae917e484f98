"""Known-answer tests of the bias settling measurements"""

import math
import shutil
import sys

import numpy as np
import pytest

from legpll import measure, sim

from fakes import fake_corner

sys.path.insert(0, str(sim.ROOT / "scripts"))
import bias_settle  # noqa: E402

CASES = sim.ROOT / "tests/cases"


def cycles(time, frequency):
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (frequency[1:] + frequency[:-1]) / 2)))


def square_wave(time, frequency):
    """A 0.7 V square wave with rising edges where the phase passes whole cycles; frequency may vary."""
    return np.where(cycles(time, frequency) % 1 < 0.5, 0.0, 0.7)


# windows
def test_windows_read_a_frequency_step_and_the_mean_current():
    time = np.linspace(0, 100e-9, 400001)
    frequency = np.where(time < 50e-9, 2e9, 3e9)
    current = 0.5e-3 + 0.1e-3 * np.sin(2 * np.pi * cycles(time, frequency))
    ends, read, mean = bias_settle.cycle_windows(time, square_wave(time, frequency), current, 0.35, 10e-9)
    print(f"one window at each of the 250 edges but the first 20, from {ends[0] * 1e9:.2f} to "
          f"{ends[-1] * 1e9:.2f} ns")
    assert ends.size == 250 - 20 and np.all(np.diff(ends) > 0)
    assert read[ends < 49e-9] == pytest.approx(2e9, rel=1e-4)
    assert read[ends - 10.5e-9 > 50e-9] == pytest.approx(3e9, rel=1e-4)
    print("windows across the step hold the cycle in which the frequency changes, where the ripple does not cancel")
    across = (ends > 50e-9) & (ends - 10.5e-9 < 50e-9)
    assert mean[~across] == pytest.approx(0.5e-3, rel=1e-5)
    assert mean[across] == pytest.approx(0.5e-3, rel=2e-3)


def test_windows_need_edges_and_a_clean_record():
    time = np.linspace(0, 20e-9, 2001)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        bias_settle.cycle_windows(time, flat, flat, 0.35, 5e-9)
    tap = square_wave(time, np.full_like(time, 1e9))
    print("fewer than two windows in the record")
    with pytest.raises(measure.MeasureError):
        bias_settle.cycle_windows(time, tap, flat, 0.35, 18.5e-9)
    with pytest.raises(measure.MeasureError):
        bias_settle.cycle_windows(time, tap, flat[:-1], 0.35, 5e-9)
    garbled = flat.copy()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasureError):
        bias_settle.cycle_windows(time, tap, garbled, 0.35, 5e-9)


# final value and settling time
def approach(times, final, tau, sign):
    return final * (1 + sign * np.exp(-times / tau))


@pytest.mark.parametrize("sign", (-1, 1))
def test_settle_time_of_an_exponential_from_below_and_above(sign):
    times = np.arange(1, 601) * 1e-9
    values = approach(times, 0.6e-3, 20e-9, sign)
    final = bias_settle.final_value(times, values, 550e-9)
    assert final == pytest.approx(0.6e-3, rel=1e-9)
    for tolerance in (1e-3, 1e-4):
        expected = 20e-9 * math.log(1 / tolerance)
        print(f"{tolerance:.2%}: expecting the last window outside at {math.floor(expected * 1e9)} ns")
        assert bias_settle.settle_time(times, values, final, tolerance) == pytest.approx(
            math.floor(expected * 1e9) * 1e-9)


def test_settle_time_takes_the_last_excursion():
    times = np.arange(1, 101) * 1e-9
    values = np.full(times.size, 3.2e9)
    values[[20, 60]] = 3.21e9
    assert bias_settle.settle_time(times, values, 3.2e9, 1e-3) == pytest.approx(61e-9)
    values[60] = 3.2e9
    assert bias_settle.settle_time(times, values, 3.2e9, 1e-3) == pytest.approx(21e-9)
    values[20] = 3.2e9
    print("every window inside: the start of the record")
    assert bias_settle.settle_time(times, values, 3.2e9, 1e-3) == pytest.approx(1e-9)


def test_settle_time_refuses_a_record_that_ends_outside():
    times = np.arange(1, 101) * 1e-9
    values = approach(times, 1.0, 40e-9, -1)
    with pytest.raises(measure.MeasureError):
        bias_settle.settle_time(times, values, 1.0, 1e-4)
    with pytest.raises(measure.MeasureError):
        bias_settle.settle_time(times, values, 0.0, 1e-3)
    with pytest.raises(measure.MeasureError):
        bias_settle.final_value(times, values, 99.5e-9)


# the run's record
def test_a_missing_or_garbled_record_fails(tmp_path):
    corner = fake_corner(tmp_path)
    with pytest.raises(sim.SimError):
        bias_settle.analyse(corner)
    shutil.copy(CASES / "garbled.dat", tmp_path / "bias_settle.dat")
    with pytest.raises(sim.SimError):
        bias_settle.analyse(corner)
