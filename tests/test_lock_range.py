"""Tests of the lock-range sweep's readers"""

import shutil
import sys
from pathlib import Path

import pytest

from model.params import Params

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import lock_range  # noqa: E402

CASE = Path(__file__).parent / "cases" / "lock_range"


def point_at(folder, temp=-40, exit_code=0):
    return lock_range.Point("ss", "ss_cold", 1.2, temp, 0.665, Path(folder), exit_code=exit_code)


def case_copy(tmp_path):
    return shutil.copytree(CASE, tmp_path / "point")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_band_limits_round_as_the_logic():
    assert [lock_range.band_limit(n, 35) for n in (8, 9, 10)] == [247, 278, 309]
    assert [lock_range.band_limit(n, 30) for n in (8, 9, 10)] == [248, 279, 310]
    assert [lock_range.band_limit(n, 0) for n in (8, 9, 10)] == [256, 288, 320]


def test_band_margin_comes_from_the_logic_top():
    assert lock_range.band_margin("    parameter int BAND_MARGIN_PERMILLE = 35\n") == 35
    logic = (lock_range.ROOT / lock_range.LOGIC_TOP).read_text()
    assert 0 < lock_range.band_margin(logic) < 100
    with pytest.raises(ValueError):
        lock_range.band_margin("    parameter logic [7:0] TRIM_TARGET = 8'd77\n")


def test_tap_count_takes_the_kept_band_in_a_band_window_at_the_low_tap():
    windows = [{"band": 12, "tap": 0, "count": 296, "length": 32},
               {"band": 13, "tap": 0, "count": 306, "length": 32},
               {"band": 13, "tap": 1, "count": 1648, "length": 160},
               {"band": 13, "tap": 0, "count": 1532, "length": 160}]
    assert lock_range.tap_count(windows, 13) == 306
    assert lock_range.tap_count(windows, 12) == 296
    assert lock_range.tap_count(list(reversed(windows)), 13) == 306
    assert lock_range.tap_count(windows, 0) is None


def test_table_count_matches_the_search_at_the_fitted_tap():
    params = Params.from_json(CASE / "model_params.json")
    assert lock_range.table_count(params, 7) == pytest.approx(236, abs=0.5)
    assert lock_range.table_count(params, 13) == pytest.approx(306, abs=0.5)
    assert lock_range.table_count(params, 8) > lock_range.table_count(params, 7)


def test_a_point_gives_each_band_its_count_and_lock_point():
    point = lock_range.evaluate(point_at(CASE), 35)
    assert point.problems == []
    assert {n: start["band"] for n, start in point.starts.items()} == {8: 7, 9: 10, 10: 13}
    assert point.counts == {8: (236, 247, "search"), 9: (271, 278, "search"), 10: (306, 309, "search")}
    assert point.starts[10]["vctrl"] == 0.3087
    assert (point.lowest, point.highest) == (0.308723, 0.353155)
    assert point.tap_volts == pytest.approx(0.2499, abs=1e-4)
    assert point.verdict() == "met"


def test_a_kept_band_that_the_search_never_counted_takes_the_table(tmp_path):
    folder = case_copy(tmp_path)
    edit(folder / "coldstart/run0/jobs.results.json", '"n": 8, "locked": true, "band": 7', '"n": 8, "locked": true, "band": 0')
    edit(folder / "point.log", "band 7, trim 6", "band 0, trim 6")
    point = lock_range.evaluate(point_at(folder), 35)
    count, limit, source = point.counts[8]
    assert (source, limit) == ("table", 247)
    assert count == pytest.approx(190.1, abs=0.1)


def test_a_point_without_lock_fails(tmp_path):
    folder = case_copy(tmp_path)
    edit(folder / "point.log", "cold start N 9: locked", "cold start N 9: no lock")
    point = lock_range.evaluate(point_at(folder), 35)
    assert point.verdict() == "failed"
    assert any("N = 9 did not lock" in problem for problem in point.problems)


@pytest.mark.parametrize("path, old, new, message", [
    ("figures.txt", "lock_vctrl_min_v = 0.308723", "lock_vctrl_min_v = 0.30.8", "not a number"),
    ("figures.txt", "lock_vctrl_min_v = 0.308723\n", "", "no lock_vctrl_min_v"),
    ("figures.txt", "bw_cases = 8", "bw cases: 8", "unparsed figure"),
    ("point.log", "band 10, trim 7, vctrl 0.3351 V", "band 10 trim 7 vctrl 0.3351 V", "unparsed cold-start"),
    ("point.log", "cold start N 8: locked after 2.415 us, band 7, trim 6, vctrl 0.3532 V, cal_fail 0\n", "",
     "no cold start at N = 8"),
    ("point.log", "vctrl 0.3087 V", "vctrl 0.2987 V", "not the logged lock points"),
    ("point.log", "band 13, trim 7", "band 12, trim 7", "the log band 12"),
    ("coldstart/run1/jobs.results.json", '"n": 9', '"m": 9', "without n"),
])
def test_a_garbled_or_missing_record_fails_the_point(tmp_path, path, old, new, message):
    folder = case_copy(tmp_path)
    edit(folder / path, old, new)
    point = lock_range.evaluate(point_at(folder), 35)
    assert point.verdict() == "failed"
    assert any(message in problem for problem in point.problems), point.problems


def test_missing_cold_start_results_fail_the_point(tmp_path):
    folder = case_copy(tmp_path)
    (folder / "coldstart/run1/jobs.results.json").unlink()
    point = lock_range.evaluate(point_at(folder), 35)
    assert point.verdict() == "failed" and "can't be read" in point.problems[0]
    shutil.rmtree(folder / "coldstart")
    point = lock_range.evaluate(point_at(folder), 35)
    assert any("no cold-start jobs" in problem for problem in point.problems)


def test_a_bench_that_exited_fails_with_its_reason(tmp_path):
    folder = case_copy(tmp_path)
    (folder / "figures.txt").write_text("")
    with open(folder / "point.log", "a") as log:
        log.write("bench failed: the filter fit is not physical\n")
    point = lock_range.evaluate(point_at(folder, exit_code=1), 35)
    assert point.verdict() == "failed"
    assert "exited with 1, bench failed: the filter fit is not physical" in point.problems[0]


def test_worst_and_nearest_count_pick_the_extremes_in_either_order():
    cold, hot = point_at(CASE, temp=-40), point_at(CASE, temp=105)
    cold.figures = {"lock_vctrl_min_v": 0.2650, "lock_vctrl_max_v": 0.3500}
    hot.figures = {"lock_vctrl_min_v": 0.3000, "lock_vctrl_max_v": 0.4400}
    cold.counts = {8: (246, 247, "search"), 9: (270, 278, "search")}
    hot.counts = {8: (240, 247, "search"), 10: (308.5, 309, "table")}
    for points in ([cold, hot], [hot, cold]):
        low, high = lock_range.worst(points)
        assert (low.temp, high.temp) == (-40, 105)
        gap, n, point = lock_range.closest_count(points)
        assert (gap, n, point.temp) == (0.5, 10, 105)
    assert cold.verdict() == "missed, below 0.27 V"
    assert hot.verdict() == "missed, above 0.43 V"


def test_a_row_gives_the_distance_inside_the_range_with_its_sign():
    point = lock_range.evaluate(point_at(CASE), 35)
    row = lock_range.point_row(point).split(" | ")
    assert row[4:6] == ["236 / 247", "0.3532"]
    assert row[12:16] == ["0.3087", "+38.7", "0.3532", "+76.8"]
    point.figures = {"lock_vctrl_min_v": 0.2650, "lock_vctrl_max_v": 0.4400}
    row = lock_range.point_row(point).split(" | ")
    assert row[12:17] == ["0.2650", "-5.0", "0.4400", "-10.0", "missed, below 0.27 V and above 0.43 V"]
