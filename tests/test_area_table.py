"""The area table's netlist reader and device rule"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "area"
sys.path.insert(0, str(ROOT / "scripts"))
import area_table  # noqa: E402

INVERTER_UM2 = 0.162 * 0.27
DEVICE_UM2 = INVERTER_UM2 / 2


def read(*names):
    return area_table.parse_netlists([CASES / name for name in names])


# device rule
def test_inverter_matches_the_kit_cell():
    assert 2 * area_table.transistor_area_um2(3, 0.020) == pytest.approx(INVERTER_UM2, rel=1e-9)


def test_long_device_is_a_stack_of_gates():
    # 100 nm is five gates, 30 nm rounds up to two
    assert area_table.transistor_area_um2(10, 0.100) == pytest.approx(12 * 0.027 * 7 * 0.054)
    assert area_table.transistor_area_um2(1, 0.030) == pytest.approx(3 * 0.027 * 4 * 0.054)
    assert area_table.transistor_area_um2(1, 0.040) == pytest.approx(3 * 0.027 * 4 * 0.054)


def test_numbers_with_suffixes():
    assert area_table.number("20n") == pytest.approx(20e-9)
    assert area_table.number("1.5MEG") == pytest.approx(1.5e6)
    assert area_table.number("0.4p") == pytest.approx(0.4e-12)
    with pytest.raises(area_table.AreaError):
        area_table.number("4x")


# hierarchy
def test_each_instance_counts():
    totals = area_table.flatten("top", read("top.sp", "leaf.sp"))
    assert totals.transistors == 7
    assert totals.fins == 3 * 6 + 10
    assert totals.device_um2 == pytest.approx(6 * DEVICE_UM2 + 12 * 0.027 * 7 * 0.054)
    assert totals.cap_f == pytest.approx(4e-12)
    assert totals.res_ohm == pytest.approx(50e3)
    assert totals.cap_um2 == pytest.approx(4000 / area_table.CAP_DENSITY_FF_UM2)
    assert totals.res_um2 == pytest.approx(50 / area_table.RES_DENSITY_KOHM_UM2)


def test_wire_loads_and_fixed_loads_are_left_out():
    totals = area_table.flatten("top", read("top.sp", "leaf.sp"))
    assert (totals.wire_caps, totals.wire_cap_f) == (4, pytest.approx(1.45e-15))
    assert (totals.loads, totals.load_f) == (1, pytest.approx(20e-15))


def test_rows_follow_the_top_level():
    rows, own = area_table.block_rows(read("top.sp", "leaf.sp"), top="top")
    assert [(instance, child) for instance, child, _ in rows] == [
        ("xleaf1", "leaf"), ("Xleaf2", "leaf"), ("Xleaf3", "leaf"), ("Xother", "other")]
    assert own.transistors == 0 and own.wire_caps == 1 and own.loads == 1


def test_project_netlists_read():
    subcircuits = area_table.parse_netlists(sorted((ROOT / "spice").glob("*.sp")))
    assert area_table.reached("pll", subcircuits) == set(subcircuits)
    assert area_table.flatten("pll", subcircuits).transistors > 0


# inputs that must fail
@pytest.mark.parametrize("name", ["garbled.sp", "missing_nfin.sp"])
def test_unknown_lines_fail(name):
    with pytest.raises(area_table.AreaError):
        read(name)


def test_undefined_subcircuit_fails():
    with pytest.raises(area_table.AreaError):
        area_table.flatten("top", read("undefined.sp"))


def test_missing_flow_record_fails(tmp_path):
    with pytest.raises(area_table.AreaError):
        area_table.read_flow_record(tmp_path / "flow_figures.json")
