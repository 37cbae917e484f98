"""Tests of the bench runner's own parts."""

import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from legpll import sim

from fakes import fake_corner, fake_ngspice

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


def test_an_initial_condition_on_a_missing_node_voids_the_run():
    log = "Warning : IC on non-existent node - xvco.xvi.ptatgat, ignored\n"
    assert sim.fatal_lines(log) == ["Warning : IC on non-existent node - xvco.xvi.ptatgat, ignored"]


def test_corner_needs_signoff_environment():
    with pytest.raises(sim.SimError):
        sim.Corner({})


def test_report_refuses_a_missing_figure(capsys):
    with pytest.raises(sim.SimError):
        sim.report({"f_low_ghz": float("nan")})


def test_figures_read_back_the_last_of_each_name(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("bench at tt\nrj_ps = 2.5\npower_mw = 1.1454\nrj_ps = 2.206\ncpu_seconds = 12\n")
    assert sim.read_figures(log) == {"rj_ps": 2.206, "power_mw": 1.1454, "cpu_seconds": 12.0}


def test_figures_refuse_a_garbled_value_and_a_missing_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("power_mw = garbled\n")
    with pytest.raises(ValueError):
        sim.read_figures(log)
    with pytest.raises(OSError):
        sim.read_figures(tmp_path / "missing.log")


def test_node_voltages_keep_the_file_order_and_the_value_text(tmp_path):
    saved = tmp_path / "run.ic"
    saved.write_text(".ic v(b) = 0.35\n* comment\n.ic v(a#dbody) = -1e-3\n.ic v(xcp.ctl) = 3.3e-01\n")
    assert sim.read_node_voltages(saved) == [("b", "0.35"), ("a#dbody", "-1e-3"), ("xcp.ctl", "3.3e-01")]


@pytest.mark.parametrize("text", [".ic v(b) = garbled\n", ".ic v(b) = nan\n"])
def test_node_voltages_refuse_a_garbled_value_and_a_missing_file(tmp_path, text):
    saved = tmp_path / "run.ic"
    saved.write_text(text)
    with pytest.raises(sim.SimError):
        sim.read_node_voltages(saved)
    with pytest.raises(sim.SimError):
        sim.read_node_voltages(tmp_path / "missing.ic")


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


def test_run_adds_its_cpu_time_to_the_process_total(tmp_path, monkeypatch):
    # spends some CPU in a shell loop, then writes its output
    fake_ngspice(tmp_path, monkeypatch, 'i=0; while [ $i -lt 30000 ]; do i=$((i+1)); done; echo 1 2 > out.dat\n')
    monkeypatch.setattr(sim, "cpu_total", 0.0)
    corner = fake_corner(tmp_path)
    sim.run(corner, DECK, "first", outputs=["out.dat"])
    first = sim.last_cpu()
    sim.run(corner, DECK, "second", outputs=["out.dat"])
    assert first > 0 and sim.last_cpu() > 0
    assert sim.cpu_total == pytest.approx(first + sim.last_cpu())


def test_main_prints_the_process_cpu_total_once_and_last(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sim, "Corner", lambda: "tt")
    monkeypatch.setattr(sim, "cpu_total", 12.5)
    sim.main(lambda corner: {"cpu_seconds": 3.0, "reset_pulse_ps": 49.3})
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["reset_pulse_ps = 49.3", "cpu_seconds = 12.5"]


def test_main_fails_a_bench_whose_run_failed(monkeypatch):
    monkeypatch.setattr(sim, "Corner", lambda: "tt")

    def failing(corner):
        raise sim.SimError("cal at tt failed")

    with pytest.raises(SystemExit) as stop:
        sim.main(failing)
    assert stop.value.code == 1


def write_config(tmp_path, wl, options="method=gear"):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 0.665\ntemp = -40\n'
                      'params = { rscale = 1.2, cscale = 1.2, wl = "$wl" }\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n[vars]\nwl = "{wl}"\n[spice]\noptions = "{options}"\n')
    return config


def test_local_corner_takes_options_and_wl_from_the_configuration(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    corner = sim.local_corner("ss_cold", tmp_path / "run", config=write_config(tmp_path, 2))
    header = (tmp_path / "run/header.spice").read_text()
    assert ".option seed=1 method=gear\n" in header
    assert ".param wl=2\n" in header and ".param rscale=1.2\n" in header
    assert (corner.wl, corner.rscale, corner.vdd, corner.temp) == (2, 1.2, 0.665, -40)


def test_local_corner_wl_argument_overrides_the_configuration(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    corner = sim.local_corner("ss_cold", tmp_path / "run", wl=1, config=write_config(tmp_path, 2))
    assert corner.wl == 1
    assert ".param wl=1\n" in (tmp_path / "run/header.spice").read_text()


def test_local_corner_takes_temperature_and_supply_overrides(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    config = write_config(tmp_path, 2)
    corner = sim.local_corner("ss_cold", tmp_path / "run", config=config, temp=60, vdd=0.735)
    header = (tmp_path / "run/header.spice").read_text()
    assert ".temp 60" in header and ".temp -40" not in header
    assert ".param vdd=0.735\n" in header
    assert (corner.temp, corner.vdd, corner.rscale, corner.wl) == (60, 0.735, 1.2, 2)

    # each override alone leaves the other at the named corner's
    corner = sim.local_corner("ss_cold", tmp_path / "cold", config=config, vdd=0.7)
    assert (corner.temp, corner.vdd) == (-40, 0.7)
    corner = sim.local_corner("ss_cold", tmp_path / "supply", config=config, temp=-20)
    assert (corner.temp, corner.vdd) == (-20, 0.665)
    with pytest.raises(sim.SimError, match="not a number"):
        sim.local_corner("ss_cold", tmp_path / "bad", config=config, temp="hot")


def test_local_corner_reads_the_project_configuration(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    settings = tomllib.loads((sim.ROOT / sim.CONFIG).read_text())
    corner = sim.local_corner("tt", tmp_path / "run")
    header = (tmp_path / "run/header.spice").read_text()
    assert f".option seed=1 {settings['spice']['options']}\n" in header
    assert corner.wl == float(settings["vars"]["wl"]) and corner.vdd == 0.7


def test_local_corner_writes_the_named_leaf_blocks(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    sim.local_corner("tt", tmp_path / "empty")
    assert (tmp_path / "empty/cells.spice").read_text() == "* no cells\n"
    sim.local_corner("tt", tmp_path / "run", cells=("vco_bank", "outbuf"))
    netlist = (tmp_path / "run/cells.spice").read_text()
    assert ".subckt vco_bank " in netlist and ".subckt outbuf " in netlist
    assert netlist.index(".subckt vco_bank ") < netlist.index(".subckt outbuf ")


def test_local_corner_refuses_an_unknown_corner_or_variable(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(sim.SimError, match="no corner"):
        sim.local_corner("nokit_corner", tmp_path / "run", config=write_config(tmp_path, 1))
    config = write_config(tmp_path, 1)
    config.write_text(config.read_text().replace('[vars]\nwl = "1"\n', ""))
    with pytest.raises(sim.SimError, match=r"\$wl"):
        sim.local_corner("ss_cold", tmp_path / "run", config=config)
    with pytest.raises(sim.SimError, match="not a number"):
        sim.local_corner("ss_cold", tmp_path / "run", wl="double", config=config)


def test_run_takes_the_bench_retries_after_its_extra_lines(tmp_path, monkeypatch):
    # stalls unless the deck's last chgtol is 1e-16
    fake_ngspice(tmp_path, monkeypatch, 'if grep "chgtol" "$2" | tail -1 | grep -q "chgtol=1e-16"; then echo 1 2 > out.dat; '
                                        'else echo "doAnalyses: TRAN:  Timestep too small; time = 1e-9"; fi\n')
    sim.run(fake_corner(tmp_path), DECK, "stall", outputs=["out.dat"], extra=".options chgtol=1e-15",
            retries=("", ".options chgtol=1e-16"))
    deck = (tmp_path / "stall.sp").read_text()
    assert deck.index("chgtol=1e-15") < deck.index("chgtol=1e-16")
    assert "trtol" not in deck


def test_runs_side_by_side_count_each_child_once(tmp_path, monkeypatch):
    # two runs in threads, each in a folder of its own; each thread's last_cpu is its own child's
    fake_ngspice(tmp_path, monkeypatch, 'i=0; while [ $i -lt 60000 ]; do i=$((i+1)); done; echo 1 2 > out.dat\n')
    monkeypatch.setattr(sim, "cpu_total", 0.0)
    corner = fake_corner(tmp_path)

    def one(name):
        part = corner.part(name)
        sim.run(part, DECK, name, outputs=["out.dat"])
        return sim.last_cpu()

    with ThreadPoolExecutor(2) as pool:
        spent = list(pool.map(one, ["left", "right"]))
    assert all(value > 0 for value in spent)
    assert sim.cpu_total == pytest.approx(sum(spent))
    assert (tmp_path / "left" / "left.sp").is_file() and (tmp_path / "right" / "out.dat").is_file()


def test_core_slots_hold_runs_to_their_count(tmp_path, monkeypatch):
    # one slot: two runs asked for together go one after the other
    fake_ngspice(tmp_path, monkeypatch, 'echo start >> ../trace; sleep 0.3; echo end >> ../trace; echo 1 2 > out.dat\n')
    monkeypatch.setattr(sim, "SLOTS", 1)
    monkeypatch.setattr(sim, "SLOT_DIR", tmp_path / "slots")
    corner = fake_corner(tmp_path)
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda name: sim.run(corner.part(name), DECK, name, outputs=["out.dat"]), ["one", "two"]))
    assert (tmp_path / "trace").read_text().split() == ["start", "end", "start", "end"]


def test_commit_label_names_the_commit_or_says_there_is_none(tmp_path, monkeypatch):
    label = sim.commit_label()
    print(label)
    assert re.fullmatch(r"commit [0-9a-f]{7,}( with changes)?", label)
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    assert sim.commit_label() == "a tree outside git"
