"""Pull-in counts"""

import sys

import numpy as np
import pytest

from legpll import sim
from model import loop as model_loop
from model.params import Params

sys.path.insert(0, str(sim.ROOT / "scripts"))
import pull_in  # noqa: E402

T = pull_in.T_REF
TYPICAL = sim.ROOT / "tests/cases/model_tt.json"


def edges(count, start=T):
    return start + T * np.arange(count)


# slips and flags a cycle
def test_a_missing_or_extra_divider_edge_is_a_slip():
    reference = edges(6)
    feedback = reference + 20e-12
    assert not pull_in.slipped_cycles(reference, feedback).any()
    print("edge 3 lost, then a second edge beside edge 5")
    feedback = np.sort(np.concatenate([np.delete(feedback, 2), [reference[4] + 0.3 * T]]))
    assert pull_in.slipped_cycles(reference, feedback).tolist() == [False, False, True, False, True, False]


def test_flags_are_read_half_a_period_after_each_edge():
    reference = edges(4)
    time = np.linspace(0, 6 * T, 6001)
    early = np.where((time > 1.9 * T) & (time < 2.7 * T), 0.7, 0.0)
    late = np.where(time > 4.4 * T, 0.2, 0.0)
    print("early up over the second sample, late at 29 % of vdd over the fourth")
    assert pull_in.raised_cycles(time, early, late, reference, 0.7).tolist() == [False, True, False, True]


def test_quiet_count_needs_32_cycles_running():
    raised = np.zeros(80, dtype=bool)
    raised[[5, 30]] = True
    assert pull_in.quiet_count(raised) == 63
    assert pull_in.quiet_count(raised[:62]) is None
    assert pull_in.quiet_count(np.zeros(32, dtype=bool)) == 32


# the lock rule
def ringing(count, slip_at=(), raised_until=0, decay=40e-9):
    times = edges(count)
    errors = 200e-12 * np.exp(-times / decay) * np.cos(2 * np.pi * 4e6 * times) + 3e-12
    slipped = np.zeros(count, dtype=bool)
    slipped[list(slip_at)] = True
    raised = np.arange(count) < raised_until
    return times, errors, slipped, raised


def test_lock_waits_for_the_tail_the_slips_and_the_flags():
    times, errors, slipped, raised = ringing(160)
    free = pull_in.scan(pull_in.Verdict(), times, errors, slipped, raised)
    print(f"a ringing tail alone locks at cycle {free.locked}")
    assert free.locked is not None and free.tail.settled and free.locked > pull_in.TAIL_CYCLES
    slip_at = free.locked - 11
    times, errors, slipped, raised = ringing(160, slip_at=[slip_at])
    slip = pull_in.scan(pull_in.Verdict(), times, errors, slipped, raised)
    assert slip.locked == slip_at + 1 + pull_in.TAIL_CYCLES and slip.slips == 1
    times, errors, slipped, raised = ringing(160, raised_until=100)
    flags = pull_in.scan(pull_in.Verdict(), times, errors, slipped, raised)
    assert flags.locked == 100 + pull_in.FLAG_CYCLES and flags.quiet == 132


def test_a_record_judged_in_blocks_locks_where_it_does_whole():
    times, errors, slipped, raised = ringing(200)
    whole = pull_in.scan(pull_in.Verdict(), times, errors, slipped, raised)
    verdict = pull_in.Verdict()
    for end in range(70, 201, 16):
        pull_in.scan(verdict, times[:end], errors[:end], slipped[:end], raised[:end])
        if verdict.locked:
            break
    assert verdict.locked == whole.locked


def test_no_lock_in_a_record_that_keeps_ringing():
    times, errors, slipped, raised = ringing(80, decay=1e-6)
    verdict = pull_in.scan(pull_in.Verdict(), times, errors, slipped, raised)
    assert verdict.locked is None and verdict.cycles == 80
    assert pull_in.count_cell(verdict) == "none in 80"


def test_scan_refuses_unpaired_records():
    times, errors, slipped, raised = ringing(100)
    with pytest.raises(pull_in.PullInError):
        pull_in.scan(pull_in.Verdict(), times, errors[:-1], slipped, raised)


# the model's run
def test_model_at_its_lock_point_locks_as_soon_as_the_rule_can_judge(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RSCALE", "1")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1")
    params = Params.from_json(TYPICAL)
    vctrl = model_loop.lock_point(params, 4, 8)
    verdict, _ = pull_in.model_pull_in(params, 4, 6, vctrl, 0.0, cycles=100)
    assert verdict.locked == pull_in.TAIL_CYCLES and verdict.quiet == pull_in.FLAG_CYCLES and verdict.slips == 0


def test_model_from_the_tap_pulls_in_to_its_lock_point(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RSCALE", "1")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1")
    params = Params.from_json(TYPICAL)
    verdict, vctrl = pull_in.model_pull_in(params, 4, 6, params.tap_volts[1], 0.0)
    print(f"band 4 from {params.tap_volts[1]:.4f} V: locked at cycle {verdict.locked}, 32 quiet at {verdict.quiet}")
    assert pull_in.TAIL_CYCLES < verdict.locked < pull_in.MAX_CYCLES
    assert verdict.quiet < verdict.locked
    assert vctrl[-1] == pytest.approx(model_loop.lock_point(params, 4, 8), abs=1e-4)


# the document
def test_rows_round_trip_and_replace_their_own_corner_and_tree():
    verdict = pull_in.Verdict(cycles=160, locked=120, quiet=70)
    row = pull_in.result_row("tt", "abc1234", (4, 6), 0.3498, 0.3547, verdict, verdict, (0.31, 0.35, 0.33), 900.0,
                             None)
    assert row[8] == "1.00" and row[11] == "0.3300" and row[-1] == "locked in both"
    failed = pull_in.result_row("tt", "def5678", None, None, None, None, None, None, 20.0, "fit: no | operating point")
    assert failed[6] == "not run" and failed[-1] == "failed: fit: no / operating point"
    text = pull_in.render([row, failed])
    assert text.startswith(pull_in.TITLE) and pull_in.table_rows(text) == [row, failed]
    again = pull_in.result_row("tt", "abc1234", (4, 6), 0.3498, 0.3547, verdict, None, None, 2000.0, "model: lost")
    assert pull_in.merged([row, failed], again) == [again, failed]
    assert "over the" in again[-1]
    assert pull_in.merged([row], failed) == [row, failed]
