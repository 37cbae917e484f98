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
