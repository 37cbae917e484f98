"""Known-answer tests of the lock detector thresholds."""

import numpy as np
import pytest

from benches import lockdet as lockdet_bench
from legpll import lockdet_measure, sim
from legpll.measure import MeasureError

from fakes import fake_corner

VDD = 0.7


def flag(levels, period=2.5e-9, start=0.3e-9, points=50):
    """A flag that settles to one level a cycle, with a 30 ps edge just after each clock edge."""
    time = np.linspace(0, start + len(levels) * period, points * len(levels) + 1)
    value = np.zeros_like(time)
    previous = 0.0
    for k, level in enumerate(levels):
        edge = start + k * period + 40e-12
        ramp = np.clip((time - edge) / 30e-12, 0, 1)
        value = np.where(time >= edge, previous + (level - previous) * ramp, value)
        previous = level
    return time, value


def samples(count, period=2.5e-9, start=0.3e-9):
    return start + np.arange(count) * period + 0.45e-9


def threshold_trial(early_ps, late_ps):
    """A detector model with known thresholds; it also records what it was asked."""
    asked = []

    def trial(errors):
        asked.append(dict(errors))
        limits = {"early": early_ps, "late": late_ps}
        return {side: error >= limits[side] for side, error in errors.items()}

    trial.asked = asked
    return trial


# flags
def test_a_flag_high_every_cycle_is_asserted():
    time, value = flag([VDD, VDD, VDD])
    assert lockdet_measure.asserted_every_cycle(time, value, samples(3), VDD)


def test_a_flag_that_drops_once_is_not_asserted():
    time, value = flag([VDD, 0.0, VDD])
    assert not lockdet_measure.asserted_every_cycle(time, value, samples(3), VDD)


def test_a_low_flag_is_quiet_and_a_high_one_is_not():
    time, low = flag([0.0, 0.0, 0.0])
    _, high = flag([0.0, VDD, 0.0])
    assert lockdet_measure.quiet_every_cycle(time, low, samples(3), VDD)
    assert not lockdet_measure.quiet_every_cycle(time, high, samples(3), VDD)


def test_a_flag_left_between_levels_is_neither_asserted_nor_quiet():
    time, value = flag([VDD, VDD / 2, VDD])
    assert not lockdet_measure.asserted_every_cycle(time, value, samples(3), VDD)
    assert not lockdet_measure.quiet_every_cycle(time, value, samples(3), VDD)


def test_a_sample_after_the_record_fails():
    time, value = flag([VDD, VDD])
    with pytest.raises(MeasureError, match="outside the record"):
        lockdet_measure.asserted_every_cycle(time, value, samples(3), VDD)


def test_a_flag_read_against_the_wrong_supply_fails():
    time, value = flag([VDD, VDD, VDD])
    assert not lockdet_measure.asserted_every_cycle(time, value, samples(3), 2 * VDD)
    with pytest.raises(MeasureError):
        lockdet_measure.asserted_every_cycle(time, value, samples(3), 0.0)


def test_a_garbled_record_fails():
    time, value = flag([VDD, VDD, VDD])
    value[10] = np.nan
    with pytest.raises(MeasureError):
        lockdet_measure.asserted_every_cycle(time, value, samples(3), VDD)
    with pytest.raises(MeasureError):
        lockdet_measure.asserted_every_cycle(time, value[:-1], samples(3), VDD)
    with pytest.raises(MeasureError):
        lockdet_measure.asserted_every_cycle([], [], samples(3), VDD)


# bisection
def test_search_finds_unequal_thresholds_within_the_resolution():
    trial = threshold_trial(early_ps=23.3, late_ps=41.7)
    found = lockdet_measure.search_thresholds(trial, {"early": (0, 64), "late": (0, 64)}, 6)
    assert 23.3 <= found["early"] <= 23.3 + 1.0
    assert 41.7 <= found["late"] <= 41.7 + 1.0


def test_search_keeps_early_and_late_apart():
    trial = threshold_trial(early_ps=41.7, late_ps=23.3)
    found = lockdet_measure.search_thresholds(trial, {"early": (0, 64), "late": (0, 64)}, 6)
    assert found["early"] == pytest.approx(42.0)
    assert found["late"] == pytest.approx(24.0)


def test_search_takes_a_fixed_number_of_rounds():
    trial = threshold_trial(early_ps=30.0, late_ps=30.0)
    lockdet_measure.search_thresholds(trial, {"early": (0, 64), "late": (0, 64)}, 5)
    assert len(trial.asked) == 5


def test_search_checks_the_top_when_nothing_tripped():
    trial = threshold_trial(early_ps=63.5, late_ps=10.0)
    found = lockdet_measure.search_thresholds(trial, {"early": (0, 64), "late": (0, 64)}, 4)
    assert found["early"] == pytest.approx(64.0)
    assert len(trial.asked) == 5
    assert trial.asked[-1] == {"early": 64.0}


def test_search_fails_when_the_top_stays_quiet():
    trial = threshold_trial(early_ps=80.0, late_ps=10.0)
    with pytest.raises(MeasureError, match="does not trip"):
        lockdet_measure.search_thresholds(trial, {"early": (0, 64), "late": (0, 64)}, 4)


def test_search_checks_the_bottom_when_everything_tripped():
    trial = threshold_trial(early_ps=30.0, late_ps=20.5)
    found = lockdet_measure.search_thresholds(trial, {"early": (0, 64), "late": (20, 36)}, 3)
    assert found["late"] == pytest.approx(22.0)
    assert trial.asked[-1] == {"late": 20.0}


def test_search_fails_when_the_bottom_trips():
    trial = threshold_trial(early_ps=30.0, late_ps=12.0)
    with pytest.raises(MeasureError, match="bottom"):
        lockdet_measure.search_thresholds(trial, {"early": (0, 64), "late": (20, 36)}, 3)


def test_search_fails_on_a_missing_result():
    with pytest.raises(MeasureError, match="no result"):
        lockdet_measure.search_thresholds(lambda errors: {"early": True}, {"early": (0, 64), "late": (0, 64)}, 3)


def test_search_refuses_an_empty_or_reversed_range():
    trial = threshold_trial(early_ps=30.0, late_ps=30.0)
    with pytest.raises(MeasureError):
        lockdet_measure.search_thresholds(trial, {}, 3)
    with pytest.raises(MeasureError):
        lockdet_measure.search_thresholds(trial, {"early": (64, 0)}, 3)
    with pytest.raises(MeasureError):
        lockdet_measure.search_thresholds(trial, {"early": (0, 64)}, 0)


def test_bisection_refuses_a_trial_it_did_not_ask_for():
    search = lockdet_measure.Bisection(0, 64, 3)
    with pytest.raises(MeasureError, match="not asked for"):
        search.record(10.0, True)


def test_an_unfinished_search_has_no_threshold():
    search = lockdet_measure.Bisection(0, 64, 3)
    with pytest.raises(MeasureError, match="not finished"):
        search.threshold


# span
def test_trip_span_orders_either_way():
    assert lockdet_measure.trip_span(21.0, 37.0) == (21.0, 37.0)
    assert lockdet_measure.trip_span(37.0, 21.0) == (21.0, 37.0)


def test_trip_span_refuses_a_bad_threshold():
    with pytest.raises(MeasureError):
        lockdet_measure.trip_span(float("nan"), 20.0)
    with pytest.raises(MeasureError):
        lockdet_measure.trip_span(20.0, -3.0)


# bench
def detector_trials(early_ps, late_ps):
    """A stand-in for the bench's Trials: a detector with known thresholds that logs each code asked for."""
    codes = []

    class Trials:
        def __init__(self, corner, label=""):
            self.count, self.cpu_seconds = 0, 0.0

        def __call__(self, code, errors):
            self.count += 1
            codes.append(code)
            return threshold_trial(early_ps, late_ps)(errors)

    Trials.codes = codes
    return Trials


@pytest.mark.parametrize("early_ps, late_ps, early, late", [(37.0, 39.0, 38.0, 40.0), (39.0, 37.0, 40.0, 38.0)])
def test_bench_searches_the_default_code_alone(tmp_path, monkeypatch, early_ps, late_ps, early, late):
    print(f"default code with thresholds {early_ps} ps early and {late_ps} ps late")
    trials = detector_trials(early_ps, late_ps)
    monkeypatch.setattr(lockdet_bench, "Trials", trials)
    figures = lockdet_bench.measure_bench(fake_corner(tmp_path))
    assert figures == {"trip_min_ps": 38.0, "trip_max_ps": 40.0, "trip_early_ps": early, "trip_late_ps": late}
    assert trials.codes == [lockdet_bench.DEFAULT_CODE] * lockdet_bench.DEFAULT_STEPS


def test_bench_fails_when_the_default_window_never_trips(tmp_path, monkeypatch):
    monkeypatch.setattr(lockdet_bench, "Trials", detector_trials(80.0, 30.0))
    with pytest.raises(sim.SimError, match="code 01: the flag does not trip"):
        lockdet_bench.measure_bench(fake_corner(tmp_path))
