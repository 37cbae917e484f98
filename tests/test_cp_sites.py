"""The pump bench's loop-gain sites: which codes run where, and the worst margin over them"""

import numpy as np
import pytest

from benches import cp
from legpll import sim


def test_nominal_code_alone_below_the_hot_corners():
    sites = cp.loop_sites(25)
    assert {code for _, _, code in sites} == {cp.NOMINAL_CODE}
    assert len(sites) == 2 * len(cp.CONTROL_POINTS)


def test_sites_sit_at_both_idle_and_both_on_alone():
    sites = cp.loop_sites(105)
    assert {state for state, _, _ in sites} == {"idle", "both"}
    lines = cp.site_instances([("idle", 0.35, cp.NOMINAL_CODE), ("both", 0.35, cp.NOMINAL_CODE)])
    assert lines[1].split()[4:6] == ["0", "0"]
    assert lines[3].split()[4:6] == ["high", "high"]


def test_edge_codes_join_at_the_hot_corners():
    sites = cp.loop_sites(105)
    for code in cp.EDGE_CODES:
        at_code = [site for site in sites if site[2] == code]
        assert [point for _, point, _ in at_code] == list(cp.EDGE_POINTS)
        assert {state for state, _, _ in at_code} == {"idle"}
    assert len({cp.site_name(site) for site in sites}) == len(sites)


def test_edge_sites_tie_their_bits_to_the_code():
    lines = cp.site_instances([("idle", 0.25, 0), ("idle", 0.45, 15), ("both", 0.30, cp.NOMINAL_CODE)])
    assert lines[1].split()[6:11] == ["0", "0", "0", "0", "outidle250t0"]
    assert lines[3].split()[6:11] == ["high", "high", "high", "high", "outidle450t15"]
    assert lines[5].split()[4:10] == ["high", "high", "n3", "n2", "n1", "n0"]
    assert lines[4] == "vboth300 outboth300 0 0.3"


def test_margin_is_the_worst_over_every_code():
    sites = [("idle", 0.25, cp.NOMINAL_CODE), ("idle", 0.25, 0), ("idle", 0.25, 15)]
    figures = cp.margin_figures(sites, [100.0, 70.0, 95.0])
    assert figures == {"pm_min_deg": 70.0, "pm_code0_min_deg": 70.0, "pm_code15_min_deg": 95.0}


def test_no_edge_figures_where_the_edge_codes_did_not_run():
    figures = cp.margin_figures(cp.loop_sites(25), [100.0] * len(cp.loop_sites(25)))
    assert set(figures) == {"pm_min_deg"}


def test_a_missing_margin_fails():
    with pytest.raises(sim.SimError):
        cp.margin_figures(cp.loop_sites(105), [100.0])


def test_a_missing_gain_column_fails():
    frequency = np.logspace(3, 11, 20)
    with pytest.raises(sim.SimError):
        cp.site_margins([frequency, frequency, frequency], cp.loop_sites(25))


def test_loop_gain_control_reads_every_site():
    sites = cp.loop_sites(105)
    lines = cp.loop_gain_control(sites)
    assert lines.count(cp.AC_SWEEP) == 2
    written = lines[-2].split()[2:]
    assert written == [part for site in sites for part in (f"re{cp.site_name(site)}", f"im{cp.site_name(site)}")]
