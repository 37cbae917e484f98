"""The cal bench's burst and edge arithmetic."""

import re
import sys

import numpy as np
import pytest

from legpll import div_measure, sim

from fakes import fake_corner

sys.path.insert(0, str(sim.ROOT / "benches"))
import cal  # noqa: E402


def source_edges(pulses, freq, idle):
    """Rising edges of an ideal tap from the deck's pulse source."""
    return cal.source_start(freq, idle) + idle * 0.5 / freq + np.arange(pulses) / freq


@pytest.mark.parametrize("count, idle", [(0b00010101010, 0), (0b00001010101, 1)])
def test_burst_puts_the_chosen_count_in_the_window(count, idle):
    pulses = cal.pulses_for(count, 2.0e9)
    assert pulses == count + 6
    edges = source_edges(pulses, 2.0e9, idle)
    on, off = cal.RISE + 25e-12, cal.RISE + 240e-9 + 25e-12
    assert div_measure.window_count(edges, on, off, cal.GUARD) == (count, count)


def test_a_tap_resting_high_rises_with_one_resting_low():
    assert cal.source_start(2.0e9, 1) == pytest.approx(cal.START - 0.25e-9)
    assert cal.source_start(2.0e9, 0) == cal.START
    low, high = source_edges(20, 2.0e9, 0), source_edges(20, 2.0e9, 1)
    assert np.allclose(low, high)


def test_burst_counts_the_edges_before_the_window():
    assert cal.pulses_for(5, 2.0e9, rise=cal.START + 0.1e-9) == 6
    assert cal.pulses_for(5, 4.0e9, rise=cal.START + 1.1e-9) == 10
    assert cal.pulses_for(5, 2.0e9, rise=cal.START - 1e-9) == 5


def test_tap_edges_run_from_the_third_to_the_last():
    edges = cal.tap_edges(2.2e-9, 2.7e-9, 2.2e-9 + 9 * 0.5e-9, 2.0e9)
    assert len(edges) == 10
    assert edges[-1] == pytest.approx(6.7e-9)


def test_tap_edges_refuse_a_wrong_period_or_a_stray_last_edge():
    with pytest.raises(sim.SimError, match="period"):
        cal.tap_edges(2.2e-9, 2.7e-9, 6.7e-9, 4.0e9)
    with pytest.raises(sim.SimError, match="periods after"):
        cal.tap_edges(2.2e-9, 2.7e-9, 6.95e-9, 2.0e9)
    with pytest.raises(sim.SimError, match="period"):
        cal.tap_edges(2.7e-9, 2.2e-9, 6.7e-9, 2.0e9)


def test_a_missing_measurement_fails():
    log = "tap_first = 2.2e-09\ntap_next = failed\n"
    assert cal.measured(log, "tap_first") == pytest.approx(2.2e-9)
    with pytest.raises(sim.SimError):
        cal.measured(log, "tap_next")
    with pytest.raises(sim.SimError):
        cal.measured(log, "tap_last")


def test_tap_edges_keep_to_the_source_period_over_a_long_burst():
    # crossings measured in the hold run at tt, where the third and fourth edges lie 499.80 ps apart
    edges = cal.tap_edges(2.22467e-9, 2.72447e-9, 90.7245e-9, 2.0e9)
    assert len(edges) == 178
    assert edges[-1] == pytest.approx(90.7245e-9, abs=1e-12)


def test_bench_runs_every_window_and_fails_if_one_failed(tmp_path, monkeypatch):
    ran = []

    def count_at(corner, figure, *args):
        ran.append(figure)
        if figure == "count_hold_high":
            raise sim.SimError("timestep too small")
        return 170, 0

    monkeypatch.setattr(cal, "count_at", count_at)
    with pytest.raises(sim.SimError, match="count_hold_high failed"):
        cal.measure_bench(fake_corner(tmp_path))
    assert sorted(ran) == sorted(run[0] for run in cal.RUNS)


def test_bench_reports_the_worst_error(tmp_path, monkeypatch):
    errors = {"count_hold_low": 0, "count_hold_high": 2, "count_hi": 1}
    monkeypatch.setattr(cal, "count_at", lambda corner, figure, *args: (100, errors[figure]))
    assert cal.measure_bench(fake_corner(tmp_path))["count_error"] == 2
    errors = {"count_hold_low": 2, "count_hold_high": 0, "count_hi": 1}
    assert cal.measure_bench(fake_corner(tmp_path))["count_error"] == 2


def test_held_state_keeps_the_circuit_nodes(tmp_path):
    print("a wrnodev file with counter, driver, source and internal nodes")
    (tmp_path / "cal.ic").write_text(
        "* Intermediate Transient Solution\n* Recorded at simulation time: 9.27e-08\n"
        ".ic v(vdd) = 0.7\n.ic v(source) = 0\n.ic v(xcount.xb0.m) = 0.699998\n"
        ".ic v(xcount.n1#int) = 0.3\n.ic v(q0) = 9.6e-07\n.ic v(xtap.mid) = 0.7\n")
    lines = cal.held_state(tmp_path / "cal.ic").split("\n")
    assert lines == [".ic v(xcount.xb0.m)=0.699998", ".ic v(q0)=9.6e-07", ".ic v(xtap.mid)=0.7"]


@pytest.mark.parametrize("text", [
    "",
    ".ic v(vdd) = 0.7\n.ic v(q0) = 0.7\n",
    ".ic v(xcount.xb0.m) = nan\n",
    ".ic v(xcount.xb0.m) = 0.7x\n",
])
def test_held_state_refuses_a_file_without_the_counter_or_with_a_garbled_value(tmp_path, text):
    (tmp_path / "cal.ic").write_text(text)
    with pytest.raises(sim.SimError):
        cal.held_state(tmp_path / "cal.ic")


def test_held_state_of_a_missing_file_fails(tmp_path):
    with pytest.raises(sim.SimError, match="can't be read"):
        cal.held_state(tmp_path / "cal.ic")


def test_the_close_reads_every_bit_at_the_read_time():
    lines = cal.read_lines(0.7, 6e-9).split("\n")
    assert lines[0] == ".meas tran en_off when v(en)=0.35 fall=last"
    assert lines[1] == ".meas tran level10 find v(q10) at=6e-09"
    assert lines[-1] == ".meas tran level0 find v(q0) at=6e-09"
    assert len(lines) == 12
    control = cal.read_lines(0.7, 6e-9, "meas").split("\n")
    assert control == [line[1:] for line in lines]


def test_edges_are_measured_from_the_source_start_at_half_the_supply():
    lines = cal.edge_lines(0.665, 1.45e-9).split("\n")
    assert lines == ["meas tran tap_first when v(tap)=0.3325 rise=3 td=1.45e-09",
                     "meas tran tap_next when v(tap)=0.3325 rise=4 td=1.45e-09",
                     "meas tran tap_last when v(tap)=0.3325 rise=last td=1.45e-09",
                     "meas tran en_on when v(en)=0.3325 rise=2"]


def test_step_controls_only_tighten_after_a_stall():
    print("each rung of the ladder against the one before it")
    rungs = [cal.step_params(controls) for controls in cal.STEP_CONTROLS]
    assert rungs[0] == {"tight": "1e-15", "loose": "3e-15"}
    assert float(rungs[0]["loose"]) > float(rungs[0]["tight"])
    for before, after in zip(rungs, rungs[1:]):
        assert float(after["tight"]) <= float(before["tight"])
        assert float(after["loose"]) <= float(before["loose"])
        assert float(after.get("trtol", 7)) <= float(before.get("trtol", 7))
    assert rungs[-1]["trtol"] == "1"


@pytest.mark.parametrize("controls", ["tight=", "=1e-15", "tight 1e-15"])
def test_a_garbled_step_control_fails(controls):
    with pytest.raises(sim.SimError, match="name=value"):
        cal.step_params(controls)


def counter_params(**times):
    params = {"freq": "2e+09", "start": "1.7e-09", "pulses": 100, "idle": 0, "rise": "4.5e-09", "fall": "2.445e-07",
              "tmax": "2e-11", "loosen": "5.5e-09", "tighten": "2.435e-07", "stop": "2.496e-07"}
    return params | {name: f"{value:.6g}" for name, value in times.items()}


@pytest.mark.parametrize("times", [{"loosen": 250e-9}, {"tighten": 5e-9}, {"tighten": 250e-9},
                                   {"tighten": 249.6e-9}])
def test_a_tolerance_schedule_out_of_order_fails(tmp_path, monkeypatch, times):
    print(f"schedule {times}, which a resume would run again from the start")
    monkeypatch.setattr(cal.sim, "run", lambda *args, **kwargs: pytest.fail("no run expected"))
    with pytest.raises(sim.SimError, match="in that order"):
        cal.run_counter(fake_corner(tmp_path), "late", counter_params(**times), "meas tran x find v(q0) at=1n")


def test_a_stalled_counter_run_is_repeated_with_tighter_controls(tmp_path, monkeypatch):
    decks = []

    def run(corner, deck, name, params=None, outputs=(), extra="", retries=()):
        decks.append(sim.deck_text(deck, params, extra))
        if len(decks) < 3:
            raise sim.SimError(f"{name} at tt failed (exit 0): doAnalyses: TRAN:  Timestep too small; time = 5.6e-09")
        return "tap_first = 2.7e-09\n"

    monkeypatch.setattr(cal.sim, "run", run)
    log = cal.run_counter(fake_corner(tmp_path), "burst", counter_params(), cal.edge_lines(0.7, 1.7e-9))
    assert cal.measured(log, "tap_first") == pytest.approx(2.7e-9)
    print("the deck's step controls in each of the three runs")
    params = [dict(re.findall(r"(?m)^\.param (tight|loose|trtol)=(\S+)$", deck)) for deck in decks]
    assert params == [{"tight": "1e-15", "loose": "3e-15", "trtol": "7"},
                      {"tight": "1e-15", "loose": "1e-15", "trtol": "7"},
                      {"tight": "1e-16", "loose": "1e-16", "trtol": "7"}]
    assert ".param loosen=5.5e-09" in decks[0] and ".param tighten=2.435e-07" in decks[0]
    assert decks[0].endswith(".control\n" + cal.edge_lines(0.7, 1.7e-9) + "\n.endc\n.end")
    assert "\n.meas" not in decks[0]


def test_a_counter_run_that_fails_otherwise_is_not_repeated(tmp_path, monkeypatch):
    runs = []

    def run(corner, deck, name, **kwargs):
        runs.append(name)
        raise sim.SimError(f"{name} at tt failed (exit 0): Error: measure  en_on  when(WHEN) : out of interval")

    monkeypatch.setattr(cal.sim, "run", run)
    with pytest.raises(sim.SimError, match="out of interval"):
        cal.run_counter(fake_corner(tmp_path), "burst", counter_params(), cal.edge_lines(0.7, 1.7e-9))
    assert runs == ["burst"]


def test_a_running_tap_is_counted_in_one_run(tmp_path, monkeypatch):
    print("count_hi at tt: window 4.5 to 24.5 ns, tap edges 22 ps after the source's")
    corner = fake_corner(tmp_path)
    freq, period = 5.5e9, 1 / 5.5e9
    third = cal.START + 2 * period + 22e-12
    last = third + 150 * period
    on, off = cal.RISE + 33e-12, cal.RISE + 20e-9 + 33e-12
    fewest, most = div_measure.window_count(third + period * np.arange(151), on, off, cal.GUARD)
    assert (fewest, most) == (108, 112)
    runs = []

    def run(corner, deck, name, params=None, outputs=(), extra="", retries=()):
        runs.append((deck, name, sim.deck_text(deck, params, extra)))
        bits = [0.7 * int(bit) for bit in f"{code:011b}"]
        levels = "\n".join(f"level{10 - index} = {level}" for index, level in enumerate(bits))
        return (f"tap_first = {third}\ntap_next = {third + period}\ntap_last = {last}\n"
                f"en_on = {on}\nen_off = {off}\n{levels}\n")

    monkeypatch.setattr(cal.sim, "run", run)
    for code, error in [(110, 0), (108, 0), (107, 1), (114, 2)]:
        assert cal.count_at(corner, "count_hi", freq, None, 0, 20e-9) == (code, error)
    deck, name, text = runs[0]
    assert (deck, name) == ("benches/cal.sp", "count_hi")
    assert ".param loosen=5.5e-09" in text and ".param tighten=2.35e-08" in text
    assert ".param stop=2.96e-08" in text
    assert "meas tran level0 find v(q0) at=2.95e-08" in text


def test_a_stopped_tap_runs_as_burst_hold_and_close(tmp_path, monkeypatch):
    print("count_hold_low's window: burst to 2 ns past the last pulse, hold at 1 ns, close from 1 ns before en falls")
    corner = fake_corner(tmp_path)
    runs = []

    def run(corner, deck, name, outputs=(), retries=(), params=None, extra=""):
        runs.append((deck, name, params, extra))
        (corner.folder / "cal.ic").write_text(f".ic v(xcount.n{len(runs)}) = 0.7\n.ic v(vdd) = 0.7\n")
        return f"{name} log"

    monkeypatch.setattr(cal.sim, "run", run)
    fall, read = cal.RISE + 240e-9, cal.RISE + 245e-9
    params = {"tmax": "2e-11", "loosen": f"{cal.RISE + cal.LOOSEN_LAG:.6g}"}
    burst, closed, shift = cal.held_count(corner, "low", 2.0e9, 179, 0, params, fall, read)
    assert (burst, closed) == ("low_burst log", "low_close log")
    assert shift == pytest.approx(fall - 1e-9)

    (burst_deck, _, burst_params, burst_extra), (hold_deck, _, hold, hold_extra), (_, _, close, close_extra) = runs
    assert burst_deck == "benches/cal.sp" and hold_deck == "benches/cal_hold.sp"
    assert float(burst_params["stop"]) == pytest.approx(cal.START + 179 * 0.5e-9 + 2e-9)
    assert float(burst_params["tighten"]) == pytest.approx(cal.START + 179 * 0.5e-9)
    assert burst_params["loose"] == "3e-15" and burst_params["tight"] == "1e-15"
    assert burst_extra == ".control\n" + cal.edge_lines(0.7, cal.START) + "\n.endc"
    assert float(hold["stop"]) == pytest.approx(fall - 1e-9 - float(burst_params["stop"]))
    assert float(hold["fall"]) > float(hold["stop"]) and hold["tmax"] == "1e-09"
    assert hold_extra == ".ic v(xcount.n1)=0.7"
    assert float(close["fall"]) == pytest.approx(1e-9) and close["tmax"] == "2e-11"
    assert float(close["stop"]) == pytest.approx(6.1e-9)
    assert close_extra.startswith(".ic v(xcount.n2)=0.7\n.meas tran en_off")
    assert close_extra.endswith("level0 find v(q0) at=6e-09")


def test_a_burst_that_ends_too_late_for_a_hold_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cal.sim, "run", lambda *args, **kwargs: pytest.fail("no run expected"))
    with pytest.raises(sim.SimError, match="too late"):
        cal.held_count(fake_corner(tmp_path), "late", 2.0e9, 179, 0, {"tmax": "2e-11", "loosen": "5.5e-09"},
                       90e-9, 95e-9)
