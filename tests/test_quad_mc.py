"""The quadrature mismatch run's spacings and worst draw"""

import numpy as np
import pytest

from benches import quad_mc
from legpll import measure

PERIOD = 1 / 3.2e9


def outputs(shifts, stop=3e-9, step=1e-12, vdd=0.7):
    """ck0 to ck270 as trapezoids with 20 ps edges, each shifted late by its own amount."""
    time = np.arange(0, stop, step)
    phases = []
    for index, shift in enumerate(shifts):
        phase = ((time - index * PERIOD / 4 - shift) / PERIOD) % 1.0
        rising = np.clip(phase * PERIOD / 20e-12, 0, 1)
        falling = np.clip((phase - 0.5) * PERIOD / 20e-12, 0, 1)
        phases.append(vdd * (rising - falling))
    return time, phases


@pytest.mark.parametrize("late", range(4))
def test_one_late_output_lengthens_the_spacing_before_it(late):
    shifts = [0.0] * 4
    shifts[late] = 2e-12
    ring_period, errors = quad_mc.seed_spacings(*outputs(shifts), 0.7)
    print(f"{1e-9 / ring_period:.4f} GHz, " + ", ".join(f"{1e12 * error:+.4f}" for error in errors) + " ps")
    assert ring_period == pytest.approx(PERIOD, rel=1e-6)
    expected = np.zeros(4)
    expected[(late - 1) % 4] = 2e-12
    expected[late] = -2e-12
    assert errors == pytest.approx(expected, abs=2e-15)


def test_edges_before_settling_are_not_read():
    time, phases = outputs([0.0, 1e-12, 0.0, 0.0])
    early = time < quad_mc.SETTLE
    phases[1] = np.where(early, np.roll(phases[1], 30), phases[1])
    _, errors = quad_mc.seed_spacings(time, phases, 0.7)
    assert errors == pytest.approx([1e-12, -1e-12, 0, 0], abs=2e-15)


def test_a_missing_or_garbled_output_fails():
    time, phases = outputs([0.0] * 4)
    with pytest.raises(measure.MeasureError):
        quad_mc.seed_spacings(time, [phases[0], np.zeros_like(time), phases[2], phases[3]], 0.7)
    phases[2][100] = np.nan
    with pytest.raises(measure.MeasureError):
        quad_mc.seed_spacings(time, phases, 0.7)


@pytest.mark.parametrize("order", [("mc01", "mc02"), ("mc02", "mc01")])
def test_worst_seed_is_found_in_either_order(order):
    spacings = {"mc01": np.array([1.5e-12, -0.5e-12, 0.2e-12, -1.2e-12]),
                "mc02": np.array([0.3e-12, 0.4e-12, -2.5e-12, 1.8e-12])}
    worst, worst_seed, spread = quad_mc.summary(spacings, list(order))
    print(worst, worst_seed, spread)
    assert worst_seed == "mc02"
    assert worst == pytest.approx({"mc01": 1.5e-12, "mc02": 2.5e-12})
    assert spread == pytest.approx(np.std(np.concatenate([spacings["mc01"], spacings["mc02"]]), ddof=1))
