"""The mismatch run's worst draw"""

import numpy as np
import pytest

from benches import cp_mc
from legpll import sim

VCTRL = np.array([0.25, 0.30, 0.35, 0.40, 0.45])


def currents(errors):
    """Up and down currents of 40 uA whose up side is off by each seed's error (a fraction)."""
    down = np.full(VCTRL.size, 40e-6)
    return {seed: (down * (1 + error), down) for seed, error in errors.items()}


@pytest.mark.parametrize("order", [("mc01", "mc02"), ("mc02", "mc01")])
def test_worst_seed_is_found_in_either_order(order):
    errors = {"mc01": 0.004, "mc02": -0.018}
    worst, signed, worst_seed, spread = cp_mc.summary(VCTRL, currents(errors), list(order))
    print(worst, signed, worst_seed, spread)
    assert worst_seed == "mc02"
    assert worst["mc02"] == pytest.approx(200 * 0.018 / (2 - 0.018), rel=1e-6)
    assert signed["mc02"] < 0 < signed["mc01"]
    assert spread == pytest.approx(np.std([signed["mc01"], signed["mc02"]], ddof=1))


def test_a_current_of_the_wrong_sign_fails():
    bad = currents({"mc01": 0.0})
    bad["mc01"] = (-bad["mc01"][0], -bad["mc01"][1])
    with pytest.raises(sim.SimError, match="seed mc01"):
        cp_mc.summary(VCTRL, bad, ["mc01"])


@pytest.mark.parametrize("order", [("mc01", "mc02"), ("mc02", "mc01")])
def test_largest_offset_keeps_its_sign_in_either_order(order):
    print("mc01 moves from +1 to +3 mV over the sweep, mc02 reaches -4 mV")
    offsets = {"mc01": np.array([1e-3, 2e-3, 3e-3]), "mc02": np.array([-1e-3, -4e-3, 0.5e-3])}
    offset, seed = cp_mc.largest_offset(offsets, list(order))
    assert seed == "mc02" and offset == pytest.approx(-4e-3)


def test_a_missing_offset_fails():
    with pytest.raises(sim.SimError, match="seed mc02"):
        cp_mc.largest_offset({"mc01": np.array([1e-3]), "mc02": np.array([np.nan])}, ["mc01", "mc02"])
    with pytest.raises(sim.SimError, match="seed mc01"):
        cp_mc.largest_offset({"mc01": np.array([])}, ["mc01"])


def test_seeded_nodesets_map_nominal_levels_to_every_seed():
    levels = {"xup_nominal.xcp.rep": 0.25, "xboth_nominal.xcp.xpump.vbp": 0.41, "up_nominal": 0.25,
              "vdd": 0.7}
    lines = cp_mc.seeded_nodesets(levels, ["mc01", "mc02"])
    assert lines == [".nodeset v(xup_mc01.xcp.rep)=0.25", ".nodeset v(xboth_mc01.xcp.xpump.vbp)=0.41",
                     ".nodeset v(xup_mc02.xcp.rep)=0.25", ".nodeset v(xboth_mc02.xcp.xpump.vbp)=0.41"]
