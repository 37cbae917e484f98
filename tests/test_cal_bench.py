"""The cal bench's burst and edge arithmetic."""

import sys

import numpy as np
import pytest

from legpll import div_measure, sim

from fakes import fake_corner

sys.path.insert(0, str(sim.ROOT / "benches"))
import cal  # noqa: E402


def source_edges(pulses, freq, idle):
    """Rising edges of an ideal tap from the deck's pulse source."""
    return cal.source_start(freq, idle) + idle * 0.5 / freq + np.arange(pulses) / freq


@pytest.mark.parametrize("count, idle", [(0b00010101010, 0), (0b00001010101, 1)])
def test_burst_puts_the_chosen_count_in_the_window(count, idle):
    pulses = cal.pulses_for(count, 2.0e9)
    assert pulses == count + 9
    edges = source_edges(pulses, 2.0e9, idle)
    on, off = cal.RISE + 25e-12, cal.RISE + 240e-9 + 25e-12
    assert div_measure.window_count(edges, on, off, cal.GUARD) == (count, count)


def test_a_tap_resting_high_rises_with_one_resting_low():
    assert cal.source_start(2.0e9, 1) == pytest.approx(cal.START - 0.25e-9)
    assert cal.source_start(2.0e9, 0) == cal.START
    low, high = source_edges(20, 2.0e9, 0), source_edges(20, 2.0e9, 1)
    assert np.allclose(low, high)


def test_burst_counts_the_edges_before_the_window():
    assert cal.pulses_for(5, 2.0e9, rise=cal.START + 0.1e-9) == 6
    assert cal.pulses_for(5, 4.0e9, rise=cal.START + 1.1e-9) == 10
    assert cal.pulses_for(5, 2.0e9, rise=cal.START - 1e-9) == 5


def test_tap_edges_run_from_the_third_to_the_last():
    edges = cal.tap_edges(2.2e-9, 2.7e-9, 2.2e-9 + 9 * 0.5e-9, 2.0e9)
    assert len(edges) == 10
    assert edges[-1] == pytest.approx(6.7e-9)


def test_tap_edges_refuse_a_wrong_period_or_a_stray_last_edge():
    with pytest.raises(sim.SimError, match="period"):
        cal.tap_edges(2.2e-9, 2.7e-9, 6.7e-9, 4.0e9)
    with pytest.raises(sim.SimError, match="periods after"):
        cal.tap_edges(2.2e-9, 2.7e-9, 6.95e-9, 2.0e9)
    with pytest.raises(sim.SimError, match="period"):
        cal.tap_edges(2.7e-9, 2.2e-9, 6.7e-9, 2.0e9)


def test_a_missing_measurement_fails():
    log = "tap_first = 2.2e-09\ntap_next = failed\n"
    assert cal.measured(log, "tap_first") == pytest.approx(2.2e-9)
    with pytest.raises(sim.SimError):
        cal.measured(log, "tap_next")
    with pytest.raises(sim.SimError):
        cal.measured(log, "tap_last")


def test_tap_edges_keep_to_the_source_period_over_a_long_burst():
    # crossings measured in the hold run at tt, where the third and fourth edges lie 499.80 ps apart
    edges = cal.tap_edges(2.22467e-9, 2.72447e-9, 90.7245e-9, 2.0e9)
    assert len(edges) == 178
    assert edges[-1] == pytest.approx(90.7245e-9, abs=1e-12)


def test_bench_runs_every_window_and_fails_if_one_failed(tmp_path, monkeypatch):
    ran = []

    def count_at(corner, figure, *args):
        ran.append(figure)
        if figure == "count_hold_high":
            raise sim.SimError("timestep too small")
        return 170, 0

    monkeypatch.setattr(cal, "count_at", count_at)
    with pytest.raises(sim.SimError, match="count_hold_high failed"):
        cal.measure_bench(fake_corner(tmp_path))
    assert sorted(ran) == sorted(run[0] for run in cal.RUNS)


def test_bench_reports_the_worst_error(tmp_path, monkeypatch):
    errors = {"count_hold_low": 0, "count_hold_high": 2, "count_hi": 1}
    monkeypatch.setattr(cal, "count_at", lambda corner, figure, *args: (100, errors[figure]))
    assert cal.measure_bench(fake_corner(tmp_path))["count_error"] == 2
    errors = {"count_hold_low": 2, "count_hold_high": 0, "count_hi": 1}
    assert cal.measure_bench(fake_corner(tmp_path))["count_error"] == 2
