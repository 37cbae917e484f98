"""Known-answer tests of the linear loop."""

import pytest

from legpll import loopcalc

FIRST_CUT = dict(icp=40e-6, kvco=1.5e9, n=8, r=5.3e3, c1=20e-12, c2=1.25e-12)


def test_first_cut_crosses_near_6_mhz_with_63_degrees():
    unity, margin = loopcalc.crossover(**FIRST_CUT)
    assert unity == pytest.approx(6.0e6, rel=0.05)
    assert margin == pytest.approx(63, abs=2)


def test_crossover_follows_pump_current():
    double = dict(FIRST_CUT, icp=80e-6)
    assert loopcalc.crossover(**double)[0] > 1.8 * loopcalc.crossover(**FIRST_CUT)[0]


def test_crossover_falls_with_division_ratio():
    assert loopcalc.crossover(**dict(FIRST_CUT, n=10))[0] < loopcalc.crossover(**FIRST_CUT)[0]


def test_trim_codes_are_geometric():
    assert loopcalc.icp_of_code(0) == pytest.approx(20e-6)
    assert loopcalc.icp_of_code(8) == pytest.approx(35.9e-6, rel=1e-3)
    assert loopcalc.icp_of_code(15) == pytest.approx(60.0e-6, rel=2e-3)


def test_trim_for_bandwidth_picks_a_lower_code_for_a_faster_oscillator():
    slow = loopcalc.trim_for_bandwidth(1.5e9, 8, 5.3e3, 20e-12, 1.25e-12, 6e6)
    fast = loopcalc.trim_for_bandwidth(3.0e9, 8, 5.3e3, 20e-12, 1.25e-12, 6e6)
    assert fast < slow
    unity = loopcalc.crossover(loopcalc.icp_of_code(slow), 1.5e9, 8, 5.3e3, 20e-12, 1.25e-12)[0]
    assert unity == pytest.approx(6e6, rel=0.04)


def test_crossover_refuses_a_missing_value():
    with pytest.raises(ValueError):
        loopcalc.crossover(**dict(FIRST_CUT, kvco=0))


def test_first_plan_loop_crosses_at_5_68_not_8_57_mhz():
    # the bandwidth is the open-loop unity-gain frequency, not the closed-loop -3 dB point
    unity, _ = loopcalc.crossover(40e-6, 1.5e9, 8, 5e3, 21e-12, 1.3e-12)
    assert unity == pytest.approx(5.68e6, rel=0.005)
    assert unity != pytest.approx(8.57e6, rel=0.1)
