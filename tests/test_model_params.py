"""Known-answer tests of the model's parameter set"""

import dataclasses
import json
import math

import pytest

from model.params import Params

CONTROL = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]


def typical(**changes):
    values = dict(
        source="test set", corner="tt", vdd=0.7, fref=400e6, tap_volts=[0.25, 0.35, 0.45], tap_resistance=800.0,
        tap_resistance_vctrl=6500.0, band_control=CONTROL,
        band_table=[[3.0e9 * 1.04 ** band * (1 + (volts - 0.35)) for volts in CONTROL] for band in range(16)],
        icp_up=[20e-6 * 1.076 ** code for code in range(16)], icp_down=[20e-6 * 1.076 ** code for code in range(16)],
        icp_control=0.35, icp_slope_up=-0.05, icp_slope_down=-0.05, pfd_reset_s=50e-12, divider_delay_s=60e-12,
        div_fmax_hz=7e9, r=3.6e3, c1=20e-12, c2=1.5e-12, lockdet_early_s=34e-12, lockdet_late_s=36e-12,
        bias_settle_s=12e-9, filter_step_a=20e-9, filter_offset_a=-130e-9, filter_tau_s=480e-9,
        control_slope_a_per_v=1.2e-3)
    values.update(changes)
    return Params(**values)


def test_round_trip_keeps_every_field(tmp_path):
    print("writing and reading a parameter set")
    params = typical()
    params.to_json(tmp_path / "set.json")
    assert Params.from_json(tmp_path / "set.json") == params


def test_source_is_the_first_field(tmp_path):
    typical().to_json(tmp_path / "set.json")
    assert next(iter(json.loads((tmp_path / "set.json").read_text()))) == "source"


def test_pump_gain_of_nominal_steps_is_one():
    assert typical().pump_gain() == pytest.approx(1.0)
    doubled = typical(icp_up=[40e-6 * 1.076 ** code for code in range(16)])
    assert doubled.pump_gain() == pytest.approx(2.0)


def test_missing_field_fails(tmp_path):
    data = dataclasses.asdict(typical())
    del data["c1"]
    (tmp_path / "set.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match="c1"):
        Params.from_json(tmp_path / "set.json")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "set.json").write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(ValueError):
        Params.from_json(tmp_path / "set.json")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        Params.from_json(tmp_path / "absent.json")


@pytest.mark.parametrize("changes", [
    {"vdd": float("nan")},
    {"r": -1.0},
    {"tap_volts": [0.25, 0.35]},
    {"band_table": [[3e9] * 7] * 15},
    {"band_control": [0.2, 0.3, 0.25, 0.35, 0.4, 0.45, 0.5]},
    {"icp_up": [20e-6] * 15},
    {"icp_down": [20e-6] * 15 + [0.0]},
    {"filter_tau_s": 0.0},
    {"control_slope_a_per_v": -1.2e-3},
    {"filter_step_a": 20e-6},
    {"filter_offset_a": float("inf")},
])
def test_misshapen_or_unphysical_set_fails(changes):
    with pytest.raises(ValueError):
        typical(**changes)


def test_filter_release_as_a_control_offset():
    print("a 1.2 uA step settling to -0.6 uA with 500 ns, over a control slope of 1.2 mA/V")
    params = typical(filter_step_a=1.2e-6, filter_offset_a=-0.6e-6, filter_tau_s=500e-9)
    assert params.filter_offset_v(0.0) == pytest.approx(1e-3)
    assert params.filter_offset_v(500e-9) == pytest.approx(-0.5e-3 + 1.5e-3 / math.e)
    assert params.filter_offset_v(math.inf) == pytest.approx(-0.5e-3)
