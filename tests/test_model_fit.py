"""Known-answer tests of the model's block fits"""

import dataclasses
import types

import numpy as np
import pytest

from legpll import sim
from model import analog, fit


def impedance(frequency, r, c1, c2):
    s = 2j * np.pi * frequency
    series = r + 1 / (s * c1)
    return series / (1 + s * c2 * series)


def test_filter_fit_recovers_r_c1_c2():
    frequency = np.geomspace(1e4, 1e10, 61)
    found = fit.fit_filter(frequency, impedance(frequency, 4.32e3, 24e-12, 1.8e-12))
    assert found == pytest.approx((4.32e3, 24e-12, 1.8e-12), rel=1e-6)


def test_filter_fit_tells_c1_from_c2():
    frequency = np.geomspace(1e4, 1e10, 61)
    r, c1, c2 = fit.fit_filter(frequency, impedance(frequency, 3.6e3, 1.5e-12, 20e-12))
    assert (c1, c2) == pytest.approx((1.5e-12, 20e-12), rel=1e-6)


def test_filter_fit_refuses_a_plain_capacitor():
    frequency = np.geomspace(1e4, 1e10, 61)
    with pytest.raises(sim.SimError):
        fit.fit_filter(frequency, 1 / (2j * np.pi * frequency * 20e-12) + 0 * frequency)


def test_tap_resistance_fit_recovers_both_resistances():
    print("three preset segments drawn with 800 ohm onto c1 and 6.5 k onto vctrl")
    r, c1, c2 = 3.6e3, 20e-12, 1.5e-12
    taps = [0.25, 0.35, 0.45]
    time = np.linspace(0, 150e-9, 600)
    segments = []
    start = (0.25, 0.25)
    for select in (2, 0, 1):
        vctrl, plate = analog.preset_response(time, *start, taps[select], 800.0, 6500.0, r, c1, c2)
        segments.append((time, vctrl, plate, select))
        start = (vctrl[-1], plate[-1])
    tap_c1, tap_vctrl = fit.fit_tap_resistance(segments, taps, r, c1, c2)
    assert tap_c1 == pytest.approx(800.0, rel=0.03)
    assert tap_vctrl == pytest.approx(6500.0, rel=0.05)


def edge_wave(edges, time, width):
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.clip((time - edge) / 10e-12 + 0.5, 0, 1) - np.clip((time - edge - width) / 10e-12 + 0.5, 0, 1)
    return 0.7 * wave


def test_divider_delay_from_the_preceding_clock_edge():
    corner = types.SimpleNamespace(vdd=0.7)
    time = np.arange(0, 12e-9, 1e-12)
    clock_edges = np.arange(0.5e-9, 11.5e-9, 1 / 3.2e9)
    fb_edges = clock_edges[::8][:-1] + 37e-12
    columns = [time, edge_wave(clock_edges, time, 150e-12), edge_wave(fb_edges, time, 1.2e-9)]
    assert fit.divider_delay(corner, columns) == pytest.approx(37e-12, abs=1e-12)


def test_divider_delay_without_edges_fails():
    corner = types.SimpleNamespace(vdd=0.7)
    time = np.arange(0, 4e-9, 1e-12)
    columns = [time, edge_wave([0.5e-9, 0.8e-9], time, 150e-12), np.zeros_like(time)]
    with pytest.raises(sim.SimError):
        fit.divider_delay(corner, columns)


def test_decay_fit_recovers_offset_step_and_time_constant():
    print("-130 nA settled, a 150 nA decay with 480 ns, on a 2 ns grid")
    time = np.arange(0, 3.4e-6, 2e-9)
    offset, decay, tau = fit.fit_decay(time, -130e-9 + 150e-9 * np.exp(-time / 480e-9))
    assert (offset, decay) == pytest.approx((-130e-9, 150e-9), rel=1e-4)
    assert tau == pytest.approx(480e-9, rel=1e-4)


def test_decay_fit_refuses_a_record_without_a_decay():
    time = np.arange(0, 3.4e-6, 2e-9)
    with pytest.raises(sim.SimError):
        fit.fit_decay(time, 1e-9 * time / time[-1])


def test_band_control_is_the_taps_and_the_points_between_them():
    assert fit.band_control(0.7) == pytest.approx([0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50])
    assert fit.band_control(0.665) == pytest.approx([0.19, 0.2375, 0.285, 0.3325, 0.38, 0.4275, 0.475])


def test_release_point_is_the_table_point_nearest_the_target():
    control = fit.band_control(0.7)
    table = np.array([[3.0e9 + 1e9 * (volts - 0.2) + 0.23e9 * band for volts in control] for band in range(16)])
    vtail = np.repeat(0.4 + 0.01 * np.arange(16)[:, None], len(control), axis=1)
    band, level, mean = fit.release_point(table, vtail, control, 3.2e9)
    assert (band, mean) == (0, pytest.approx(0.40)) and level == pytest.approx(0.40)
    band, level, mean = fit.release_point(table, vtail, control, 3.33e9)
    assert (band, mean) == (1, pytest.approx(0.41)) and level == pytest.approx(0.30)

    # a target below the table takes its slowest point
    band, level, _ = fit.release_point(table, vtail, control, 2.9e9)
    assert band == 0 and level == pytest.approx(0.20)


# band table for the bands that the logic reads
def stand_in_params(measured_quarters):
    from model.params import Params

    params = Params.from_json(sim.ROOT / "tests/cases/model_tt.json")
    rows = [row if band // fit.BAND_RUN in measured_quarters else [fit.STAND_IN] * len(row)
            for band, row in enumerate(params.band_table)]
    return dataclasses.replace(params, band_table=rows)


def test_measured_bands_leave_out_the_stand_ins():
    assert fit.measured_bands(stand_in_params({2})) == {8, 9, 10, 11}
    assert fit.stand_in_note({0, 1, 2, 3}).endswith("4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15")
    assert fit.stand_in_note(set(range(16))) == ""


def test_fit_for_codes_runs_the_quarters_that_the_logic_reads(monkeypatch):
    added = []
    reads = iter([(8, 5, {8, 4, 6, 7}), (7, 6, {8, 4, 6, 7})])

    monkeypatch.setattr(fit, "fit", lambda *args, **options: stand_in_params(set(options["quarters"])))
    monkeypatch.setattr(fit.model_loop, "calibrated_codes", lambda params, n, folder, measured: next(reads))

    def add(corner, params, quarters):
        added.append(quarters)
        return stand_in_params({2} | set(quarters))

    monkeypatch.setattr(fit, "add_quarters", add)
    params, band, trim = fit.fit_for_codes(None, "test", 8, None)
    assert (band, trim) == (7, 6)
    assert added == [[1]]
    assert fit.measured_bands(params) == set(range(4, 12))


def test_fit_for_codes_fails_when_a_run_quarter_stays_a_stand_in(monkeypatch):
    monkeypatch.setattr(fit, "fit", lambda *args, **options: stand_in_params(set(options["quarters"])))
    monkeypatch.setattr(fit.model_loop, "calibrated_codes", lambda params, n, folder, measured: (12, 5, {8, 12}))
    monkeypatch.setattr(fit, "add_quarters", lambda corner, params, quarters: params)
    with pytest.raises(sim.SimError, match="stand-ins"):
        fit.fit_for_codes(None, "test", 8, None)


# pump currents
def test_pump_sites_hold_every_up_code_and_the_measured_down_codes():
    sites = fit.pump_sites()
    assert len(sites) == 20 and sites[:2] == [("up", 0), ("up", 1)] and sites[-1] == ("both", 15)
    assert fit.pump_site("both", 5) == ["eboth5 both5 0 control 0 1",
                                        "xboth5 vdd vbench 0 high high 0 high 0 high both5 site"]
    assert fit.pump_site("up", 5)[1] == "xup5 vdd vbench 0 high 0 0 high 0 high up5 site"


def test_pump_seed_adds_the_change_of_every_set_bit_and_of_both_on():
    print("node a moves with bit 0, node b with bit 2, node c with both on")
    starts = {("up", 0): {"a": 0.10, "b": 0.20, "c": 0.30}, ("up", 1): {"a": 0.60, "b": 0.21, "c": 0.30},
              ("up", 2): {"a": 0.10, "b": 0.22, "c": 0.30}, ("up", 4): {"a": 0.10, "b": 0.50, "c": 0.31},
              ("up", 8): {"a": 0.10, "b": 0.20, "c": 0.30}, ("both", 0): {"a": 0.10, "b": 0.20, "c": 0.45}}
    assert fit.pump_seed(starts, "up", 0) == starts[("up", 0)]
    assert fit.pump_seed(starts, "up", 5) == pytest.approx({"a": 0.60, "b": 0.51, "c": 0.31})
    assert fit.pump_seed(starts, "both", 5) == pytest.approx({"a": 0.60, "b": 0.51, "c": 0.46})


def test_pump_seed_without_a_seed_site_or_with_other_nodes_fails():
    starts = {site: {"a": 0.1, "b": 0.2} for site in fit.PUMP_SEEDS}
    with pytest.raises(sim.SimError, match="up 4"):
        fit.pump_seed({**starts, ("up", 4): {"a": 0.1}}, "up", 5)
    with pytest.raises(sim.SimError, match="both 0"):
        fit.pump_seed({site: levels for site, levels in starts.items() if site != ("both", 0)}, "both", 10)
    with pytest.raises(sim.SimError, match="code-0"):
        fit.pump_seed({}, "up", 3)


def test_sweep_levels_reads_each_level_from_the_sweep():
    control = np.array([0.25, 0.30, 0.35, 0.40, 0.45000000001])
    current = 20e-6 * (1 - 0.07 * (control - 0.35))
    found = fit.sweep_levels([control, current], fit.PUMP_LEVELS, "up 0")
    assert found == pytest.approx([20.14e-6, 19.86e-6, 20e-6])


def test_sweep_levels_without_a_level_or_with_a_bad_current_fails():
    control = np.array([0.25, 0.30, 0.35, 0.40])
    with pytest.raises(sim.SimError, match="0 points at 0.45"):
        fit.sweep_levels([control, np.full(4, 20e-6)], fit.PUMP_LEVELS, "up 0")
    control = np.array([0.25, 0.30, 0.35, 0.40, 0.45])
    with pytest.raises(sim.SimError, match="not positive"):
        fit.sweep_levels([control, np.array([20e-6, 20e-6, 0.0, 20e-6, 20e-6])], fit.PUMP_LEVELS, "down 5")
    with pytest.raises(sim.SimError, match="2 current columns"):
        fit.sweep_levels([control, control, control], fit.PUMP_LEVELS, "down 5")
    with pytest.raises(sim.SimError, match="not finite"):
        fit.sweep_levels([control, np.array([20e-6, 20e-6, np.nan, 20e-6, 20e-6])], fit.PUMP_LEVELS, "both 5",
                         positive=False)


def test_a_net_current_of_either_sign_is_read():
    control = np.array([0.25, 0.30, 0.35, 0.40, 0.45])
    net = np.array([-3e-9, -1e-9, 2e-9, 4e-9, 6e-9])
    assert fit.sweep_levels([control, net], fit.PUMP_LEVELS, "both 5", positive=False) == pytest.approx(
        [-3e-9, 6e-9, 2e-9])


def test_down_current_is_the_up_current_less_the_net_current():
    print("up 42 uA; net +0.2 uA at the first level and -0.1 uA at the second")
    assert fit.down_currents([42e-6, 41e-6], [0.2e-6, -0.1e-6]) == pytest.approx([41.8e-6, 41.1e-6])
    with pytest.raises(ValueError):
        fit.down_currents([42e-6, 41e-6], [0.2e-6])


def test_a_garbled_or_missing_sweep_file_fails(tmp_path):
    with pytest.raises(sim.SimError):
        fit.sweep_levels(sim.read_columns(sim.ROOT / "tests/cases/garbled.dat"), fit.PUMP_LEVELS, "up 0")
    with pytest.raises(sim.SimError):
        sim.read_columns(tmp_path / "model_cp_up0.dat")


def pump_rows(base, slope, codes):
    return [[value * (1 + slope * (level - fit.PUMP_CONTROL)) for level in fit.PUMP_LEVELS]
            for value in (base * 1.076 ** code for code in codes)]


def test_pump_fit_gives_the_currents_slopes_and_carried_down_ratios():
    print("up 20 uA at code 0, 7.6 % a code, -7 %/V; down 1 % high at code 0, 1 % low from code 10")
    up = pump_rows(20e-6, -0.07, range(16))
    down = [[value * ratio for value in row]
            for row, ratio in zip(pump_rows(20e-6, 0.05, fit.PUMP_DOWN_CODES), (1.01, 1.0, 0.99, 0.99))]
    currents, slopes = fit.pump_fit(up, down)
    assert currents["up"] == pytest.approx([20e-6 * 1.076 ** code for code in range(16)])
    assert slopes == pytest.approx({"up": -0.07, "down": 0.05})
    ratios = np.array(currents["down"]) / np.array(currents["up"])
    assert ratios[[0, 5, 10, 15]] == pytest.approx([1.01, 1.0, 0.99, 0.99])
    assert ratios[2] == pytest.approx(1.006) and ratios[12] == pytest.approx(0.99)


def test_pump_fit_with_a_missing_code_or_a_bad_current_fails():
    up = pump_rows(20e-6, -0.07, range(16))
    down = pump_rows(20e-6, -0.07, fit.PUMP_DOWN_CODES)
    with pytest.raises(sim.SimError, match="15 up"):
        fit.pump_fit(up[:15], down)
    with pytest.raises(sim.SimError, match="down currents"):
        fit.pump_fit(up, down[:3] + [[20e-6, float("nan"), 20e-6]])
    with pytest.raises(sim.SimError, match="up currents"):
        fit.pump_fit([row[:2] for row in up], down)
