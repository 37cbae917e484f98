"""Threshold draws of the mismatch runs"""

import math

import numpy as np
import pytest

from legpll import mismatch

CELL = """* test cell
.subckt pair vdd vss a b
N1 a a vss vss nmos_lvt l=40n nfin=4 $ diode
N2 b a vss vss nmos_lvt l=40n nfin=16
Cb b vss 1f
.ends pair

.subckt top vdd vss b
X1 vdd vss a b pair
.ends top
"""


def many_devices(count, fins):
    lines = [".subckt many vss"]
    lines += [f"N{index} d{index} g vss vss nmos_lvt l=40n nfin={fins[index % len(fins)]}" for index in range(count)]
    return "\n".join(lines + [".ends many"])


def test_a_seed_reproduces_and_seeds_differ():
    first, drawn = mismatch.seeded_netlist(CELL, ["pair"], "mc01")
    again, _ = mismatch.seeded_netlist(CELL, ["pair"], "mc01")
    other, other_drawn = mismatch.seeded_netlist(CELL, ["pair"], "mc02")
    print(drawn, other_drawn)
    assert first == again
    assert drawn["pair"] != other_drawn["pair"]


def test_spread_matches_sigma_over_fins():
    count = 4000
    fins = (1, 4, 16, 72)
    body = many_devices(count, fins)
    offsets = mismatch.draw("many", mismatch.devices(body), "mc07")
    scaled = np.array([offsets[f"N{index}"] * math.sqrt(fins[index % len(fins)]) for index in range(count)])
    spread = scaled.std(ddof=1) / mismatch.SIGMA_ONE_FIN
    print(f"normalised spread {spread:.4f}, mean {scaled.mean() * 1e3:.3f} mV over {count} devices")
    # sampling error of a standard deviation from n draws is 1/sqrt(2n); allow four of them
    assert abs(spread - 1) < 4 / math.sqrt(2 * count)
    assert abs(scaled.mean()) < 4 * mismatch.SIGMA_ONE_FIN / math.sqrt(count)
    for fin in fins:
        group = np.array([offsets[f"N{index}"] for index in range(count) if fins[index % len(fins)] == fin])
        ratio = group.std(ddof=1) / (mismatch.SIGMA_ONE_FIN / math.sqrt(fin))
        print(f"  nfin {fin}: {ratio:.3f} of sigma")
        assert abs(ratio - 1) < 4 / math.sqrt(2 * group.size)


def test_one_device_added_leaves_the_others_draw():
    before = mismatch.draw("many", mismatch.devices(many_devices(10, (4,))), "mc03")
    after = mismatch.draw("many", mismatch.devices(many_devices(11, (4,))), "mc03")
    assert all(after[name] == value for name, value in before.items())


def test_netlist_is_renamed_and_carries_its_offsets():
    text, drawn = mismatch.seeded_netlist(CELL, ["pair"], "mc05")
    print(text)
    assert ".subckt pair_mc05 vdd vss a b" in text
    assert "X1 vdd vss a b pair_mc05" in text
    assert ".subckt top_mc05" in text
    for name, offset in drawn["pair"].items():
        assert f"delvtrand={offset:.6e}" in text
    assert "Cb b vss 1f" in text


def test_explicit_offsets_land_on_their_device_alone():
    text = mismatch.variant_netlist(CELL, {"pair": {"N2": 0.003}}, "shift")
    lines = [line for line in text.split("\n") if line.startswith("N")]
    assert lines[1].startswith("N2 b a vss vss nmos_lvt l=40n nfin=16 delvtrand=3.000000e-03")
    assert "delvtrand" not in lines[0]


@pytest.mark.parametrize("text, match", [
    (".subckt bad a\nN1 a a 0 0 nmos_lvt l=40n\n.ends bad", "no nfin"),
    (".subckt bad a\nN1 a a 0 0 nmos_lvt l=40n nfin={2*k}\n.ends bad", "not a whole number"),
    (".subckt bad a\nN1 a a 0 0 nmos_lvt nfin=2 delvtrand=1m\n.ends bad", "already carries"),
])
def test_a_device_that_cannot_take_a_draw_fails(text, match):
    with pytest.raises(mismatch.MismatchError, match=match):
        mismatch.seeded_netlist(text, ["bad"], "mc01")


def test_a_cell_that_is_missing_or_repeated_fails():
    with pytest.raises(mismatch.MismatchError, match="no subcircuit nothere"):
        mismatch.seeded_netlist(CELL, ["nothere"], "mc01")
    repeated = CELL.replace("X1 vdd vss a b pair", "X1 vdd vss a b pair\nX2 vdd vss a c pair")
    with pytest.raises(mismatch.MismatchError, match="more than once"):
        mismatch.seeded_netlist(repeated, ["pair"], "mc01")
    with pytest.raises(mismatch.MismatchError, match="no subcircuit"):
        mismatch.seeded_netlist("* nothing here\n", ["pair"], "mc01")
