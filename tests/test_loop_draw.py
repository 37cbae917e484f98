"""Loop runs with one mismatch draw"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import cp_mc
from legpll import mismatch

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_draw  # noqa: E402

ROOT = loop_draw.ROOT

OUTPUT = """loop tt: locked=1, static_phase_error_ps=3.2145, ref_spur_dbc=-41.233 and 50 more
row loop_lock_typical, met: 1 (at least 1) at tt
row loop_lock, met: 1 (at least 1) at tt
row static_phase, met: 3.2145 ps (at most 8) at tt
row ref_spur, met on the schematic: -41.233 dBc (at most -30) at tt
row static_phase_stretch, missed: 3.2145 ps (at most 4) at tt
Not a sign-off. Configured netlists; runs in build/signoff/legpll.sim.loop/spec
"""

LOG = """bench at tt (0.7 V, 25 C)
settling run: locked True, settles to 3.21 ps with 0.01 ps to go, ripple 12.00 uV, ctl 0.3300 V
locked = 1
static_phase_error_ps = 3.2145
ref_spur_dbc = -41.233
band = 9
settle_vctrl_v = 0.35123
cpu_seconds = 1234.5
"""


def cell_copy(tmp_path):
    """The mismatch run's cells of the work tree, in a folder laid out as the tree."""
    folder = tmp_path / "copy"
    (folder / "spice").mkdir(parents=True)
    for cell in cp_mc.DRAWN:
        shutil.copy(ROOT / "spice" / f"{cell}.sp", folder / "spice" / f"{cell}.sp")
    return folder


def own_draw(seed):
    """The mismatch run's draw, made as the run makes it from the cells' netlist, as written."""
    text = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cp_mc.DRAWN)
    _, drawn = mismatch.seeded_netlist(text, cp_mc.DRAWN, seed)
    return {cell: {name: float(f"{volts:.6e}") for name, volts in offsets.items()} for cell, offsets in drawn.items()}


def carried(folder):
    return {cell: loop_draw.offsets_in((folder / "spice" / f"{cell}.sp").read_text(), cell) for cell in cp_mc.DRAWN}


def row(seed, sign, corner, static="3.21"):
    return (seed, sign, corner, "9", "0.3512", static, "-41.2", "met: static_phase", "1234", "ec4d8fb")


# the copy's cells
@pytest.mark.parametrize("seed", ["mc01", "mc28", "mc32"])
def test_the_copy_carries_the_mismatch_runs_own_draw(tmp_path, seed):
    plus = cell_copy(tmp_path / "plus")
    minus = cell_copy(tmp_path / "minus")
    loop_draw.rewrite_cells(plus, seed, "+")
    loop_draw.rewrite_cells(minus, seed, "-")
    expected = own_draw(seed)
    found_plus, found_minus = carried(plus), carried(minus)
    print(seed, {cell: len(offsets) for cell, offsets in found_plus.items()})
    assert found_plus == expected
    for cell, offsets in found_plus.items():
        assert found_minus[cell] == {name: -volts for name, volts in offsets.items()}


def test_every_transistor_of_the_three_cells_gets_one_and_nothing_else_moves(tmp_path):
    folder = cell_copy(tmp_path)
    drawn = loop_draw.rewrite_cells(folder, "mc28", "+")
    assert set(drawn) == set(cp_mc.DRAWN)
    for cell in cp_mc.DRAWN:
        before = (ROOT / "spice" / f"{cell}.sp").read_text().split("\n")
        after = (folder / "spice" / f"{cell}.sp").read_text().split("\n")
        transistors = [line.split()[0] for line in before if line.startswith(("N", "n"))]
        print(f"{cell}: {len(transistors)} transistors")
        assert transistors and sorted(drawn[cell]) == sorted(transistors)
        assert len(before) == len(after)
        for old, new in zip(before, after):
            if old.startswith(("N", "n")):
                assert "delvtrand=" in new and new.split("delvtrand=")[0].rstrip() == old.split("$")[0].rstrip()
            else:
                assert new == old


@pytest.mark.parametrize("body, match", [
    ("N1 a a vss vss nmos_lvt l=40n\n", "no nfin"),
    ("N1 a a vss vss nmos_lvt l=40n nfin=2 delvtrand=0.001\n", "already carries"),
    ("C1 a vss 1f\n", "no transistor"),
])
def test_a_cell_that_cant_take_the_draw_fails(body, match):
    text = f"* cell\n.subckt cp_amp vdd vss a\n{body}.ends cp_amp\n"
    with pytest.raises(mismatch.MismatchError, match=match):
        loop_draw.drawn_cell(text, "cp_amp", "mc28", "+")


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no subcircuit"):
        loop_draw.drawn_cell("* cell\n.subckt other a\nN1 a a a a nmos_lvt nfin=1\n.ends other\n", "bias", "mc01", "+")
    folder = cell_copy(tmp_path)
    (folder / "spice" / "cp_amp.sp").unlink()
    with pytest.raises(mismatch.MismatchError, match="cp_amp"):
        loop_draw.rewrite_cells(folder, "mc01", "+")


@pytest.mark.parametrize("seed", ["mc00", "mc33", "MC28", "28", ""])
def test_an_unknown_seed_fails(seed):
    with pytest.raises(loop_draw.DrawError, match="no seed"):
        loop_draw.check_seed(seed)


@pytest.mark.parametrize("sign", ["plus", "+1", "", "--"])
def test_an_unknown_sign_fails(sign):
    with pytest.raises(loop_draw.DrawError, match="sign"):
        loop_draw.check_sign(sign)


def test_the_script_refuses_a_wrong_seed_before_copying():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "loop_draw.py"), "--seed", "mc99", "--sign", "+"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode != 0 and "no seed 'mc99'" in done.stdout
    assert not (ROOT / loop_draw.OUT / "mc99_plus_tt").exists()


def test_the_bench_must_carry_the_draw_it_was_given(tmp_path):
    folder = cell_copy(tmp_path)
    drawn = loop_draw.rewrite_cells(folder, "mc05", "+")
    cells = "\n".join((folder / "spice" / f"{cell}.sp").read_text() for cell in cp_mc.DRAWN)
    loop_draw.check_simulated(cells, drawn)
    name, volts = next(iter(drawn["cp_pump"].items()))
    with pytest.raises(loop_draw.DrawError, match="cp_pump"):
        loop_draw.check_simulated(cells, drawn | {"cp_pump": drawn["cp_pump"] | {name: -volts}})
    plain = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cp_mc.DRAWN)
    with pytest.raises(mismatch.MismatchError, match="carries no threshold offset"):
        loop_draw.check_simulated(plain, drawn)


def test_copy_takes_the_work_tree_and_leaves_out_deleted_files(tmp_path):
    tree = tmp_path / "tree"
    (tree / "spice").mkdir(parents=True)
    (tree / "spice" / "bias.sp").write_text("changed\n")
    (tree / "README.md").write_text("readme\n")
    folder = tmp_path / "copy"
    (folder / "stale").mkdir(parents=True)
    assert loop_draw.copy_tree(["README.md", "spice/bias.sp", "spice/gone.sp"], folder, tree) == 2
    assert (folder / "spice" / "bias.sp").read_text() == "changed\n"
    assert not (folder / "spice" / "gone.sp").exists() and not (folder / "stale").exists()


# reading a run
def test_a_run_is_read():
    figures, rows = loop_draw.read_run(OUTPUT, LOG)
    print(figures, rows)
    assert figures["static_phase_error_ps"] == 3.2145 and figures["band"] == 9
    assert rows["ref_spur"][0] == "met" and rows["static_phase_stretch"][0] == "missed"
    assert loop_draw.verdicts(rows) == ("met: loop_lock_typical, loop_lock, static_phase, ref_spur; "
                                        "missed: static_phase_stretch")


@pytest.mark.parametrize("log, match", [
    ("", "does not end with its figures"),
    (LOG.replace("cpu_seconds = 1234.5\n", ""), "does not end with its figures"),
    (LOG + "Traceback (most recent call last):\n", "does not end with its figures"),
    (LOG.replace("band = 9", "band = nine"), "not a number"),
    (LOG.replace("band = 9", "band = nan"), "band is nan"),
    (LOG.replace("settle_vctrl_v = 0.35123\n", ""), "no settle_vctrl_v"),
    (LOG.replace("band = 9", "band 9"), "no band, static_phase_error_ps"),
    (LOG.replace("locked = 1", "band = 9"), "band twice"),
    (LOG + "bench failed: the loop's oscillator does not come within 1e-04\n", "bench failed"),
    (LOG.replace("3.2145", "4.2145"), "row static_phase reads"),
])
def test_a_garbled_or_missing_log_fails(log, match):
    with pytest.raises(loop_draw.DrawError, match=match):
        loop_draw.read_run(OUTPUT, log)


@pytest.mark.parametrize("output, match", [
    ("", "no row"),
    (OUTPUT.replace("row ref_spur, met on the schematic", "row ref_spur, fine"), "unparsed row"),
    (OUTPUT.replace("row ref_spur, met on the schematic: -41.233 dBc (at most -30) at tt",
                    "row ref_spur, not measured: bench loop failed"), "row ref_spur: bench loop failed"),
    (OUTPUT.replace("row static_phase, met: 3.2145 ps (at most 8) at tt\n", ""), "no row static_phase"),
    (OUTPUT + "row loop_lock, met: 1 (at least 1) at tt\n", "twice"),
])
def test_garbled_signoff_output_fails(output, match):
    with pytest.raises(loop_draw.DrawError, match=match):
        loop_draw.read_run(output, LOG)


# the document
def test_a_run_replaces_its_own_row_and_keeps_the_others(tmp_path):
    document = tmp_path / "loop_draws.md"
    loop_draw.record(row("mc28", "+", "tt"), 8, document)
    loop_draw.record(row("mc28", "-", "tt", "9.71"), 8, document)
    loop_draw.record(loop_draw.failed_row("mc03", "+", "ss_cold", "row static_phase: bench | loop failed", "ec4d8fb"),
                     8, document)
    loop_draw.record(row("mc28", "+", "tt", "2.50"), 8, document)
    text = document.read_text()
    print(text)
    rows = loop_draw.table_rows(text)
    assert [entry[:3] for entry in rows] == [("mc28", "+", "tt"), ("mc28", "-", "tt"), ("mc03", "+", "ss_cold")]
    assert rows[0][5] == "2.50" and rows[1][5] == "9.71"
    assert rows[2][7] == "failed: row static_phase: bench / loop failed"
    assert text.startswith("# Loop runs with one mismatch draw\n\nGenerated by scripts/loop_draw.py")
    assert "- mc28 - at tt: 9.71 ps" in text and "- mc28 + at tt" not in text
    assert "- mc03 + at ss_cold: row static_phase: bench / loop failed" in text


def test_a_document_row_that_cant_be_read_fails(tmp_path):
    document = tmp_path / "loop_draws.md"
    loop_draw.record(row("mc28", "+", "tt"), 8, document)
    document.write_text(document.read_text().replace("| 1234 |", "|"))
    with pytest.raises(loop_draw.DrawError, match="cells"):
        loop_draw.record(row("mc01", "+", "tt"), 8, document)


def test_the_static_bar_comes_from_the_limits():
    assert loop_draw.static_limit() == 8
