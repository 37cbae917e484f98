"""Power by block: supply meters, cycle averages and the table"""

import copy
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from legpll import mismatch, power, sim
from scripts import power_table

CASES = Path(__file__).parent / "cases"
ROOT = sim.ROOT

TOP = """* test top
.subckt top vdd vss in out
+ clk
xa vdd vss in mid blocka $ first block
xb vdd vss mid out blockb
xc vss vdd clk blockc
Cmid mid vss 1f
.ends top
"""

CELLS = """* test blocks
.subckt blocka vdd vss in out
Ra vdd vss 1k
.ends blocka
.subckt blockb vdd vss in out
Rb vdd vss 2k
.ends blockb
.subckt blockc vss vdd clk
Rc vdd vss 4k
.ends blockc
"""

METERS = [("xa", "vdd"), ("xb", "vdd"), ("xc", "vdd")]


def undone(text):
    """A metered netlist with its meters taken out and each cut net joined back."""
    lines = []
    for line in mismatch.joined_lines(text):
        if re.match(r"^v\w+_x\w+ ", line) or line == "* supply meters, zero volts":
            continue
        lines.append(re.sub(r"\b(\w+)_x\w+\b", r"\1", line) if line.lower().startswith("x") else line)
    return [line for line in lines if line.strip()]


def test_each_instance_draws_its_supply_through_its_own_meter():
    text = power.meter_supplies(TOP, "top", METERS)
    print(text)
    assert "xa vdd_xa vss in mid blocka $ first block" in text
    assert "xb vdd_xb vss mid out blockb" in text
    assert "xc vss vdd_xc clk blockc" in text
    for instance in ("xa", "xb", "xc"):
        assert f"vvdd_{instance} vdd vdd_{instance} 0" in text
    assert text.count(" 0\n") == 3


def test_nothing_else_changes():
    text = power.meter_supplies(TOP, "top", METERS)
    assert undone(text) == [line for line in mismatch.joined_lines(TOP) if line.strip()]


def test_the_loop_levels_split_with_every_block_metered():
    pll = power.meter_supplies((ROOT / "spice/pll.sp").read_text(), "pll", power_table.PLL_METERS)
    vco = power.meter_supplies((ROOT / "spice/vco.sp").read_text(), "vco", power_table.VCO_METERS)
    for instance, node in power_table.PLL_METERS:
        assert re.search(rf"(?m)^{power.meter_name(instance, node)} {node} {node}_{instance} 0$", pll)
    for instance, node in power_table.VCO_METERS:
        assert re.search(rf"(?m)^{power.meter_name(instance, node)} {node} {node}_{instance.lower()} 0$", vco)
    for text, original in ((pll, "spice/pll.sp"), (vco, "spice/vco.sp")):
        body = [line for line in mismatch.joined_lines(text) if line.lower().startswith("x")]
        assert body and all(" vdd " not in f" {line} " for line in body)
        assert undone(text) == [line for line in mismatch.joined_lines((ROOT / original).read_text()) if line.strip()]
    print(f"{len(power_table.PLL_METERS)} meters in pll, {len(power_table.VCO_METERS)} in vco")


@pytest.mark.parametrize("text, cell, meters, problem", [
    (TOP, "top", METERS[:2], "xc in top is on vdd without a meter"),
    (TOP, "top", METERS + [("xd", "vdd")], "no instance xd"),
    (TOP, "top", METERS + [("xa", "in"), ("xa", "in")], "ports on in"),
    (TOP.replace("Cmid mid vss 1f", "Rleak vdd vss 1meg"), "top", METERS, "Rleak in top is on vdd"),
    (TOP.replace("Cmid mid vss 1f", "Rleak vdd vss 1meg"), "top", METERS + [("Rleak", "vdd")], "not a subcircuit"),
    (TOP.replace("xb vdd vss mid", "xb vdd vdd mid"), "top", METERS, "2 ports on vdd"),
    (TOP.replace(".subckt top vdd vss", ".subckt top vcc vss"), "top", METERS, "no vdd port"),
    (TOP, "bottom", METERS, "0 subcircuits named bottom"),
    (TOP + TOP, "top", METERS, "2 subcircuits named top"),
    (TOP.replace("Cmid mid vss 1f", "Qbad vdd mid vss npn"), "top", METERS, "kind whose nodes are not known"),
])
def test_a_netlist_that_cannot_be_split_fails(text, cell, meters, problem):
    with pytest.raises(power.PowerError, match=problem):
        power.meter_supplies(text, cell, meters)


def test_meters_carry_each_block_current_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = "\n".join(["meter test", CELLS, power.meter_supplies(TOP, "top", METERS),
                      "vdd vdd 0 0.7", "xtop vdd 0 in out clk top", ".op", ".control", "run",
                      "print i(vdd) i(v.xtop.vvdd_xa) i(v.xtop.vvdd_xb) i(v.xtop.vvdd_xc)", ".endc", ".end", ""])
    (tmp_path / "meter.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "meter.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "SPICE_USERINIT_DIR": str(tmp_path)})
    print(done.stdout[-600:])
    values = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(i\([^)]+\)) = (\S+)", done.stdout)}
    assert values["i(vdd)"] == pytest.approx(-0.7 * (1 / 1e3 + 1 / 2e3 + 1 / 4e3))
    assert values["i(v.xtop.vvdd_xa)"] == pytest.approx(0.7e-3)
    assert values["i(v.xtop.vvdd_xb)"] == pytest.approx(0.35e-3)
    assert values["i(v.xtop.vvdd_xc)"] == pytest.approx(0.175e-3)


def test_cycle_average_of_a_ripple_is_its_mean():
    period = 2.5e-9
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate(([0.0, 20e-9], rng.uniform(0, 20e-9, 20000))))
    ripple = 1e-3 + 4e-4 * np.sin(2 * math.pi * time / period) + 2e-4 * np.sin(2 * math.pi * 8 * time / period)
    mean = power.cycle_average(time, [ripple, -ripple], 1.3e-9, period, 4)
    print(mean)
    assert mean[0] == pytest.approx(1e-3, rel=1e-4)
    assert mean[1] == pytest.approx(-1e-3, rel=1e-4)


def test_cycle_average_takes_the_window_asked():
    time = np.linspace(0, 10e-9, 1001)
    assert power.cycle_average(time, time, 2e-9, 2.5e-9, 1)[0] == pytest.approx(3.25e-9)
    assert power.cycle_average(time, time, 2e-9, 2.5e-9, 2)[0] == pytest.approx(4.5e-9)


@pytest.mark.parametrize("time, start, cycles, problem", [
    (np.linspace(0, 10e-9, 101), 8e-9, 1, "does not cover"),
    (np.linspace(0, 10e-9, 101), -1e-9, 1, "does not cover"),
    (np.linspace(0, 10e-9, 101), 1e-9, 0, "one whole period"),
    (np.linspace(10e-9, 0, 101), 1e-9, 1, "does not rise"),
])
def test_cycle_average_refuses_a_bad_window(time, start, cycles, problem):
    with pytest.raises(power.PowerError, match=problem):
        power.cycle_average(time, time, start, 2.5e-9, cycles)


def test_cycle_average_refuses_a_short_column():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(power.PowerError, match="length"):
        power.cycle_average(time, [time, time[:-1]], 1e-9, 2.5e-9, 1)


def test_block_powers_move_a_current_from_one_block_to_another():
    currents = {"stage": 1.0e-3, "tail": 0.8e-3, "buffer": 0.2e-3}
    blocks = {"stage": [("stage", 1), ("tail", -1)], "ring": [("tail", 1)], "buffer": [("buffer", 1)]}
    found = power.block_powers(currents, 0.7, blocks)
    assert found["stage"] == pytest.approx(0.14e-3)
    assert found["ring"] == pytest.approx(0.56e-3)
    assert sum(found.values()) == pytest.approx(0.7 * 1.2e-3)
    with pytest.raises(power.PowerError, match="no current for tail"):
        power.block_powers({"stage": 1e-3}, 0.7, blocks)


def test_every_meter_lands_in_exactly_one_block_once_net():
    uses = {}
    for terms in power_table.BLOCKS.values():
        for meter, sign in terms:
            uses[meter] = uses.get(meter, 0) + sign
    supplies = [power_table.pll_meter(name) for name, _ in power_table.PLL_METERS if name != "xvco"]
    supplies += power_table.VCO_PARTS
    print(f"{len(uses)} meters in {len(power_table.BLOCKS)} blocks")
    assert all(uses.get(meter) == 1 for meter in supplies)
    assert all(uses[meter] == 0 for meter, _ in power_table.TAILS)
    assert set(uses) == set(supplies) | {meter for meter, _ in power_table.TAILS}


# the loop bench's records
TEN_DECK = """legpll closed loop at one corner
.param band3=0 band2=1 band1=1 band0=1
.param trim3=0 trim2=1 trim1=1 trim0=0
.param ldsel1=0 ldsel0=1
.param hold=0
.param t_release=3.1e-08
.param vctrl0=0.352273
.param t_align=6.91712e-10
.ic v(xpll.vctrl)={vctrl0} v(xpll.c1)={vctrl0}
.ic v(xpll.xvco.xvi.ptatgate)=-0.308831
.ic v(xpll.xvco.xvi.fixedgate)=-0.306071
.ic v(xpll.icp_ref)=0.364266
.ic v(xpll.xcp.ctl)=0.328614
.ic v(xpll.xcp.rep)=0.354342
.end
"""
FIGURES = {"power_mw": 1.1454, "band": 7, "trim": 6, "locked": 1, "vctrl_transistor_preset_v": 0.352273}


def loop_run(folder, figures=FIGURES, deck=TEN_DECK):
    (folder / "ten_50ps").mkdir(parents=True)
    (folder / "ten_50ps" / "loop_ten_50ps.sp").write_text(deck)
    (folder / "command.log").write_text("fit done\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))
    return folder


def test_the_start_comes_from_the_loop_benchs_ten_cycle_deck(tmp_path):
    folder = loop_run(tmp_path)
    figures = power_table.loop_figures(folder)
    params, starts = power_table.deck_start(power_table.ten_cycle_deck(folder), figures)
    print(params, starts)
    assert params["t_align"] == "6.91712e-10" and params["vctrl0"] == "0.352273"
    assert starts["xcp.ctl"] == pytest.approx(0.328614)
    assert starts["xvco.xvi.ptatgate"] == pytest.approx(-0.308831)
    assert "vctrl" not in starts


RESUMED_DECK = TEN_DECK.replace(".param hold=0\n", ".param hold=0\n.param resume=1\n").replace(
    "t_align=6.91712e-10", "t_align=1.91712e-10").replace("=-0.308831", "=0.391077").replace("=-0.306071", "=0.393874")
ALIGN_DECK = """legpll closed loop at one corner
.param vctrl0={preset}
.param t_align=5e-10
.param t_stop=8e-09
.ic v(xpll.vctrl)={{vctrl0}} v(xpll.c1)={{vctrl0}}
.ic v(xpll.xvco.xvi.ptatgate)=-0.308831
.ic v(xpll.xvco.xvi.fixedgate)=-0.306071
.end
"""


def test_a_resumed_ten_cycle_deck_gives_a_start_from_zero(tmp_path):
    print("reference phase back on the alignment run's clock, gate filters from its deck")
    folder = loop_run(tmp_path, deck=RESUMED_DECK + ".ic v(xpll.xdiv.q1)=0.7\n")
    (folder / "loop_align_settled_1.sp").write_text(ALIGN_DECK.format(preset=0.354673))
    (folder / "loop_align_settled_2.sp").write_text(ALIGN_DECK.format(preset=0.352273))
    params, starts = power_table.deck_start(power_table.ten_cycle_deck(folder), power_table.loop_figures(folder))
    assert float(params["t_align"]) == pytest.approx(6.91712e-10)
    assert starts["xvco.xvi.ptatgate"] == pytest.approx(-0.308831)
    assert starts["xcp.ctl"] == pytest.approx(0.328614)
    assert "xdiv.q1" not in starts
    print("without the alignment deck of its preset the start is refused")
    (folder / "loop_align_settled_2.sp").unlink()
    with pytest.raises(power_table.PowerRunError, match="no alignment deck"):
        power_table.deck_start(power_table.ten_cycle_deck(folder), power_table.loop_figures(folder))


@pytest.mark.parametrize("figures, deck, problem", [
    (FIGURES | {"locked": 0}, TEN_DECK, "did not lock"),
    ({key: value for key, value in FIGURES.items() if key != "power_mw"}, TEN_DECK, "gives no power_mw"),
    (FIGURES | {"band": 6}, TEN_DECK, "band 7 and trim 6"),
    (FIGURES | {"trim": 9}, TEN_DECK, "band 7 and trim 6"),
    (FIGURES | {"vctrl_transistor_preset_v": 0.35}, TEN_DECK, "not the loop bench's transistor preset"),
    (FIGURES, TEN_DECK.replace(".ic v(xpll.xcp.ctl)=0.328614\n", ""), "starts no xcp.ctl"),
    (FIGURES, TEN_DECK.replace(".param t_align=6.91712e-10\n", ""), "sets no t_align"),
    (FIGURES, TEN_DECK.replace("=0.328614", "=nan0"), "not a number"),
])
def test_a_loop_record_that_does_not_give_a_locked_start_fails(tmp_path, figures, deck, problem):
    folder = loop_run(tmp_path, figures, deck)
    with pytest.raises(power_table.PowerRunError, match=problem):
        power_table.deck_start(power_table.ten_cycle_deck(folder), power_table.loop_figures(folder))


def test_cells_are_compared_with_the_runs_copy(tmp_path):
    cells = ["lpf", "cp_pump"]
    copy_text = "* The cells of bench loop\n"
    for cell in cells:
        text = (ROOT / "spice" / f"{cell}.sp").read_text()
        lines = [line.split("$", 1)[0] for line in text.splitlines() if not line.startswith("*")]
        dots = [line for line in lines if line.startswith(".nodeset")]
        rest = [line for line in lines if not line.startswith(".nodeset")]
        title = next(index for index, line in enumerate(rest) if line.startswith(".subckt")) + 1
        copy_text += "\n".join(rest[:title] + dots + rest[title:]) + "\n"
    assert power_table.same_cells(copy_text, cells) == []
    assert power_table.same_cells(copy_text.replace("{3.8k*rscale}", "{3.6k*rscale}"), cells) == ["lpf"]


def test_the_metered_deck_records_every_meter(tmp_path):
    deck, meters = power_table.metered_deck(tmp_path)
    assert deck.startswith("legpll power by block\n")
    assert ".include pll_metered.sp" in deck and ".include vco_metered.sp" in deck
    assert "spice/pll.sp" not in deck and "spice/vco.sp" not in deck
    record = re.search(r"(?m)^wrdata power\.dat (.*)$", deck)[1].split()
    assert record[:6] == ["v(ref)", "v(fb)", "v(xpll.tap)", "v(xpll.xcp.ctl)", "v(xpll.xvco.vtail)", "i(vdd)"]
    assert record[6:] == [f"i({meter})" for meter in meters]
    assert len(meters) == len(set(meters)) == len(power_table.PLL_METERS) + len(power_table.VCO_METERS)
    for meter in meters:
        level = "vco" if meter.startswith("v.xpll.xvco.") else "pll"
        assert re.search(rf"(?m)^{meter.rsplit('.', 1)[1]} ", (tmp_path / f"{level}_metered.sp").read_text())


def test_lock_check_counts_cycles_and_signs_the_offset():
    time = np.arange(0, 12e-9, 1e-12)
    period = 2.5e-9

    def clock(delay, length):
        return np.where(((time - delay) % length) < length / 2, 0.7, 0.0)

    ref, fb, tap = clock(0.5e-9, period), clock(0.52e-9, period), clock(0.52e-9, period / 8)
    counts, offsets, frequency = power_table.lock_check(time, ref, fb, tap, 0.7, 2.9e-9, 7.9e-9)
    print(counts, offsets, frequency)
    assert counts == [8, 8]
    assert offsets == pytest.approx([20e-12, 20e-12], abs=2e-12)
    assert frequency == pytest.approx(3.2e9, rel=1e-3)
    _, early, _ = power_table.lock_check(time, fb, ref, tap, 0.7, 2.9e-9, 7.9e-9)
    assert early == pytest.approx([-20e-12] * 2, abs=2e-12)
    counts, _, _ = power_table.lock_check(time, ref, fb, clock(0.52e-9, period / 9), 0.7, 2.9e-9, 7.9e-9)
    assert counts == [9, 9]


# the table
def record():
    return json.loads((CASES / "power_record.json").read_text())


def test_the_table_puts_the_largest_block_first_with_shares():
    text = power_table.document(record())
    print(text)
    assert text.splitlines()[0].startswith("Generated by scripts/power_table.py")
    rows = re.findall(r"(?m)^\| ([^|]+) \| ([0-9.]+) \| ([0-9.]+) \|$", text)
    names = [name for name, _, _ in rows if name != "sum of the blocks"]
    assert names[0] == "ring with its band banks"
    assert names == sorted(names, key=lambda name: -record()["blocks_mw"][name])
    assert len(names) == len(power_table.BLOCKS)
    assert sum(float(share) for name, _, share in rows if name != "sum of the blocks") == pytest.approx(100, abs=0.2)
    assert "| ring with its band banks | 0.6000 | 60.0 |" in text
    assert "| the loop bench's figure (`power_mw`) | 0.9800 | |" in text
    assert "takes 60 % of the power" in text and "the oscillator takes 75 %" in text
    assert "+2.04 % off the loop bench's figure" in text
    assert "commit abc1234" in text and "schematic" in text and "tt, 0.7 V, 25 C, wl = 2" in text
    assert "The charge pump and its amplifier moved most, by -7.7 %" in text
    assert "inside the 15 ps" in text


def test_a_large_difference_from_the_loop_bench_is_said():
    changed = record() | {"loop_total_mw": 0.9}
    assert "must be traced" in power_table.document(changed)
    assert "must be traced" in power_table.document(record() | {"loop_total_mw": 1.1})


def test_a_loose_phase_is_said():
    assert "so the loop is not settled" in power_table.document(record() | {"offset_ps": [-20.0, 4.0]})


@pytest.mark.parametrize("change, problem", [
    (lambda found: found["blocks_mw"].pop("divider"), "missing \\['divider'\\]"),
    (lambda found: found["blocks_mw"].update(ring=0.1), "not known \\['ring'\\]"),
    (lambda found: found.pop("commit"), "no commit"),
    (lambda found: found.update(total_mw=1.1), "not the run's"),
    (lambda found: found.update(counts=[8, 9, 8, 8]), "not 8 each"),
    (lambda found: found["cycle_blocks_mw"]["bias"].pop(), "3 cycles of bias"),
    (lambda found: found.update(loop_total_mw=0.0), "not positive"),
])
def test_a_garbled_record_fails(change, problem):
    found = copy.deepcopy(record())
    change(found)
    with pytest.raises(power_table.PowerRunError, match=problem):
        power_table.document(found)


def test_the_committed_table_names_its_generator():
    first = (ROOT / "doc" / "power.md").read_text().splitlines()[0]
    assert first.startswith("Generated by scripts/power_table.py (make power)")
