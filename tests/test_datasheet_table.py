"""The datasheet's corner table and its copied tables"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402


def table_rows():
    text = datasheet_table.table(CASES / "spec", CASES / "limits.toml")
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in text.splitlines()[2:]}


# corner table
def test_last_figure_of_each_corner():
    rows = table_rows()
    mismatch = rows["Up/down mismatch, untrimmed (`pump_mismatch`)"]
    assert mismatch[1:4] == ["at most 1 %", "0.5", "1.25"]
    assert mismatch[4].strip(" |") == "schematic"


def test_garbled_figure_is_not_a_number():
    margin = table_rows()["Amplifier phase margin (`pump_margin`)"]
    assert margin[1:4] == ["at least 45 deg", "80.5", "not run"]


def test_row_at_one_corner_reads_tt_alone():
    jitter = table_rows()["Integrated random jitter, an estimate (`jitter`)"]
    assert jitter[1:4] == ["at most 4 ps", "2.206", ""]
    assert jitter[4].strip(" |") == "model"


def test_missing_bench_reads_not_run(tmp_path):
    shutil.copytree(CASES / "spec", tmp_path / "spec")
    shutil.rmtree(tmp_path / "spec" / "noise")
    text = datasheet_table.table(tmp_path / "spec", CASES / "limits.toml")
    assert "| at most 4 ps | not run |" in text


# copied tables
def test_first_table_and_its_commit():
    copied, run = datasheet_table.first_table(CASES / "note.md")
    assert copied.splitlines() == ["| block | area (um2) |", "|---|---|", "| one | 10 |"]
    assert run == "abc1234"


@pytest.mark.parametrize("name", ["note_without_table.md", "note_without_commit.md"])
def test_note_without_table_or_commit_fails(name):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.first_table(CASES / name)


# whole datasheet
def test_datasheet_filled(tmp_path):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", sheet)
    copied = {"area": CASES / "note.md", "power": CASES / "note.md"}
    assert datasheet_table.main(CASES, sheet, "def5678", CASES / "limits.toml", copied) == 0
    text = sheet.read_text()
    assert "on commit def5678, at wl = 2" in text
    assert text.count("| one | 10 |") == 2
    assert "<!-- power end -->" in text
    assert "The logic adds 330 uW at typical" in text


def test_run_without_logic_power_fails(tmp_path):
    shutil.copytree(CASES / "spec", tmp_path / "spec")
    shutil.copy(CASES / "report.json", tmp_path)
    (tmp_path / "spec" / "flow" / "tt" / "command.log").write_text("power_uw = garbled\n")
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", sheet)
    copied = {"area": CASES / "note.md", "power": CASES / "note.md"}
    assert datasheet_table.main(tmp_path, sheet, "def5678", CASES / "limits.toml", copied) == 1


def test_datasheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# Datasheet\n\n<!-- corners begin -->\n<!-- corners end -->\n")
    copied = {"area": CASES / "note.md", "power": CASES / "note.md"}
    assert datasheet_table.main(CASES, sheet, "def5678", CASES / "limits.toml", copied) == 1
    assert "<!-- area" not in sheet.read_text()


def test_missing_run_fails(tmp_path):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", sheet)
    assert datasheet_table.main(tmp_path, sheet, "def5678", CASES / "limits.toml") == 1
