"""The flow bench's report readers"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# load the bench by path, since the name flow is also the folder of the flow's configuration
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

REPORT = (CASES / "flow_report.log").read_text()
ROUTER = {"detailedroute__route__drc_errors": 0}


def final_metrics():
    return bench.read_metrics(CASES / "flow_6_report.json", bench.FINAL_KEYS)


def with_line(text, key, value):
    return "\n".join(f"legpll {key} = {value}" if line.startswith(f"legpll {key} = ") else line
                     for line in text.splitlines())


# report script
def test_report_figures():
    report = bench.parse_report(REPORT)
    assert report["slow setup_slack"] == pytest.approx(448.3736, abs=1e-3)
    assert report["fast hold_slack"] == pytest.approx(19.3370, abs=1e-3)
    assert report["typ power"] == pytest.approx(3.305e-4, rel=1e-3)
    assert report["routed"] == 1


def test_figures_take_the_worst_corner():
    figures = bench.flow_figures(bench.parse_report(REPORT), ROUTER, final_metrics())
    assert figures["setup_slack_ps"] == pytest.approx(448.37)
    assert figures["hold_slack_ps"] == pytest.approx(19.34)
    assert figures["power_uw"] == pytest.approx(330.5)
    assert figures["die_area_um2"] == pytest.approx(1598.2)
    assert figures["route_violations"] == 0


def test_worst_setup_in_either_order():
    swapped = with_line(with_line(REPORT, "slow setup_slack", "1565.5548"), "fast setup_slack", "448.3736")
    swapped = with_line(with_line(swapped, "slow hold_slack", "19.33696"), "fast hold_slack", "71.3373")
    swapped = with_line(with_line(swapped, "slow power", "0.000421147"), "fast power", "0.000272184")
    final = final_metrics()
    final["finish__power__total"] = 0.000272184
    figures = bench.flow_figures(bench.parse_report(swapped), ROUTER, final)
    assert figures["setup_slack_ps"] == pytest.approx(448.37)
    assert figures["hold_slack_ps"] == pytest.approx(19.34)


def test_negative_slack_passes_through():
    final = final_metrics()
    final["finish__timing__hold__ws"] = -12.5
    report = bench.parse_report(with_line(REPORT, "fast hold_slack", "-12.5"))
    assert bench.flow_figures(report, ROUTER, final)["hold_slack_ps"] == pytest.approx(-12.5)


def test_violations_add_router_and_antennas():
    report = bench.parse_report(with_line(REPORT, "antenna_violations", "2"))
    figures = bench.flow_figures(report, {"detailedroute__route__drc_errors": 3}, final_metrics())
    assert figures["route_violations"] == 5


def test_slack_that_disagrees_with_the_flow_fails():
    final = final_metrics()
    final["finish__timing__setup__ws"] = 200.0
    with pytest.raises(bench.BenchError):
        bench.flow_figures(bench.parse_report(REPORT), ROUTER, final)


def test_power_in_other_units_fails():
    final = final_metrics()
    final["finish__power__total"] = 421.147
    with pytest.raises(bench.BenchError):
        bench.flow_figures(bench.parse_report(REPORT), ROUTER, final)


def test_unrouted_layout_fails():
    with pytest.raises(bench.BenchError):
        bench.flow_figures(bench.parse_report(with_line(REPORT, "routed", "0")), ROUTER, final_metrics())


@pytest.mark.parametrize("key", ["fast hold_slack", "die_area", "routed"])
def test_missing_report_line_fails(key):
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith(f"legpll {key} = "))
    with pytest.raises(bench.BenchError):
        bench.parse_report(text)


@pytest.mark.parametrize("value", ["INF", "nan", "1.2.3", "--"])
def test_untimed_or_garbled_slack_fails(value):
    with pytest.raises(bench.BenchError):
        bench.parse_report(with_line(REPORT, "slow setup_slack", value))


def test_time_unit_other_than_ps_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_report(with_line(REPORT, "time_unit", "ns"))


def test_repeated_key_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_report(REPORT + "\nlegpll fast setup_slack = 3.0\n")


# DRC reports and metrics
def test_drc_markers_counted():
    assert bench.count_drc_markers(CASES / "flow_drc_3.rpt") == 3


def test_empty_drc_report_is_clean(tmp_path):
    path = tmp_path / "clean.rpt"
    path.write_text("")
    assert bench.count_drc_markers(path) == 0


def test_garbled_drc_report_fails():
    with pytest.raises(bench.BenchError):
        bench.count_drc_markers(CASES / "flow_drc_garbled.rpt")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.count_drc_markers(tmp_path / "5_route_drc.rpt")


def test_missing_metric_fails(tmp_path):
    path = tmp_path / "6_report.json"
    metrics = json.loads((CASES / "flow_6_report.json").read_text())
    del metrics["finish__timing__hold__ws"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(bench.BenchError):
        bench.read_metrics(path, bench.FINAL_KEYS)


def test_metric_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": "ERR"}')
    with pytest.raises(bench.BenchError):
        bench.read_metrics(path, bench.ROUTE_KEYS)


def test_garbled_metrics_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(bench.BenchError):
        bench.read_metrics(path, bench.ROUTE_KEYS)
