"""The div bench's counting verdicts, row figures and range search."""

import sys
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from legpll import sim

from fakes import fake_corner

sys.path.insert(0, str(sim.ROOT / "scripts"))
from benches import div  # noqa: E402
import div_range  # noqa: E402

VDD = 0.7
FREQ = 3.2e9
STEP = 2e-12


def fb_wave(time, edge_cycles, freq=FREQ, width=2):
    """An fb column that rises at the given input cycles after the clock starts and stays high width cycles."""
    wave = np.zeros_like(time)
    for cycle in edge_cycles:
        start = div.CLOCK_START + (cycle + 0.25) / freq
        wave[(time >= start) & (time < start + width / freq)] = VDD
    return wave


def columns(patterns, freq=FREQ):
    """Columns as the deck writes them, with the three fb columns rising at the given cycles."""
    time = np.arange(0, div.CLOCK_START + div.CYCLES / freq, STEP)
    clock = VDD * ((time * freq) % 1 < 0.5)
    current = np.full_like(time, -10e-6)
    return [time, clock] + [fb_wave(time, cycles, freq) for cycles in patterns] + [current]


def regular(modulus, first=None):
    """Edges of a divider that counts right, as the tt runs show them (a ramp edge, then one every N cycles)."""
    first = modulus + 1 if first is None else first
    return [-2] + list(range(first, div.CYCLES, modulus))


# counting verdicts
def test_three_clean_dividers_count_right():
    assert div.verdicts(columns([regular(8), regular(9), regular(10)]), FREQ, VDD) == [True, True, True]


def test_swapped_fb_columns_fail_the_two_that_moved():
    assert div.verdicts(columns([regular(8), regular(10), regular(9)]), FREQ, VDD) == [True, False, False]


def test_a_slipped_cycle_fails_its_divider_alone():
    slipped = [-2, 9, 17, 26, 34, 42, 50]
    assert div.verdicts(columns([slipped, regular(9), regular(10)]), FREQ, VDD) == [False, True, True]


def test_the_wrong_input_frequency_fails_every_divider():
    patterns = [regular(8), regular(9), regular(10)]
    assert div.verdicts(columns(patterns), FREQ / 2, VDD) == [False, False, False]
    assert div.verdicts(columns(patterns), FREQ * 2, VDD) == [False, False, False]


def test_a_short_power_up_period_is_skipped():
    early = [-2, 3, 5, 15, 25, 35, 45]
    assert div.verdicts(columns([regular(8), regular(9), early]), FREQ, VDD) == [True, True, True]


def test_three_checked_periods_are_needed():
    late = [-2, 21, 31, 41, 51]
    assert div.verdicts(columns([regular(8), regular(9), late]), FREQ, VDD) == [True, True, False]


def test_a_run_without_every_fb_column_fails():
    with pytest.raises(sim.SimError):
        div.verdicts(columns([regular(8), regular(9), regular(10)])[:4], FREQ, VDD)


def test_power_of_a_known_current():
    corner = SimpleNamespace(vdd=VDD)
    power = div.divider_power(corner, columns([regular(8), regular(9), regular(10)]), FREQ)
    assert power == pytest.approx(1e6 * VDD * 10e-6, rel=1e-3)


# row figures
def calls_of(edge, above):
    """counts(freq) for a divider that counts right up to (above) or down to (below) edge, and its list of calls."""
    calls = []

    def counts(freq):
        calls.append(freq)
        return freq <= edge if above else freq >= edge
    return counts, calls


def test_a_bound_that_counts_is_the_figure_after_one_run():
    counts, calls = calls_of(6.0e9, above=True)
    assert div.row_figure(counts, div.NOMINAL, div.UPPER_BOUND, div.RESOLUTION) == (4.8e9, None)
    counts_low, calls_low = calls_of(1.1e9, above=False)
    assert div.row_figure(counts_low, div.NOMINAL, div.LOWER_BOUND, div.RESOLUTION) == (2.0e9, None)
    assert calls == [4.8e9] and calls_low == [2.0e9]


def test_a_failed_upper_bound_gives_the_measured_edge():
    counts, calls = calls_of(4.33e9, above=True)
    assert div.row_figure(counts, div.NOMINAL, div.UPPER_BOUND, div.RESOLUTION) == (4.3e9, 4.4e9)
    assert len(calls) == 1 + 4


def test_a_failed_lower_bound_gives_the_measured_edge():
    counts, _ = calls_of(2.45e9, above=False)
    assert div.row_figure(counts, div.NOMINAL, div.LOWER_BOUND, div.RESOLUTION) == (2.5e9, 2.4e9)


def test_bisection_stays_on_the_grid_and_refuses_a_zero_step():
    counts, _ = calls_of(8.73e9, above=True)
    assert div.bisect(counts, 4.8e9, 12e9, 0.1e9) == (8.7e9, 8.8e9)
    counts, _ = calls_of(0.93e9, above=False)
    assert div.bisect(counts, 2.0e9, 0.2e9, 0.1e9) == (1.0e9, 0.9e9)
    with pytest.raises(ValueError):
        div.bisect(counts, 2.0e9, 0.2e9, 0)


def test_the_log_says_whether_a_figure_is_the_bound_or_measured():
    assert "not a searched limit" in div.describe(4.8e9, None, "fmax_ghz", div.NOMINAL, div.UPPER_BOUND)
    text = div.describe(4.3e9, 4.4e9, "fmax_ghz", div.NOMINAL, div.UPPER_BOUND)
    assert "measured" in text and "4.4 GHz not" in text


def test_the_bounds_are_the_rows_bounds():
    limits = tomllib.loads((sim.ROOT / "signoff/legpll.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    assert rows["div_fmax"]["min"] * 1e9 == div.UPPER_BOUND
    assert rows["div_fmin"]["max"] * 1e9 == div.LOWER_BOUND


# range search
def test_range_search_outward_finds_each_edge():
    counts, calls = calls_of(8.73e9, above=True)
    assert div_range.search(counts, div.NOMINAL, 4.8e9, 12e9, 0.1e9) == (8.7e9, 8.8e9, "")
    assert calls[:2] == [4.8e9, 12e9] and len(calls) <= 2 + 7
    counts, _ = calls_of(0.93e9, above=False)
    assert div_range.search(counts, div.NOMINAL, 2.0e9, 0.2e9, 0.1e9) == (1.0e9, 0.9e9, "")


def test_range_search_says_where_the_limit_counts():
    counts, _ = calls_of(20e9, above=True)
    assert div_range.search(counts, div.NOMINAL, 4.8e9, 12e9, 0.1e9) == (12e9, None, "the search limit counts right")


def test_range_search_goes_inward_from_a_failed_bound():
    counts, _ = calls_of(2.45e9, above=False)
    assert div_range.search(counts, div.NOMINAL, 2.0e9, 0.2e9, 0.1e9) == (2.5e9, 2.4e9, "the bound fails")
    counts, _ = calls_of(3.0e9, above=True)
    assert div_range.search(counts, div.NOMINAL, 4.8e9, 12e9, 0.1e9) == (None, div.NOMINAL, "the nominal input fails")


def fake_runs(name, edges, results):
    runs = div_range.Runs(SimpleNamespace(name=name, vdd=VDD, temp=25))
    runs.edges, runs.results = edges, results
    return runs


def test_range_report_lists_failed_runs_and_reached_limits():
    settings = {"upper": (4.8e9, 12e9), "lower": (2.0e9, 0.2e9), "resolution": 0.1e9, "wl": "2"}
    good = fake_runs("tt", {"upper": (8.7e9, 8.8e9, ""), "lower": (0.2e9, None, "the search limit counts right")},
                     [(4.8e9, [True] * 3, "", 80.0), (8.8e9, [True, False, False], "", 70.0)])
    broken = fake_runs("ss_cold", {"upper": (None, None, "search stopped, a run failed: timestep\ntoo | small"),
                                   "lower": (1.0e9, 0.9e9, "")},
                       [(4.8e9, None, "div_4p800ghz at ss_cold failed (exit 1): timestep too small", 30.0)])
    text = div_range.report([good, broken], settings, "python3 scripts/div_range.py", "abc1234", ["benches/div.py"],
                            180.0, 600.0)
    assert "| tt | 8.7 (8.8 fails) | at most 0.2 (the limit counts right) | 2 | 150 |" in text
    assert "| ss_cold | not found, a run failed | 1 (0.9 fails) | 1 | 30 |" in text
    assert "| 4.8 | | | | run failed: div_4p800ghz at ss_cold failed (exit 1): timestep too small | 30 |" in text
    assert "| 8.8 | right | wrong | wrong | fails | 70 |" in text
    assert "The highest counting input was not found: search stopped, a run failed: timestep too / small." in text
    assert "bisection runs between 3.2 GHz and the bound instead" in text and "{" not in text
    assert "uncommitted changes to benches/div.py" in text


def test_a_failed_run_stops_the_search_and_is_kept(tmp_path, monkeypatch):
    def run_verdicts(corner, freq):
        if freq > 10e9:
            raise sim.SimError(f"div at {corner.name} failed (exit 1): timestep too small")
        return [freq <= 8.73e9] * 3, None

    monkeypatch.setattr(div, "run_verdicts", run_verdicts)
    runs = div_range.Runs(fake_corner(tmp_path))
    assert runs.find("upper", 4.8e9, 12e9, 0.1e9) == (None, None, "search stopped, a run failed: div at tt failed "
                                                      "(exit 1): timestep too small")
    assert [(freq, verdicts) for freq, verdicts, _, _ in runs.results] == [(4.8e9, [True] * 3), (12e9, None)]
    assert (tmp_path / "upper").is_dir()
