"""Tests of the bench runner's own parts."""

from pathlib import Path

import pytest

from legpll import sim

CASES = Path(__file__).parent / "cases"
DECK = "title\n.param band3=0 band2=1 vctrl=0.35\n.param t_stop=6n\nv1 a 0 {vctrl}\n.end\n"


def test_deck_params_are_replaced_in_place():
    text = sim.deck_text(DECK, {"band2": 0, "vctrl": 0.3, "t_stop": "9n"})
    assert ".param band3=0 band2=0 vctrl=0.3" in text
    assert ".param t_stop=9n" in text


def test_deck_refuses_an_unknown_param():
    with pytest.raises(sim.SimError):
        sim.deck_text(DECK, {"band4": 1})


def test_deck_extra_lines_go_before_end():
    text = sim.deck_text(DECK, extra=".ic v(a)=0.1")
    assert text.rstrip().endswith(".ic v(a)=0.1\n.end")


def test_columns_drop_repeated_time():
    time, first, second = sim.read_columns(CASES / "two_pairs.dat")
    assert list(first) == [0.1, 0.11, 0.12]
    assert list(second) == [0.2, 0.21, 0.22]
    assert time[1] == 1e-12


def test_columns_refuse_garbled_and_missing_files(tmp_path):
    with pytest.raises(sim.SimError):
        sim.read_columns(CASES / "garbled.dat")
    with pytest.raises(sim.SimError):
        sim.read_columns(tmp_path / "absent.dat")


def test_fatal_lines_are_found_and_model_notes_are_not():
    log = ("unrecognized parameter (version) - ignored\n"
           "doAnalyses: TRAN:  Timestep too small; time = 1e-12\n")
    assert sim.fatal_lines(log) == ["doAnalyses: TRAN:  Timestep too small; time = 1e-12"]
    assert sim.fatal_lines("unrecognized parameter (nseg) - ignored\n") == []


def test_corner_needs_signoff_environment():
    with pytest.raises(sim.SimError):
        sim.Corner({})


def test_report_refuses_a_missing_figure(capsys):
    with pytest.raises(sim.SimError):
        sim.report({"f_low_ghz": float("nan")})


def fake_corner(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return sim.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_RSCALE": "1",
                       "SIGNOFF_CSCALE": "1", "SIGNOFF_WL": "1", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                       "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)})


def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


def test_run_retries_a_stalled_step_with_tighter_control(tmp_path, monkeypatch):
    # stalls unless the deck carries trtol=1, then writes its output
    fake_ngspice(tmp_path, monkeypatch, 'if grep -q "trtol=1" "$2"; then echo 1 2 > out.dat; '
                                        'else echo "doAnalyses: TRAN:  Timestep too small; time = 1e-9"; fi\n')
    log = sim.run(fake_corner(tmp_path), DECK, "stall", outputs=["out.dat"])
    assert "Timestep" not in log
    assert ".options trtol=1" in (tmp_path / "stall.sp").read_text()


def test_run_gives_up_after_the_last_retry(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "doAnalyses: TRAN:  Timestep too small; time = 1e-9"\n')
    with pytest.raises(sim.SimError, match="(?i)timestep too small"):
        sim.run(fake_corner(tmp_path), DECK, "stall", outputs=["out.dat"])


def test_run_refuses_a_run_that_wrote_nothing(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(sim.SimError, match="wrote no"):
        sim.run(fake_corner(tmp_path), DECK, "silent", outputs=["out.dat"])
