"""Known-answer tests of the edge-by-edge loop and its linear fit"""

import dataclasses
import types
from pathlib import Path

import numpy as np
import pytest

from legpll import loopcalc
from model import loop
from model.params import Params

CASE = Path(__file__).parent / "cases/model_tt.json"
PERIOD = 2.5e-9
FIRST_CUT = dict(r=5e3, c1=21e-12, c2=1.3e-12)


@pytest.fixture(scope="module")
def typical():
    return Params.from_json(CASE)


def sampled_linear(gain, count=240, **passives):
    """The linear loop's step sampled at the reference edges as the pump sees them (half a period ahead)."""
    time = np.arange(count) * PERIOD
    response = loop.linear_step(time + PERIOD / 2, gain, **passives)
    response[0] = 1.0
    return time, response


def test_linear_step_starts_at_one_and_settles_to_zero():
    response = loop.linear_step([0.0, 5e-6], 7500.0, **FIRST_CUT)
    assert response[0] == pytest.approx(1.0, abs=1e-9)
    assert abs(response[1]) < 1e-6


def test_fit_returns_the_first_plan_crossover_not_the_closed_loop_point():
    print("first-plan loop: 40 uA, 1.5 GHz/V, N 8, 5 k, 21 pF, 1.3 pF")
    time, response = sampled_linear(40e-6 * 1.5e9 / 8, **FIRST_CUT)
    crossover = loop.fitted_crossover(time, response, **FIRST_CUT)
    assert crossover == pytest.approx(5.68e6, rel=0.005)
    assert crossover != pytest.approx(8.57e6, rel=0.1)


def test_fit_follows_a_doubled_gain():
    single = loop.fitted_crossover(*sampled_linear(7500.0, **FIRST_CUT), **FIRST_CUT)
    double = loop.fitted_crossover(*sampled_linear(15000.0, **FIRST_CUT), **FIRST_CUT)
    assert double / single == pytest.approx(loopcalc.crossover(15000.0, 1.0, 1, **FIRST_CUT)[0] /
                                            loopcalc.crossover(7500.0, 1.0, 1, **FIRST_CUT)[0], rel=0.01)
    assert double > 1.5 * single


def test_fit_refuses_a_response_that_no_loop_gives():
    time = np.arange(100) * PERIOD
    with pytest.raises(loop.ModelError):
        loop.fitted_crossover(time, np.ones(100), **FIRST_CUT)
    with pytest.raises(loop.ModelError):
        loop.fitted_crossover(time[:5], np.ones(5), **FIRST_CUT)


@pytest.mark.parametrize("trim", [0, 8, 15])
def test_edge_by_edge_step_matches_the_linear_loop(typical, trim):
    band, n = 6, 8
    vctrl = loop.lock_point(typical, band, n)
    slope = loop.side_slope(typical, band, vctrl)
    icp = (typical.icp_up[trim] + typical.icp_down[trim]) / 2
    expected = loopcalc.crossover(icp, slope, n, typical.r, typical.c1, typical.c2)[0]
    measured = loop.bandwidth_after_trim(typical, band, trim, n)
    print(f"trim {trim}: edge by edge {measured / 1e6:.3f} MHz, linear {expected / 1e6:.3f} MHz")
    assert measured == pytest.approx(expected, rel=0.03)


def test_lock_point_takes_the_settled_filter_offset(typical):
    print("a 0.5 mV settled offset: the loop starts in lock and stays there")
    shifted = dataclasses.replace(typical, filter_step_a=0.6e-6, filter_offset_a=0.6e-6)
    offset = shifted.filter_offset_v(0.0)
    assert offset == pytest.approx(0.6e-6 / typical.control_slope_a_per_v)
    assert loop.lock_point(shifted, 6, 8) == pytest.approx(loop.lock_point(typical, 6, 8) - offset
                                                           + typical.filter_offset_v(np.inf), abs=1e-9)
    times, errors = loop.step_response(shifted, 6, 4, 8, loop.lock_point(shifted, 6, 8), 1e-15, 90e-9, 100e-9)
    assert np.max(np.abs(errors[times < 90e-9])) < 0.05e-12


def test_step_shows_itself_at_the_first_edge_after_it(typical):
    vctrl = loop.lock_point(typical, 6, 8)
    times, errors = loop.step_response(typical, 6, 4, 8, vctrl, 100e-12, 20e-9, 100e-9)
    first = int(np.argmax(times > 20e-9))
    assert abs(errors[first - 1]) < 1e-12
    assert errors[first] == pytest.approx(errors[first - 1] - 100e-12, abs=1e-15)
    assert errors[first + 1] > errors[first]
    with pytest.raises(loop.ModelError):
        loop.step_response(typical, 6, 4, 8, vctrl, 100e-12, 200e-9, 100e-9)


@pytest.mark.parametrize("error0", [12e-12, -7e-12])
def test_step_run_starts_with_the_given_error(typical, error0):
    vctrl = loop.lock_point(typical, 6, 8)
    times, errors = loop.step_response(typical, 6, 4, 8, vctrl, 100e-12, 20e-9, 100e-9, error0)
    assert times[0] == pytest.approx(1 / typical.fref)
    assert errors[0] == pytest.approx(error0, abs=0.05e-12)
    assert abs(errors[6]) < abs(error0)


def test_trim_target_puts_the_crossover_at_6_mhz_for_every_n(typical):
    target = loop.trim_target(typical)
    gain_term = target / (loop.GAIN_WINDOW * typical.tap_span())
    print(f"trim target {target:.3f}, (Kvco / f) 1.076^k = {gain_term:.4f} /V")
    for n, code in ((8, 3), (10, 11)):
        icp = 20e-6 * typical.pump_gain() * 1.076 ** code
        kvco = gain_term * n * typical.fref / 1.076 ** code
        unity = loopcalc.crossover(icp, kvco, n, typical.r, typical.c1, typical.c2)[0]
        assert unity == pytest.approx(6e6, rel=1e-3)


@pytest.mark.parametrize("gain, taps", [([1300, 1100], [1, 0]), ([1300, 1500], [1, 2])])
def test_counted_gain_from_either_pair_of_taps(typical, gain, taps):
    result = types.SimpleNamespace(counts={"gain": gain, "gain_taps": taps})
    span = typical.tap_volts[1] - typical.tap_volts[0]
    expected = 200 * typical.fref / 160 / (span if taps[1] == 0 else typical.tap_volts[2] - typical.tap_volts[1])
    assert loop.counted_gain(typical, result) == pytest.approx(expected, rel=1e-9)


def test_counted_gain_unrounded_takes_the_exact_counts(typical):
    result = types.SimpleNamespace(counts={"gain": [1300, 1100], "gain_taps": [1, 0], "gain_exact": [1300.9, 1099.1]})
    span = typical.tap_volts[1] - typical.tap_volts[0]
    assert loop.counted_gain(typical, result, exact=True) == pytest.approx(201.8 * typical.fref / 160 / span)
    assert loop.counted_gain(typical, result) == pytest.approx(200 * typical.fref / 160 / span)


def test_gain_row_reads_the_unrounded_counts(typical):
    figures = loop.loop_figures(typical, runner=fake_runner({8: 2e-6, 9: 2e-6, 10: 2e-6}, [4] * 40))
    cases = [(n, band, vctrl) for n in loop.MODULI for band, vctrl in loop.lockable_bands(typical, n)]
    span = typical.tap_volts[1] - typical.tap_volts[0]
    exact = [abs(100 * (201.1 * typical.fref / 160 / span / loop.side_slope(typical, band, vctrl) - 1))
             for _, band, vctrl in cases]
    read = [abs(100 * (200 * typical.fref / 160 / span / loop.side_slope(typical, band, vctrl) - 1))
            for _, band, vctrl in cases]
    assert figures["gain_slope_err_pct"] == pytest.approx(max(exact))
    assert figures["gain_slope_read_err_pct"] == pytest.approx(max(read))


def test_counted_gain_without_a_pair_fails(typical):
    with pytest.raises(loop.ModelError):
        loop.counted_gain(typical, types.SimpleNamespace(counts={"gain": [1300], "gain_taps": [1]}))
    with pytest.raises(loop.ModelError):
        loop.counted_gain(typical, types.SimpleNamespace(counts={}))


def test_loop_figures_fail_on_short_or_garbled_results(typical):
    with pytest.raises(loop.ModelError, match="results"):
        loop.loop_figures(typical, runner=lambda requests: requests[:-1])
    broken = types.SimpleNamespace(problems=[], locked=True, vctrl=0.3)
    with pytest.raises(loop.ModelError, match="lock_time_s"):
        loop.loop_figures(typical, runner=lambda requests: [broken] * len(requests))


def test_no_lockable_band_fails(typical):
    slow = dataclasses.replace(typical, band_table=[[1e9] * len(typical.band_control)] * 16)
    with pytest.raises(loop.ModelError, match="no band"):
        loop.loop_figures(slow, runner=lambda requests: [])


def fake_runner(lock_times, trims):
    """Cold-start results that a test sets: lock times by N, then trims by case in order."""
    def runner(requests):
        results = []
        trim_codes = iter(trims)
        for request in requests:
            band = request.get("band_override")
            counts = {"gain": [1300, 1100], "gain_taps": [1, 0], "gain_exact": [1300.7, 1099.6]}
            result = types.SimpleNamespace(problems=[], cal_fail=False, counts=counts)
            if band is None:
                result.locked, result.lock_time_s, result.vctrl = True, lock_times[request["n"]], 0.30
                result.band, result.trim = 6, 4
            else:
                result.locked, result.lock_time_s, result.vctrl = True, 2e-6, 0.30
                result.band, result.trim = band, next(trim_codes)
            results.append(result)
        return results
    return runner


@pytest.mark.parametrize("lock_times", [{8: 2.1e-6, 9: 2.6e-6, 10: 2.3e-6}, {8: 2.6e-6, 9: 2.1e-6, 10: 2.3e-6}])
def test_loop_figures_take_the_worst_in_either_order(typical, lock_times):
    cases = [(n, band) for n in loop.MODULI for band, _ in loop.lockable_bands(typical, n)]
    for trims in ([0, 15] * len(cases), [15, 0] * len(cases)):
        trims = trims[:len(cases)]
        figures = loop.loop_figures(typical, runner=fake_runner(lock_times, trims))
        errors = [100 * (loop.bandwidth_after_trim(typical, band, trim, n) / 6e6 - 1)
                  for (n, band), trim in zip(cases, trims)]
        assert figures["lock_time_us"] == pytest.approx(2.6)
        assert figures["bw_err_pct"] == pytest.approx(max(abs(error) for error in errors))
        assert figures["bw_err_pct"] > 25


def test_unlocked_cold_start_counts_its_whole_run(typical):
    runner = fake_runner({8: 2.1e-6, 9: 2.2e-6, 10: 2.3e-6}, [4] * 40)

    def unlocked(requests):
        results = runner(requests)
        results[1].locked, results[1].lock_time_s = False, None
        return results

    figures = loop.loop_figures(typical, runner=unlocked)
    assert figures["lock_time_us"] == pytest.approx(1e6 * loop.COLD_START_CYCLES / typical.fref)


# band and trim of a cold start cut after TRIM
def cut_cold_start(band, trim, read, cal_fail=False, state="TRACK"):
    windows = [{"band": value, "tap": 0, "count": 250, "exact": 250.3, "length": 32} for value in read]
    return types.SimpleNamespace(problems=[], cal_fail=cal_fail, band=band, trim=trim, counts={"windows": windows},
                                 trace={"state": ["BAND", state], "hold": [1, 1]})


def test_calibrated_codes_give_band_trim_and_the_bands_read(typical):
    runner = lambda requests: [cut_cold_start(7, 6, [8, 4, 6, 7])]  # noqa: E731
    assert loop.calibrated_codes(typical, 8, runner=runner) == (7, 6, {4, 6, 7, 8})
    assert loop.calibrated_codes(typical, 8, runner=runner, measured=range(4, 12)) == (7, 6, {4, 6, 7, 8})


def test_calibrated_codes_leave_a_stand_in_read_unjudged(typical):
    runner = lambda requests: [cut_cold_start(15, 15, [8, 12, 14, 15], cal_fail=True, state="CAL_FAIL")]  # noqa: E731
    assert loop.calibrated_codes(typical, 8, runner=runner, measured=range(8, 12)) == (None, None, {8, 12, 14, 15})
    with pytest.raises(loop.ModelError, match="CAL_FAIL"):
        loop.calibrated_codes(typical, 8, runner=runner, measured=range(16))


def test_calibrated_codes_refuse_a_band_never_counted_or_a_cut_outside_track(typical):
    with pytest.raises(loop.ModelError, match="never counted"):
        loop.calibrated_codes(typical, 8, runner=lambda requests: [cut_cold_start(9, 6, [8, 4, 6, 7])])
    with pytest.raises(loop.ModelError, match="not in TRACK"):
        loop.calibrated_codes(typical, 8, runner=lambda requests: [cut_cold_start(7, 6, [7], state="GAIN")])
