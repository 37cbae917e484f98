"""Known-answer tests of the band-table measurements."""

import numpy as np
import pytest

from legpll import measure, vco_measure


def geometric_table(bands=16, bottom=2.5, step=0.05, span=0.12):
    low = bottom * (1 + step) ** np.arange(bands)
    return np.column_stack([low, low * (1 + span / 2), low * (1 + span)])


# frequency
def test_frequency_of_a_sampled_sine():
    time = np.linspace(0, 4e-9, 4001)
    value = 0.35 + 0.3 * np.sin(2 * np.pi * 3.2e9 * time)
    assert vco_measure.frequency(time, value, 0.35, 1e-9) == pytest.approx(3.2e9, rel=1e-3)
    assert vco_measure.frequency(time, value, 0.35, 1e-9) != pytest.approx(6.4e9, rel=0.1)


def test_frequency_of_a_short_uneven_square_wave():
    # a 30 % duty cycle at 2.5 GHz, a little over two periods long
    time = np.linspace(0, 0.9e-9, 9001)
    value = np.where((time * 2.5e9 + 0.1) % 1 < 0.3, 0.7, 0.0)
    assert vco_measure.frequency(time, value, 0.35, 0.0) == pytest.approx(2.5e9, rel=2e-3)


def test_frequency_needs_edges():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(measure.MeasureError):
        vco_measure.frequency(time, np.zeros_like(time), 0.35, 1e-9)
    # one rising and one falling edge
    time = np.linspace(0, 0.3e-9, 3001)
    value = np.where((time > 0.05e-9) & (time < 0.2e-9), 0.7, 0.0)
    with pytest.raises(measure.MeasureError):
        vco_measure.frequency(time, value, 0.35, 0.0)


def test_frequency_from_one_direction():
    # two rising edges 0.4 ns apart and a single falling edge between them
    time = np.linspace(0, 0.5e-9, 5001)
    value = np.where((time > 0.05e-9) & (time < 0.2e-9) | (time > 0.45e-9), 0.7, 0.0)
    assert vco_measure.frequency(time, value, 0.35, 0.0) == pytest.approx(2.5e9, rel=2e-3)


# band table
def test_band_figures_of_a_geometric_table():
    figures = vco_measure.band_figures(geometric_table())
    assert figures["f_low_ghz"] == pytest.approx(2.5)
    assert figures["f_high_ghz"] == pytest.approx(2.5 * 1.05 ** 15 * 1.12)
    assert figures["step_max_pct"] == pytest.approx(5.0)
    assert figures["span_min_pct"] == pytest.approx(12.0)
    assert figures["overlap_min_pct"] == pytest.approx(100 * (0.12 - 0.05 * 1.0) / 0.12, rel=0.05)
    assert figures["kvco_b00_ghz_per_v"] == pytest.approx(2.5 * 0.12 / 0.2)
    assert figures["f_b03_v35_ghz"] == pytest.approx(2.5 * 1.05 ** 3 * 1.06)


def test_worst_step_and_span_in_either_order():
    table = geometric_table(bands=3)
    table[2] *= 1.04
    assert vco_measure.band_figures(table)["step_max_pct"] == pytest.approx(100 * (1.05 * 1.04 - 1))
    table = geometric_table(bands=3)
    table[1] *= 1.04
    assert vco_measure.band_figures(table)["step_max_pct"] == pytest.approx(100 * (1.05 * 1.04 - 1))
    table = geometric_table(bands=3)
    table[0, 0] *= 1.05
    assert vco_measure.band_figures(table)["span_min_pct"] < 7
    table = geometric_table(bands=3)
    table[2, 0] *= 1.05
    assert vco_measure.band_figures(table)["span_min_pct"] < 7


def test_band_table_must_be_whole():
    table = geometric_table()
    with pytest.raises(measure.MeasureError):
        vco_measure.band_figures(table[:, :2])
    table[4, 1] = np.nan
    with pytest.raises(measure.MeasureError):
        vco_measure.band_figures(table)


# control for a target
def test_control_for_interpolates_and_refuses_outside():
    curve = [3.0, 3.2, 3.4]
    assert vco_measure.control_for(curve, 3.3) == pytest.approx(0.40)
    assert vco_measure.control_for(curve, 3.1) == pytest.approx(0.30)
    with pytest.raises(measure.MeasureError):
        vco_measure.control_for(curve, 3.5)
    with pytest.raises(measure.MeasureError):
        vco_measure.control_for([3.4, 3.2, 3.0], 3.2)


def test_control_for_at_the_ends_only():
    ends = (0.25, 0.45)
    assert vco_measure.control_for([3.0, 3.4], 3.1, ends) == pytest.approx(0.30)
    assert vco_measure.control_for([3.0, 3.4], 3.3, ends) == pytest.approx(0.40)
    with pytest.raises(measure.MeasureError):
        vco_measure.control_for([3.0, 3.2, 3.4], 3.1, ends)
    with pytest.raises(measure.MeasureError):
        vco_measure.control_for([3.0, 3.4], 3.1, (0.45, 0.25))
