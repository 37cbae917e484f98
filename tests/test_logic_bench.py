"""The logic bench's result readers and the expected codes of its cases"""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# load the bench by path, since the name logic is also the folder of the SystemVerilog
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# the root goes first, because benches/model.py would shadow the model package for a test that put benches/ there
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "logic")]
import expect  # noqa: E402

RESET_LOG = """reset_tb: reset asserted, no clock: 0 unknown output bits (000)
reset_tb: reset asserted, 3 clocks: 0 unknown output bits (000)
reset_tb: reset released, 2 clocks: 2 unknown output bits (0x0z)
reset_tb: reset released, 202 clocks: 1 unknown output bits (0x0)
reset_tb: reset asserted again, no clock: 0 unknown output bits (000)
reset_tb: checks = 5
unknown_bits = 3
"""


# results file
def test_results_two_failures_of_seven():
    cases, failures, failed = bench.parse_results(CASES / "logic_results_2_of_7.xml")
    assert (cases, failures) == (7, 2)
    assert failed == ["band_edge_far", "loss_of_lock_sticky"]


def test_results_error_and_skip_count_as_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"><error message="crash"/></testcase>'
                    '<testcase name="b"><skipped/></testcase><testcase name="c"/></testsuite></testsuites>')
    assert bench.parse_results(path)[:2] == (3, 2)


def test_results_garbled_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_results(CASES / "logic_results_garbled.xml")


def test_results_missing_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.parse_results(tmp_path / "results.xml")


def test_results_without_cases_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites name="cocotb tests"><testsuite name="logic_cases" tests="0"/></testsuites>')
    with pytest.raises(bench.BenchError):
        bench.parse_results(path)


# reset log
def test_reset_log_total():
    assert bench.parse_reset_log(RESET_LOG) == 3


def test_reset_log_missing_total_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_reset_log(RESET_LOG.replace("unknown_bits = 3\n", ""))


def test_reset_log_short_of_checks_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_reset_log(RESET_LOG.replace("checks = 5", "checks = 4"))


def test_reset_log_empty_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_reset_log("")


# expected codes
def test_band_limit_is_target_less_rounded_margin():
    assert [expect.band_limit(n, 12) for n in (8, 9, 10)] == [253, 285, 316]
    assert [expect.band_limit(n) for n in (8, 9, 10)] == [247, 278, 309]


def test_fastest_below_keeps_the_fastest_band_in_either_order():
    assert expect.fastest_below([240, 250, 260, 270], 253) == 1
    assert expect.fastest_below([270, 260, 250, 240], 253) == 3
    assert expect.fastest_below([300, 310], 253) == 0


def test_nearest_trim_on_a_log_scale():
    # d / N = 16 against a target of 21 (84 quarters): 1.076^k = 1.3125, k = 3.71
    assert expect.nearest_trim(128, 8, 84) == 4
    # halve the count difference and the trim must rise by about 9.5 codes
    assert expect.nearest_trim(64, 8, 84) == 13
    # just either side of the midpoint between codes 3 and 4
    middle = 21 * 8 / expect.TRIM_STEP ** 3.5
    assert expect.nearest_trim(middle * 1.001, 8, 84) == 3
    assert expect.nearest_trim(middle * 0.999, 8, 84) == 4


def test_nearest_trim_clamps_at_both_ends():
    assert expect.nearest_trim(1000, 8, 84) == 0
    assert expect.nearest_trim(10, 8, 84) == 15


def test_trim_position_sign():
    code, position = expect.trim_position(21 * 8 / expect.TRIM_STEP ** 3.4, 8, 84)
    assert code == 3 and position == pytest.approx(-0.4)
    code, position = expect.trim_position(21 * 8 / expect.TRIM_STEP ** 3.6, 8, 84)
    assert code == 4 and position == pytest.approx(0.4)
    assert math.isclose(expect.trim_position(21 * 8, 8, 84)[1], 0.0, abs_tol=1e-12)
