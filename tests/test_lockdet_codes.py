"""Window-code table outside CI"""

import pytest

from legpll import sim
from scripts import lockdet_codes
from scripts.lockdet_codes import Result

from fakes import fake_corner


def detector_trials(thresholds):
    """A stand-in for the bench's Trials: a detector with known early and late thresholds a code, in ps."""

    class Trials:
        def __init__(self, corner, label=""):
            self.count, self.cpu_seconds = 0, 0.0

        def __call__(self, code, errors):
            self.count += 1
            self.cpu_seconds += 2.0
            early, late = thresholds[code]
            limits = {"early": early, "late": late}
            return {side: error >= limits[side] for side, error in errors.items()}

    return Trials


def found(corner, code, early, late):
    low, high = lockdet_codes.code_range(code)
    return Result(corner, code, low, high, early, late, runs=7, cpu_seconds=100.0)


# ranges
def test_ranges_scale_the_default_range_by_the_expected_ratio():
    assert lockdet_codes.code_range(1) == pytest.approx((8.0, 72.0))
    assert lockdet_codes.code_range(0) == pytest.approx((4.0, 36.0))
    assert lockdet_codes.code_range(2) == pytest.approx((13.6, 122.4))
    assert lockdet_codes.code_range(3) == pytest.approx((18.0, 162.0))


# searches
@pytest.mark.parametrize("early_ps, late_ps", [(60.3, 66.1), (66.1, 60.3)])
def test_a_code_is_found_within_its_resolution_on_each_side(tmp_path, early_ps, late_ps):
    print(f"code 10 with thresholds {early_ps} ps early and {late_ps} ps late")
    trials = detector_trials({2: (early_ps, late_ps)})
    result = lockdet_codes.measure_code(fake_corner(tmp_path), 2, steps=7, trials_class=trials)
    resolution = (122.4 - 13.6) / 2 ** 7
    assert not result.failure
    assert early_ps <= result.early <= early_ps + resolution
    assert late_ps <= result.late <= late_ps + resolution
    assert result.runs == 7 and result.cpu_seconds == pytest.approx(14.0)


def test_a_threshold_above_the_range_is_kept_as_a_failure(tmp_path):
    trials = detector_trials({0: (40.0, 20.0)})
    result = lockdet_codes.measure_code(fake_corner(tmp_path), 0, steps=4, trials_class=trials)
    assert "does not trip even at 36" in result.failure
    assert result.early is None and result.late is None
    assert result.runs == 5


# ratios
def test_ratios_divide_each_side_by_code_01_at_the_same_corner():
    results = [found("tt", 1, 40.0, 32.0), found("tt", 3, 90.0, 64.0), found("ss_hot", 1, 50.0, 50.0),
               found("ss_hot", 3, 100.0, 125.0)]
    ratios = lockdet_codes.ratios(results)
    assert ratios["tt", 3, "early"] == pytest.approx(2.25)
    assert ratios["tt", 3, "late"] == pytest.approx(2.0)
    assert ratios["ss_hot", 3, "early"] == pytest.approx(2.0)
    assert ratios["ss_hot", 3, "late"] == pytest.approx(2.5)
    assert ratios["tt", 1, "early"] == pytest.approx(1.0)


def test_a_corner_without_code_01_has_no_ratios():
    failed = Result("tt", 1, 8.0, 72.0, failure="code 01: the flag does not trip even at 72")
    ratios = lockdet_codes.ratios([failed, found("tt", 0, 20.0, 22.0)])
    assert ratios["tt", 0, "early"] is None and ratios["tt", 0, "late"] is None


def test_comparison_gives_the_measured_span_against_the_expected_ratio():
    results = [found("tt", 1, 40.0, 40.0), found("tt", 0, 22.0, 24.0), found("tt", 2, 68.0, 64.0),
               found("ff_cold", 1, 30.0, 30.0), found("ff_cold", 2, 51.0, 45.0)]
    lines = lockdet_codes.comparison(results, lockdet_codes.ratios(results))
    assert lines[0] == "- Code 00 measures 0.550 to 0.600 of code 01, against 0.5 expected (+10.0 to +20.0 %)."
    assert lines[1] == "- Code 10 measures 1.500 to 1.700 of code 01, against 1.7 expected (-11.8 to +0.0 %)."
    assert lines[2] == "- Code 11 has no measured ratio, against 2.25 expected."


# table
def test_the_table_names_its_tree_and_keeps_failures():
    failed = Result("ss_cold", 3, 18.0, 162.0, runs=8, cpu_seconds=150.0,
                    failure="lockdet_08: a sample time | lies outside the record")
    results = [found("ss_cold", 1, 42.0, 40.0), found("ss_cold", 0, 25.0, 23.0), failed]
    text = lockdet_codes.document(results, "abc1234", ["benches/lockdet.sp"], 2.0, 7)
    print(text)
    assert "from commit abc1234 with uncommitted changes to benches/lockdet.sp, wl = 2." in text
    assert "| ss_cold | 00 | 4.0 to 36.0 | 25.00 | 23.00 | 0.595 | 0.575 | 0.5 | 7 | 100 |  |" in text
    assert "| ss_cold | 11 | 18.0 to 162.0 |  |  |  |  | 2.25 | 8 | 150 | lockdet_08: a sample time / lies" in text
    assert "1 of 3 searches failed, 22 runs, 350 s of ngspice CPU." in text


# configuration
def test_configuration_reads_the_corners_and_the_bench_cells():
    corners, cells = sim.bench_setup(lockdet_codes.BENCH, sim.CONFIG)
    assert corners == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert cells == ["ld_delay", "ld_flop", "pfd"]


def test_a_configuration_without_the_bench_fails(tmp_path):
    config = tmp_path / "nokit.toml"
    config.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(sim.SimError, match="no corners or no cells"):
        sim.bench_setup(lockdet_codes.BENCH, config)
