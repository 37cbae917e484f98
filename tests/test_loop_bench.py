"""Loop bench helpers"""

import dataclasses
import sys

import numpy as np
import pytest

from legpll import loopcalc, measure, sim
from model.params import Params

from fakes import fake_corner, fake_ngspice

sys.path.insert(0, str(sim.ROOT / "benches"))
import loop  # noqa: E402

TYPICAL = sim.ROOT / "tests/cases/model_tt.json"
MAIN, RIPPLE = Params.from_json(TYPICAL).c1, Params.from_json(TYPICAL).c2


def test_calibration_takes_the_filter_from_the_fit(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.Loop, "operating_point", lambda self, params, band, target: (0.33, 3.5e9, 1e9))
    bench = loop.Loop(fake_corner(tmp_path))
    params = Params.from_json(TYPICAL)
    calibration = loop.calibrate(bench, params, 4, 6, 3.2e9)
    assert calibration.filter == (params.r, params.c1, params.c2)
    assert (calibration.crossover, calibration.margin) == pytest.approx(
        loopcalc.crossover(loopcalc.icp_of_code(6), 3.5e9, loop.N, params.r, params.c1, params.c2))
    print("C1 doubled in the fit moves the zero, and with it the margin")
    wide = loop.calibrate(bench, dataclasses.replace(params, c1=2 * params.c1), 4, 6, 3.2e9)
    assert wide.filter[1] == pytest.approx(2 * params.c1)
    assert wide.margin > calibration.margin + 1


def test_code_params_are_bits_lsb_first():
    assert loop.code_params("band", 5, 4) == {"band0": 1, "band1": 0, "band2": 1, "band3": 0}
    assert loop.code_params("trim", 12, 4) == {"trim0": 0, "trim1": 0, "trim2": 1, "trim3": 1}


# pipe-driven settling run
DECK = """title
.tran 1p 10n
.control
run
wrdata out.dat v(a)
.endc
.end
"""


def test_split_control_keeps_the_commands_after_run():
    deck, commands = loop.split_control(DECK)
    assert ".control" not in deck and ".tran 1p 10n" in deck and deck.rstrip().endswith(".end")
    assert commands == ["wrdata out.dat v(a)"]


def test_split_control_refuses_a_deck_without_run_first():
    with pytest.raises(sim.SimError):
        loop.split_control(DECK.replace("run\n", ""))
    with pytest.raises(sim.SimError):
        loop.split_control("title\n.tran 1p 10n\n.end\n")


def test_voltage_names_leave_out_currents_and_device_nodes():
    listing = ["    icp_ref             : voltage, real, 10 long\n",
               "    time                : time, real, 10 long [default scale]\n",
               "    vdd#branch          : current, real, 10 long\n",
               "    xcp.xpump.nup#dint  : voltage, real, 10 long\n",
               "    xcp.ctl             : voltage, real, 10 long\n"]
    assert loop.voltage_names(listing) == ["icp_ref", "xcp.ctl"]


def test_read_finals(tmp_path):
    path = tmp_path / "finals.txt"
    path.write_text("v(xcp.ctl)[last] = 3.210000e-01\nv(icp_ref)[last] = 4.500000e-01\n")
    assert loop.read_finals(path, ["xcp.ctl", "icp_ref"]) == {"xcp.ctl": 0.321, "icp_ref": 0.45}
    with pytest.raises(sim.SimError):
        loop.read_finals(path, ["xcp.ctl", "xcp.rep"])
    path.write_text("v(xcp.ctl)[last] = 3.2.1e-01\n")
    with pytest.raises(sim.SimError):
        loop.read_finals(path, ["xcp.ctl"])
    with pytest.raises(sim.SimError):
        loop.read_finals(tmp_path / "missing.txt", ["xcp.ctl"])


def test_initial_conditions_name_the_nodes_inside_the_loop(tmp_path):
    print("the gate filters start at their settled voltages less vdd, the slow nodes as given")
    bench = loop.Loop(fake_corner(tmp_path), filter_levels={"ptatgate": 0.39, "fixedgate": 0.4})
    text = loop.initial_conditions(bench, {"xcp.ctl": 0.3215, "icp_ref": 0.45})
    assert text.splitlines() == [".ic v(xpll.xvco.xvi.ptatgate)=-0.31", ".ic v(xpll.xvco.xvi.fixedgate)=-0.3",
                                 ".ic v(xpll.xcp.ctl)=0.3215", ".ic v(xpll.icp_ref)=0.45"]


def test_behavioural_loop_starts_no_gate_filter(tmp_path):
    bench = loop.Loop(fake_corner(tmp_path), behavioural=True)
    assert loop.initial_conditions(bench, None) == ""
    assert loop.initial_conditions(bench, {"xcp.ctl": 0.3}) == ".ic v(xpll.xcp.ctl)=0.3"


# ten-cycle run resumed from the alignment run's end
SAVED = """* Intermediate Transient Solution
* Recorded at simulation time: 8e-09
.ic v(vdd) = 0.7
.ic v(xb3.in) = 0
.ic v(xb3.xbit.mid) = 0.699992
.ic v(band3) = 0.000343649
.ic v(lhold) = 0.7
.ic v(ra) = 0
.ic v(rsel) = 0
.ic v(xref.mid) = 0.699999
.ic v(ref) = 1.42327e-06
.ic v(fb) = 2.95319e-08
.ic v(xpll.vctrl) = 0.352254
.ic v(xpll.c1) = 0.352258
.ic v(xpll.icp_ref) = 0.36427
.ic v(xpll.xcp.ctl) = 0.00664942
.ic v(xpll.xbias.vbn) = 0.324022
.ic v(xpll.xvco.xvi.ptatgate) = 0.391077
.ic v(n.xpll.xcp.xamp.nbn#di) = 0.3
"""


def test_resumed_deck_drops_uic_alone():
    deck = (sim.ROOT / loop.WHOLE_LOOP).read_text()
    resumed = loop.resumed_deck(deck, loop.WHOLE_LOOP)
    assert ".tran {max_step} {t_stop} {t_save} {max_step}\n" in resumed and " uic\n" not in resumed
    assert resumed.replace(".tran {max_step} {t_stop} {t_save} {max_step}\n", "") == deck.replace(
        ".tran {max_step} {t_stop} {t_save} {max_step} uic\n", "")
    with pytest.raises(sim.SimError):
        loop.resumed_deck(resumed, "twice")


def test_saved_state_keeps_the_loop_and_takes_the_slow_nodes_from_the_settling_run(tmp_path):
    print("sources, reference chain, preset filter and device nodes left out; pump and bias from the settling run")
    path = tmp_path / "loop.ic"
    path.write_text(SAVED)
    slow = {"xcp.ctl": 0.328614, "xbias.vbn": 0.324, "icp_ref": 0.364266}
    assert loop.saved_state(path, slow).splitlines() == [
        ".ic v(xb3.xbit.mid)=0.699992", ".ic v(band3)=0.000343649", ".ic v(fb)=2.95319e-08",
        ".ic v(xpll.xvco.xvi.ptatgate)=0.391077",
        ".ic v(xpll.xcp.ctl)=0.328614", ".ic v(xpll.xbias.vbn)=0.324", ".ic v(xpll.icp_ref)=0.364266"]


def test_saved_state_refuses_a_bad_file(tmp_path):
    path = tmp_path / "loop.ic"
    slow = {"xcp.ctl": 0.33}
    with pytest.raises(sim.SimError):
        loop.saved_state(path, slow)
    path.write_text(SAVED.replace("= 0.391077", "= nan"))
    with pytest.raises(sim.SimError):
        loop.saved_state(path, slow)
    path.write_text(SAVED.replace("= 0.391077", "= 0.39.1"))
    with pytest.raises(sim.SimError):
        loop.saved_state(path, slow)
    path.write_text(SAVED.replace("xvco", "xdiv"))
    with pytest.raises(sim.SimError):
        loop.saved_state(path, slow)
    path.write_text(SAVED)
    with pytest.raises(sim.SimError):
        loop.saved_state(path, {})


def test_resumed_run_must_start_where_it_was_put():
    time = np.linspace(0, 1e-9, 5)
    held = np.full_like(time, 0.3286)
    loop.check_resumed(time, {"xcp.ctl": (held, 0.3286), "vctrl": (held + 0.02, 0.3486)})
    print("a pseudo-transient start drops the .ic lines and is refused")
    with pytest.raises(measure.MeasureError):
        loop.check_resumed(time, {"xcp.ctl": (held - 0.3, 0.3286)})
    with pytest.raises(measure.MeasureError):
        loop.check_resumed(time + 1e-12, {"xcp.ctl": (held, 0.3286)})


def test_ten_cycle_release_keeps_its_phase_of_the_reference():
    periods = (loop.TEN_RELEASE - loop.TRANSISTOR_RELEASE) / loop.T_REF
    assert periods == pytest.approx(round(periods)) and round(periods) >= 1
    assert loop.TEN_RELEASE - loop.ALIGN_END >= loop.T_REF


# ten-cycle verdict
T = loop.T_REF
RELEASE = loop.TRANSISTOR_RELEASE
STEP = 50e-12


def ten_cycle_record(fb_shift=0.0, slope=-1e3, missing_tap=None, extra_ref=None):
    """A reference stepped late by STEP at release, fb on the unstepped edges plus fb_shift, eight taps
    a period, the filter's charge ramping by slope (in V/s over the total capacitance) and a drop
    across the resistor that dies away, so vctrl rises while the charge falls."""
    unstepped = RELEASE - 0.5 * T + T * np.arange(12)
    ref_edges = unstepped + np.where(unstepped > RELEASE, STEP, 0)
    if extra_ref is not None:
        ref_edges = np.sort(np.append(ref_edges, extra_ref))
    fb_edges = unstepped + fb_shift
    tap_edges = fb_edges[0] - 40e-12 + T / 8 * np.arange(1, 8 * 12)
    if missing_tap is not None:
        tap_edges = np.delete(tap_edges, missing_tap)
    time = np.linspace(0, RELEASE + 10.5 * T, 4001)
    since = np.clip(time - RELEASE, 0, None)
    total = 0.3 + slope * since
    drop = 5e-3 * np.exp(-since / 10e-9) * (time > RELEASE)
    c1 = total + drop * RIPPLE / (MAIN + RIPPLE)
    vctrl = total - drop * MAIN / (MAIN + RIPPLE)
    return time, vctrl, c1, ref_edges, fb_edges, tap_edges, RELEASE, STEP, MAIN, RIPPLE


def test_pumped_charge_weighs_both_capacitors():
    time = np.linspace(0, 10e-9, 11)
    falling = 0.3 - 1e-4 * time / 1e-9
    still = np.full_like(time, 0.3)
    assert loop.pumped_charge(time, falling, falling, 2e-9, 7e-9, MAIN, RIPPLE) == pytest.approx(-0.5e-3)
    assert loop.pumped_charge(time, still, falling, 2e-9, 7e-9, MAIN, RIPPLE) == pytest.approx(
        -0.5e-3 * MAIN / (MAIN + RIPPLE))
    assert loop.pumped_charge(time, falling, still, 2e-9, 7e-9, MAIN, RIPPLE) == pytest.approx(
        -0.5e-3 * RIPPLE / (MAIN + RIPPLE))
    with pytest.raises(measure.MeasureError):
        loop.pumped_charge(time, falling, falling, 7e-9, 2e-9, MAIN, RIPPLE)
    with pytest.raises(measure.MeasureError):
        loop.pumped_charge(time, falling, falling, 2e-9, 12e-9, MAIN, RIPPLE)


def test_ten_cycle_verdict_right_count_and_correction():
    """vctrl rises as the resistor's drop dies away, yet the pump takes charge off: right."""
    time, vctrl, c1, *rest = ten_cycle_record()
    assert vctrl[-1] > np.interp(RELEASE + 2 * T, time, vctrl)
    verdict = loop.ten_cycle_verdict(time, vctrl, c1, *rest)
    assert verdict["count_right"] and verdict["correction_right"]
    assert verdict["counts"] == [8] * 10
    assert verdict["offset"] == pytest.approx(-STEP)
    assert verdict["correction"] == pytest.approx(-1e3 * 8 * T, rel=1e-3)


def test_ten_cycle_verdict_sees_the_wrong_sign():
    assert not loop.ten_cycle_verdict(*ten_cycle_record(slope=1e3))["correction_right"]
    assert not loop.ten_cycle_verdict(*ten_cycle_record(fb_shift=2 * STEP))["correction_right"]


def test_ten_cycle_verdict_sees_a_miscount():
    verdict = loop.ten_cycle_verdict(*ten_cycle_record(missing_tap=30))
    assert not verdict["count_right"] and 7 in verdict["counts"]


def test_ten_cycle_verdict_refuses_an_extra_reference_edge():
    with pytest.raises(measure.MeasureError):
        loop.ten_cycle_verdict(*ten_cycle_record(extra_ref=RELEASE - 0.5 * T + 3.3 * T))


def test_ten_cycle_verdict_refuses_a_short_run():
    time, vctrl, c1, *rest = ten_cycle_record()
    short = time < RELEASE + 1.5 * T
    with pytest.raises(measure.MeasureError):
        loop.ten_cycle_verdict(time[short], vctrl[short], c1[short], *rest)


def test_step_time_falls_before_a_source_edge():
    for align in (0.013e-9, 1.1e-9, 2.4e-9):
        step = loop.step_time(align, RELEASE)
        edge = step + loop.STEP_LEAD
        assert (edge - align) / T == pytest.approx(round((edge - align) / T))
        assert RELEASE <= edge < RELEASE + T


# settling run through a pipe, on a stand-in for ngspice
PIPED = r"""
while read -r line; do
  case "$line" in
    "echo "*) echo "${line#echo }" ;;
    "run"|"resume") echo "$line" >> commands.txt ;;
    "wrdata "*) set -- $line; echo "1 2" > "$2" ;;
    "display") printf '    xcp.ctl             : voltage, real, 3 long\n    vdd#branch          : current, real, 3 long\n' ;;
    "print "*) case "$line" in
                 *">>"*) echo "v(xcp.ctl)[last] = 3.250000e-01" >> finals.txt ;;
                 *) echo "v(xcp.ctl)[last] = 3.250000e-01" > finals.txt ;;
               esac ;;
    "quit") exit 0 ;;
  esac
done
"""


def fake_loop(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, monkeypatch, script)
    corner = fake_corner(tmp_path)
    return loop.Loop(corner)


def test_blocks_resume_until_the_judge_ends_the_run(tmp_path, monkeypatch):
    bench = fake_loop(tmp_path, monkeypatch, PIPED)
    monkeypatch.setattr(sim, "cpu_total", 0.0)
    calls = []

    def judge(last):
        calls.append(last)
        assert (tmp_path / "out.dat").is_file()
        return len(calls) == 2

    finals = bench.run_in_blocks(DECK, "settle", {}, [1e-9, 2e-9, 3e-9], judge, lambda node: node.startswith("xcp."))
    assert finals == {"xcp.ctl": 0.325}
    assert calls == [False, False]
    assert (tmp_path / "commands.txt").read_text().split() == ["run", "resume"]
    assert ".control" not in (tmp_path / "settle.sp").read_text()
    assert bench.runs == 1 and sim.cpu_total == pytest.approx(bench.cpu_seconds)


def test_blocks_refuse_a_simulator_that_ends_early(tmp_path, monkeypatch):
    bench = fake_loop(tmp_path, monkeypatch, "read -r line\nexit 0\n")
    with pytest.raises(sim.SimError, match="ended before"):
        bench.run_in_blocks(DECK, "settle", {}, [1e-9], lambda last: True, lambda node: True)


def test_blocks_refuse_a_failed_block(tmp_path, monkeypatch):
    bench = fake_loop(tmp_path, monkeypatch, PIPED.replace('"run"|"resume") ', '"run"|"resume") echo "Error: singular matrix"; '))
    with pytest.raises(sim.SimError, match="singular matrix"):
        bench.run_in_blocks(DECK, "settle", {}, [1e-9], lambda last: True, lambda node: True)


def test_blocks_refuse_a_block_that_wrote_nothing(tmp_path, monkeypatch):
    bench = fake_loop(tmp_path, monkeypatch, PIPED.replace('set -- $line; echo "1 2" > "$2"', 'true'))
    with pytest.raises(sim.SimError, match="wrote no out.dat"):
        bench.run_in_blocks(DECK, "settle", {}, [1e-9], lambda last: True, lambda node: True)


# band and trim from the logic
def cold_start_result(**changes):
    from model.coldstart import ColdStart

    fields = {"n": 8, "locked": True, "lock_time_s": 2.3e-6, "band": 4, "trim": 6, "counts": {}, "cal_fail": False,
              "vctrl": 0.31, "cycles": 1000, "trace": {}, "problems": []}
    return ColdStart(**(fields | changes))


def test_codes_come_from_the_cold_start():
    assert loop.logic_codes(cold_start_result()) == (4, 6)
    assert loop.logic_codes(cold_start_result(band=11, trim=2)) == (11, 2)


def test_codes_refuse_cal_fail():
    with pytest.raises(sim.SimError, match="CAL_FAIL"):
        loop.logic_codes(cold_start_result(cal_fail=True, locked=False))


def test_codes_refuse_a_cold_start_without_lock():
    with pytest.raises(sim.SimError, match="does not lock"):
        loop.logic_codes(cold_start_result(locked=False, lock_time_s=None))


def test_codes_refuse_a_failed_or_garbled_cold_start():
    with pytest.raises(sim.SimError, match="X on band"):
        loop.logic_codes(cold_start_result(problems=["X on band at cycle 3"]))
    with pytest.raises(sim.SimError, match="four-bit"):
        loop.logic_codes(cold_start_result(band=16))
    with pytest.raises(sim.SimError):
        loop.logic_codes(object())


def test_bench_has_no_band_search_or_trim_choice_of_its_own():
    source = (sim.ROOT / "benches/loop.py").read_text()
    assert not hasattr(loop.Loop, "choose_band")
    assert "trim_for_bandwidth" not in source


def test_local_curve_of_a_quadratic_band():
    from model.params import Params

    params = Params.from_json(sim.ROOT / "tests/cases/model_tt.json")
    control = np.asarray(params.band_control)
    params.band_table[3] = list(3.2e9 + 2.5e9 * (control - 0.3) + 4e9 * (control - 0.3) ** 2)
    slope, curvature = loop.local_curve(params, 3, 0.32)
    assert slope == pytest.approx(2.5e9 + 8e9 * 0.02, rel=1e-9)
    assert curvature == pytest.approx(4e9, rel=1e-9)


def test_ctl_at_step_and_later():
    time = np.linspace(0, 100e-9, 1001)
    ctl = 0.3 + 0.3e6 * time
    before, after = loop.ctl_at_step(time, ctl, 40e-9)
    assert before == pytest.approx(0.312) and after == pytest.approx(0.318)
    with pytest.raises(measure.MeasureError):
        loop.ctl_at_step(time, ctl, 90e-9)


# model against the settling run
def model_settle(params, gain=1.0, error0=0.0):
    """A stand-in settling run: the model's own step response, with the pump current scaled by gain and the
    divider edge error0 off at the first edge after the release, which falls at one period."""
    from types import SimpleNamespace

    from model import loop as model_loop

    scaled = type(params)(**{**params.__dict__, "icp_up": [gain * value for value in params.icp_up],
                             "icp_down": [gain * value for value in params.icp_down]})
    band = 4
    vctrl = model_loop.lock_point(scaled, band, 8)
    step = loop.step_time(0.3e-9, loop.SETTLE_STEP)
    times, errors = model_loop.step_response(scaled, band, 6, 8, vctrl, loop.PHASE_STEP, step, step + 160 * T, error0)
    after = times > step
    return SimpleNamespace(times=times[after], errors=errors[after], step_time=step, step_size=loop.PHASE_STEP,
                           release_edge=T, release_error=error0)


def test_model_against_itself_gives_zero(monkeypatch):
    from model.params import Params

    monkeypatch.setenv("SIGNOFF_RSCALE", "1")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1")
    params = Params.from_json(sim.ROOT / "tests/cases/model_tt.json")
    error, parts, _ = loop.model_comparison(params, 4, 6, model_settle(params))
    assert error == pytest.approx(0, abs=1e-6)
    assert parts["model"] == pytest.approx(parts["transistors"])


def test_model_starts_with_the_error_left_at_the_release(monkeypatch):
    from model.params import Params

    monkeypatch.setenv("SIGNOFF_RSCALE", "1")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1")
    params = Params.from_json(sim.ROOT / "tests/cases/model_tt.json")
    settle = model_settle(params, error0=25e-12)
    error, parts, _ = loop.model_comparison(params, 4, 6, settle)
    assert error == pytest.approx(0, abs=1e-6)

    # the same run compared from a start at zero error differs
    settle.release_error = 0.0
    assert loop.model_comparison(params, 4, 6, settle)[0] > 1


def test_model_against_a_doubled_pump_fails(monkeypatch):
    from model.params import Params

    monkeypatch.setenv("SIGNOFF_RSCALE", "1")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1")
    params = Params.from_json(sim.ROOT / "tests/cases/model_tt.json")
    error, parts, _ = loop.model_comparison(params, 4, 6, model_settle(params, 2.0))
    assert error > 20
    assert parts["transistors"][0] > 1.5 * parts["model"][0]


def test_model_against_a_garbled_run_fails(monkeypatch):
    from model.params import Params

    monkeypatch.setenv("SIGNOFF_RSCALE", "1")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1")
    params = Params.from_json(sim.ROOT / "tests/cases/model_tt.json")
    settle = model_settle(params)
    settle.errors = settle.errors.copy()
    settle.errors[5] = np.nan
    with pytest.raises(sim.SimError):
        loop.model_comparison(params, 4, 6, settle)


# a stand-in for ngspice whose first run stalls and whose later runs finish; every run records its deck's options
STALL_ONCE = ('grep -h "^.options" "$2" >> options.txt; n=$(ls runs 2>/dev/null | wc -l); mkdir -p runs; '
              'touch runs/$n; if [ "$n" = 0 ]; then echo "doAnalyses: TRAN:  Timestep too small; time = 1e-9"; '
              'else echo 1 2 > out.dat; fi\n')


def test_a_deck_keeps_the_step_control_that_it_needed_once(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, STALL_ONCE)
    monkeypatch.setattr(loop, "KEEP_CONTROLS", ("fake deck\n.control\nrun\n.endc\n.end\n",))
    bench = loop.Loop(fake_corner(tmp_path))
    deck = "fake deck\n.control\nrun\n.endc\n.end\n"
    bench.run(deck, "first", {}, ["out.dat"])
    bench.run(deck, "second", {}, ["out.dat"])
    part = loop.Loop(fake_corner(tmp_path), floors=bench.floors)
    part.run(deck, "third", {}, ["out.dat"])
    assert (tmp_path / "options.txt").read_text().split("\n") == [".options trtol=1"] * 3 + [""]
    assert bench.runs == 2 and part.runs == 1


def test_other_decks_start_each_run_at_the_default_step_control(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, STALL_ONCE)
    bench = loop.Loop(fake_corner(tmp_path))
    deck = "another deck\n.control\nrun\n.endc\n.end\n"
    bench.run(deck, "first", {}, ["out.dat"])
    bench.run(deck, "second", {}, ["out.dat"])
    assert (tmp_path / "options.txt").read_text().split("\n") == [".options trtol=1", ""]
    assert bench.floors == {}


# settling deck's parameters
class Captured(Exception):
    pass


def settling_params(tmp_path):
    """The parameters that settling_run hands to its deck, caught before anything runs."""
    bench = loop.Loop(fake_corner(tmp_path))
    caught = {}

    def catch(path, name, params, stops, judge, keep):
        caught.update(path=path, params=params, stops=stops)
        raise Captured

    bench.run_in_blocks = catch
    calibration = loop.Calibration(5, 9, 0.31234, 2.61e9, 1.7e9, 6.1e6, 64.0, (3800, 20e-12, 1.1e-12))
    with pytest.raises(Captured):
        loop.settling_run(bench, calibration, 41.3e-12, 63.7e-12, 22.1e-12)
    return calibration, caught


def test_settling_deck_parameters_as_the_bench_sets_them(tmp_path):
    calibration, caught = settling_params(tmp_path)
    align = (41.3e-12 + 22.1e-12 - 63.7e-12) % T
    release = loop.release_time(align, loop.SETTLE_RELEASE)
    step = loop.step_time(align, loop.SETTLE_STEP)
    stops = [step + (loop.SETTLE_CYCLES + loop.SETTLE_BLOCK * block) * T for block in range(loop.SETTLE_BLOCKS + 1)]
    assert caught["path"] == "benches/loop_settle.sp"
    assert caught["stops"] == stops
    assert caught["params"] == loop.code_params("trim", 9, 4) | {
        "vctrl0": "0.31234", "f0": "3.2e+09", "k1": "2.61e+09", "k2": "1.7e+09", "v0": "0.31234", "n": 8,
        "delay": "4.13e-11", "t_align": f"{align:.6g}", "t_release": f"{release:.6g}", "t_step": f"{step:.6g}",
        "phase_step": "1e-10", "t_stop": f"{stops[-1] + T / 4:.6g}", "ctl0": "0.33"}


def test_settling_deck_takes_another_start_and_step_only_when_asked(tmp_path):
    calibration, caught = settling_params(tmp_path)
    timing = loop.settle_timing(41.3e-12, 63.7e-12, 22.1e-12)
    last = caught["stops"][-1]
    assert loop.settle_params(calibration, 41.3e-12, timing, last) == caught["params"]
    moved = loop.settle_params(calibration, 41.3e-12, timing, last, vctrl0=0.34985, phase_step=0.0)
    assert moved == caught["params"] | {"vctrl0": "0.34985", "phase_step": "0"}


def test_settling_deck_release_moves_only_when_asked():
    timing = loop.settle_timing(41.3e-12, 63.7e-12, 22.1e-12)
    align = timing[0]
    assert timing[1:] == (loop.release_time(align, loop.SETTLE_RELEASE), loop.step_time(align, loop.SETTLE_STEP))
    later = loop.settle_timing(41.3e-12, 63.7e-12, 22.1e-12, release_after=80e-9, step_after=90e-9)
    assert later[0] == align
    edge = later[1] + T / 2
    assert (edge - align) / T == pytest.approx(round((edge - align) / T)) and 80e-9 <= edge < 80e-9 + T
    assert later[2] == loop.step_time(align, 90e-9)
