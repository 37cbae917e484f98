"""Threshold draws of the mismatch runs"""

import math
from pathlib import Path

import numpy as np
import pytest

from legpll import mismatch

ROOT = Path(__file__).resolve().parents[1]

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


# per-instance copies
TWICE = CELL.replace("X1 vdd vss a b pair", "X1 vdd vss a b pair\nX2 vdd vss c d pair $ second pair")


def test_every_instance_gets_a_copy_with_a_draw_of_its_own():
    copied, copies = mismatch.instance_copies(TWICE, "top", ["pair"])
    print(copied)
    assert copies == ["pair_x1", "pair_x2"]
    assert "X1 vdd vss a b pair_x1" in copied and "X2 vdd vss c d pair_x2" in copied
    text, drawn = mismatch.seeded_netlist(copied, copies, "mc01")
    assert ".subckt pair_x1_mc01 vdd vss a b" in text and ".subckt pair_x2_mc01 vdd vss a b" in text
    assert "X2 vdd vss c d pair_x2_mc01" in text
    assert drawn["pair_x1"]["N1"] != drawn["pair_x2"]["N1"]
    assert drawn["pair_x1"]["N2"] != drawn["pair_x2"]["N2"]
    for copy in copies:
        for offset in drawn[copy].values():
            assert f"delvtrand={offset:.6e}" in text
    original = mismatch.subckts(text)["pair_mc01"]
    assert "delvtrand" not in original


def test_a_copy_keeps_its_cell_devices_and_loads():
    copied, _ = mismatch.instance_copies(TWICE, "top", ["pair"])
    found = mismatch.subckts(copied)
    assert mismatch.devices(found["pair_x2"]) == mismatch.devices(found["pair"])
    assert "Cb b vss 1f" in found["pair_x2"]
    assert found["pair_x2"].rstrip().endswith(".ends pair_x2")


def test_copies_draw_every_ring_cell_bank_and_buffer_apart():
    cells = ("vco_cell", "vco_bank", "outbuf", "vco_vi")
    text = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("vco", *cells))
    copied, copies = mismatch.instance_copies(text, "vco", cells[:3])
    print(", ".join(copies))
    assert len(copies) == 4 + 8 + 8
    _, drawn = mismatch.seeded_netlist(copied, copies, "mc01")
    offsets = [offset for copy in copies for offset in drawn[copy].values()]
    assert len(offsets) == 4 * 8 + 8 * 13 + 8 * 4
    assert len(set(offsets)) == len(offsets)


def test_the_pump_run_draws_as_before():
    # first device of each of the pump run's cells under mc28, its worst draw
    pinned = {"bias": ("Npdp", -0.002609398237798554), "cp_pump": ("Nref", 0.008410238300343978),
              "cp_amp": ("Nbn", -0.00954348265211421)}
    text = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("bias", "cp_pump", "cp_amp"))
    _, drawn = mismatch.seeded_netlist(text, list(pinned), "mc28")
    for cell, (device, volts) in pinned.items():
        assert drawn[cell][device] == pytest.approx(volts, rel=1e-12)


def test_copies_that_cannot_be_made_fail():
    with pytest.raises(mismatch.MismatchError, match="no instance of pair"):
        mismatch.instance_copies(CELL.replace("X1 vdd vss a b pair", "Rx a b 1k"), "top", ["pair"])
    with pytest.raises(mismatch.MismatchError, match="already taken"):
        mismatch.instance_copies(TWICE + "\n.subckt pair_x2 a\n.ends pair_x2\n", "top", ["pair"])
    with pytest.raises(mismatch.MismatchError, match="no subcircuit ring"):
        mismatch.instance_copies(TWICE, "ring", ["pair"])
