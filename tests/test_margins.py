"""Margins table"""

import json

import pytest

from scripts import margins


def write_run(folder, wl, items, inputs=None):
    """A whole run's report with one bench header at the given wire load."""
    header = folder / "spec" / "vco" / "tt" / "header.spice"
    header.parent.mkdir(parents=True)
    header.write_text(f"* tt\n.param vdd=0.7\n.param wl={wl}\n")
    report = {"verdict": "SIGNOFF OPEN", "inputs": inputs or {"spice/vco.sp": "a"},
              "checks": {"spec": {"items": items}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder / "report.json"


def item(name, text, status="pass"):
    return {"name": name, "status": status, "text": text}


def test_figure_reads_value_unit_bound_and_corner():
    found = margins.figure(item("osc_low", "2.84791 GHz (at most 3) at ff_hot; 5 values from 2.5625 to 2.8479"))
    assert found == (2.84791, "GHz", "at most", 3.0, "ff_hot")
    assert margins.figure(item("loop_lock", "1 (at least 1) at tt")) == (1.0, "", "at least", 1.0, "tt")
    assert margins.figure(item("ref_spur", "-87.025 dBc (at most -30) at ff_cold"))[0] == -87.025


def test_figure_of_an_unbuilt_row_is_none():
    assert margins.figure(item("flow_route", "there is no [[bench]] named flow yet", "fail")) is None


def test_margin_sign_follows_the_bound():
    assert margins.margin(2.5, "at most", 3.0) == pytest.approx(0.5)
    assert margins.margin(3.5, "at most", 3.0) == pytest.approx(-0.5)
    assert margins.margin(4.5, "at least", 4.0) == pytest.approx(0.5)
    assert margins.margin(-87.0, "at most", -30.0) == pytest.approx(57.0)


def test_lost_rows_in_both_orders():
    met = {"a": item("a", "1 ps (at most 2) at tt"), "b": item("b", "1 ps (at most 2) at tt")}
    one_lost = {"a": item("a", "3 ps (at most 2) at tt", "fail"), "b": item("b", "1 ps (at most 2) at tt")}
    assert margins.lost(met, one_lost) == ["a"]
    assert margins.lost(one_lost, met) == []


def test_table_and_exit(tmp_path, monkeypatch):
    monkeypatch.setattr(margins, "ROOT", tmp_path)
    stated = write_run(tmp_path / "one", 1, [item("lockdet_trip", "48 ps (at most 60) at ss_hot")])
    doubled = write_run(tmp_path / "two", 2, [item("lockdet_trip", "72 ps (at most 60) at ss_hot", "fail")])
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr("sys.argv", ["margins", str(stated), str(doubled), "--table", "doc/margins.md"])
    assert margins.main() == 1
    text = (tmp_path / "doc" / "margins.md").read_text()
    assert "| lockdet_trip | at most 60 ps | 48 ps at ss_hot | +12 | 72 ps at ss_hot (not met) | -12 | +24 ps |" in text
    assert "not at `wl = 2`: lockdet_trip" in text


@pytest.mark.parametrize("case", ["same_load", "other_inputs", "missing", "no_header"])
def test_unusable_runs_fail(tmp_path, monkeypatch, case):
    monkeypatch.setattr(margins, "ROOT", tmp_path)
    rows = [item("osc_low", "2.8 GHz (at most 3) at ff_hot")]
    stated = write_run(tmp_path / "one", 1, rows)
    doubled = write_run(tmp_path / "two", 1 if case == "same_load" else 2, rows,
                        {"spice/vco.sp": "b"} if case == "other_inputs" else None)
    if case == "missing":
        doubled.unlink()
    if case == "no_header":
        (tmp_path / "two" / "spec" / "vco" / "tt" / "header.spice").write_text("* tt\n")
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr("sys.argv", ["margins", str(stated), str(doubled)])
    assert margins.main() == 1
    assert not (tmp_path / "doc" / "margins.md").exists()
