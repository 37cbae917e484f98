import numpy as np
import pytest

from legpll.div_measure import count_error, counts_right, cycle_counts, read_code, window_count
from legpll.measure import MeasureError

PERIOD = 0.25e-9


def fb_edges(pattern, start=1e-9):
    return start + PERIOD * np.concatenate([[0], np.cumsum(pattern)])


def test_counts_of_a_clean_divider():
    edges = fb_edges([7, 9, 9, 9, 9])
    assert np.allclose(cycle_counts(edges, PERIOD), [9, 9, 9])
    assert counts_right(edges, PERIOD, 9)


def test_wrong_modulus_and_half_rate_fail():
    assert not counts_right(fb_edges([9, 9, 9, 9, 9]), PERIOD, 10)
    assert not counts_right(fb_edges([8, 8, 8, 8, 8]), PERIOD / 2, 8)


def test_one_slipped_cycle_fails_in_either_place():
    assert not counts_right(fb_edges([8, 8, 9, 8, 8]), PERIOD, 8)
    assert not counts_right(fb_edges([8, 8, 8, 8, 7]), PERIOD, 8)


def test_too_few_edges_is_a_failed_count():
    assert not counts_right(fb_edges([8, 8, 8]), PERIOD, 8)


def test_garbled_edges_raise():
    with pytest.raises(MeasureError):
        counts_right([1e-9, np.nan, 3e-9, 4e-9, 5e-9, 6e-9], PERIOD, 8)
    with pytest.raises(MeasureError):
        counts_right([3e-9, 2e-9, 4e-9, 5e-9, 6e-9, 7e-9], PERIOD, 8)
    with pytest.raises(MeasureError):
        counts_right(fb_edges([8, 8, 8, 8, 8]), 0, 8)


def test_window_count_with_guard():
    clock = np.arange(0, 100) * 1e-9
    assert window_count(clock, 10.5e-9, 20.5e-9, 0.1e-9) == (10, 10)
    assert window_count(clock, 10.0e-9, 20.0e-9, 0.1e-9) == (9, 11)


def test_window_count_rejects_a_closed_window():
    with pytest.raises(MeasureError):
        window_count(np.arange(10) * 1e-9, 5e-9, 4e-9, 0)


def test_read_code_is_most_significant_first():
    vdd = 0.7
    assert read_code([vdd, 0, 0], vdd) == 4
    assert read_code([0, 0, vdd], vdd) == 1
    assert read_code([vdd, 0.01, vdd, vdd], vdd) == 11


def test_read_code_rejects_a_middle_level():
    with pytest.raises(MeasureError):
        read_code([0.7, 0.35, 0], 0.7)
    with pytest.raises(MeasureError):
        read_code([], 0.7)


def test_count_error_both_sides():
    assert count_error(768, 767, 769) == 0
    assert count_error(765, 767, 769) == 2
    assert count_error(772, 767, 769) == 3
    with pytest.raises(MeasureError):
        count_error(768, 769, 767)
