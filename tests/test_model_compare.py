"""Known-answer tests of the model-against-transistors metric"""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from model import compare, loop
from model.params import Params

CASE = Path(__file__).parent / "cases/model_tt.json"
STEP = 100e-12
BAND, N, TRIM = 6, 8, 1


@pytest.fixture(scope="module")
def typical():
    return Params.from_json(CASE)


def response(params, trim=TRIM, step=STEP):
    vctrl = loop.lock_point(params, BAND, N)
    return loop.step_response(params, BAND, trim, N, vctrl, step, 15e-9, 600e-9)


def passives(params):
    return dict(r=params.r, c1=params.c1, c2=params.c2)


def test_identical_responses_give_zero(typical):
    time, error = response(typical)
    assert compare.model_error_pct(time, error, time, error.copy(), STEP, **passives(typical)) == 0.0


def test_zero_moved_alone_fails_in_both_orders(typical):
    print("C1 up 44 %, so the zero moves from 2.2 to 1.5 MHz, everything else kept")
    moved = dataclasses.replace(typical, c1=1.44 * typical.c1)
    nominal_time, nominal_error = response(typical)
    moved_time, moved_error = response(moved)

    # the crossovers alone stay close, as in the failing case of the plan review
    nominal = compare.features(nominal_time, nominal_error, STEP, **passives(typical))
    shifted = compare.features(moved_time, moved_error, STEP, **passives(typical))
    print(f"crossover {nominal[0] / 1e6:.2f} against {shifted[0] / 1e6:.2f} MHz, undershoot "
          f"{nominal[1]:.3f} against {shifted[1]:.3f}, settling {nominal[2] * 1e9:.0f} against {shifted[2] * 1e9:.0f} ns")
    assert shifted[0] == pytest.approx(nominal[0], rel=0.08)
    for a, b in (((moved_time, moved_error), (nominal_time, nominal_error)),
                 ((nominal_time, nominal_error), (moved_time, moved_error))):
        assert compare.model_error_pct(*a, *b, STEP, **passives(typical)) > 20


def test_doubled_gain_fails(typical):
    slow_time, slow_error = response(typical, trim=1)
    fast_time, fast_error = response(typical, trim=11)
    assert compare.model_error_pct(fast_time, fast_error, slow_time, slow_error, STEP, **passives(typical)) > 50


def test_static_offset_is_not_an_error(typical):
    time, error = response(typical)
    assert compare.model_error_pct(time, error + 3e-12, time, error, STEP, **passives(typical)) < 1e-6


@pytest.mark.parametrize("garble", ["empty", "nan", "text", "short", "unequal", "backwards"])
def test_missing_or_garbled_input_fails(typical, garble):
    time, error = response(typical)
    broken_time, broken_error = time.copy(), error.copy()
    if garble == "empty":
        broken_time, broken_error = [], []
    elif garble == "nan":
        broken_error[40] = np.nan
    elif garble == "text":
        broken_error = ["-1e-10"] * 3 + ["garbled"] * (len(error) - 3)
    elif garble == "short":
        broken_time, broken_error = time[:5], error[:5]
    elif garble == "unequal":
        broken_error = error[:-3]
    elif garble == "backwards":
        broken_time = time[::-1]
    with pytest.raises(compare.CompareError):
        compare.model_error_pct(broken_time, broken_error, time, error, STEP, **passives(typical))
    with pytest.raises(compare.CompareError):
        compare.model_error_pct(time, error, broken_time, broken_error, STEP, **passives(typical))


def test_record_that_begins_at_the_step_gives_the_same_figures(typical):
    time, error = response(typical)
    first = int(np.argmax(time > 15e-9))
    whole = compare.features(time, error, STEP, **passives(typical))
    assert compare.features(time[first:], error[first:], STEP, **passives(typical)) == pytest.approx(whole)


def test_record_without_the_step_fails(typical):
    time, error = response(typical, step=1e-15)
    with pytest.raises(compare.CompareError, match="step"):
        compare.model_error_pct(time, error, *response(typical), STEP, **passives(typical))


def test_step_of_the_wrong_sign_fails(typical):
    time, error = response(typical)
    with pytest.raises(compare.CompareError, match="step"):
        compare.model_error_pct(time, -error, time, error, STEP, **passives(typical))


def test_unsettled_record_fails(typical):
    time, error = response(typical)
    short = time < 60e-9
    with pytest.raises(compare.CompareError, match="settled"):
        compare.model_error_pct(time[short], error[short], time, error, STEP, **passives(typical))


def test_filter_defaults_follow_the_corner_scales():
    plain = compare.design_filter({})
    scaled = compare.design_filter({"SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "0.8"})
    assert scaled[0] == pytest.approx(1.2 * plain[0])
    assert scaled[1:] == pytest.approx((0.8 * plain[1], 0.8 * plain[2]))
