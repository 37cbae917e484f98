"""Known-answer tests of the waveform measurements."""

import math

import numpy as np
import pytest

from legpll import lock, measure


def square(frequency, delay=0.0, stop=20e-9, points=64, high=0.7):
    """A clock with straight 10 % edges, sampled finely."""
    time = np.linspace(0, stop, int(stop * frequency * points) + 1)
    phase = ((time - delay) * frequency) % 1.0
    value = np.clip((0.5 - np.abs(phase - 0.5)) * 10 * high, 0, high)
    return time, value


# edges
def test_crossings_find_the_rising_edge_time():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.crossings(time, value, 0.25) == pytest.approx([1.25])
    assert measure.crossings(time, value, 0.25, rising=False).size == 0


def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.5, rising=False) == pytest.approx([1.5])
    assert measure.crossings(time, value, 0.5).size == 0


def test_period_of_a_400_mhz_clock():
    time, value = square(400e6)
    edges = measure.crossings(time, value, 0.35)
    assert measure.period(edges) == pytest.approx(2.5e-9, rel=1e-4)
    assert measure.period(edges) != pytest.approx(1.25e-9, rel=0.1)


def test_offset_sign_follows_the_late_edge():
    time, ref = square(400e6)
    _, fb = square(400e6, delay=30e-12)
    ref_edges = measure.crossings(time, ref, 0.35)
    fb_edges = measure.crossings(time, fb, 0.35)
    assert np.mean(measure.edge_offsets(ref_edges, fb_edges)) == pytest.approx(30e-12, abs=0.5e-12)
    assert np.mean(measure.edge_offsets(fb_edges, ref_edges)) == pytest.approx(-30e-12, abs=0.5e-12)


# lock
def test_lock_state_sees_a_held_offset():
    reference = np.arange(100) * 2.5e-9
    locked, mean = measure.lock_state(reference, reference + 3e-12, 2.5e-9, 40, 20e-12, 2e-12)
    assert locked and mean == pytest.approx(3e-12)


def test_lock_state_refuses_a_drifting_offset():
    reference = np.arange(100) * 2.5e-9
    feedback = reference + np.linspace(0, 200e-12, 100)
    locked, _ = measure.lock_state(reference, feedback, 2.5e-9, 40, 20e-12, 2e-12)
    assert not locked


def test_lock_state_refuses_a_wrong_count():
    reference = np.arange(100) * 2.5e-9
    feedback = np.arange(200) * 1.25e-9
    locked, _ = measure.lock_state(reference, feedback, 2.5e-9, 40, 20e-12, 2e-12)
    assert not locked


def test_lock_state_needs_a_long_enough_record():
    with pytest.raises(measure.MeasureError):
        measure.lock_state(np.arange(10) * 2.5e-9, np.arange(10) * 2.5e-9, 2.5e-9, 40, 20e-12, 2e-12)


# spur
def test_first_harmonic_amplitude():
    time = np.linspace(0, 10e-9, 4001)
    value = 0.35 + 2e-3 * np.sin(2 * np.pi * 400e6 * time + 0.3) + 1e-3 * np.sin(2 * np.pi * 800e6 * time)
    assert measure.first_harmonic(time, value, 400e6) == pytest.approx(2e-3, rel=1e-3)
    assert measure.first_harmonic(time, value, 800e6) == pytest.approx(1e-3, rel=1e-3)


def test_spur_from_ripple():
    # 1 mV at 2 GHz/V over 400 MHz: beta 5e-3, spur 20 log10(2.5e-3) = -52.04 dBc
    assert measure.spur_dbc(1e-3, 2e9, 400e6) == pytest.approx(-52.04, abs=0.01)
    assert measure.spur_dbc(2e-3, 2e9, 400e6) == pytest.approx(-52.04 + 6.02, abs=0.01)


def test_spur_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(1e-3, 0, 400e6)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(0, 2e9, 400e6)


# phase margin
def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 11, 2000)
    s = 2j * np.pi * frequency
    gain = 1000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e7)))
    margin, unity = measure.phase_margin(frequency, gain)
    # solve the unity crossing on a fine grid
    w = np.logspace(6, 9, 200001) * 2 * np.pi
    exact = w[np.argmin(np.abs(np.abs(1000 / ((1 + 1j * w / (2 * np.pi * 1e4)) * (1 + 1j * w / (2 * np.pi * 1e7)))) - 1))]
    expected = 180 - math.degrees(math.atan(exact / (2 * np.pi * 1e4)) + math.atan(exact / (2 * np.pi * 1e7)))
    assert margin == pytest.approx(expected, abs=0.5)
    assert unity == pytest.approx(exact / 2 / np.pi, rel=0.01)


def test_phase_margin_sees_an_extra_lag():
    frequency = np.logspace(3, 11, 2000)
    s = 2j * np.pi * frequency
    plain = 1000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e7)))
    slower = plain / (1 + s / (2 * np.pi * 2e7))
    assert measure.phase_margin(frequency, slower)[0] < measure.phase_margin(frequency, plain)[0] - 15


def test_phase_margin_refuses_a_loop_that_never_crosses():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(100, 10 + 0j))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(100, 0.5 + 0j))


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(3, 11, 2000)
    s = 2j * np.pi * frequency
    gain = 1000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e7)))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -gain)


# mismatch
def test_mismatch_worst_in_either_order():
    assert measure.mismatch_pct([20e-6, 20e-6], [20e-6, 20.2e-6]) == pytest.approx(0.995, abs=0.01)
    assert measure.mismatch_pct([20e-6, 20.2e-6], [20e-6, 20e-6]) == pytest.approx(0.995, abs=0.01)
    assert measure.mismatch_pct([20.2e-6, 20e-6], [20e-6, 20e-6]) == pytest.approx(0.995, abs=0.01)


def test_mismatch_refuses_missing_or_signed_currents():
    with pytest.raises(measure.MeasureError):
        measure.mismatch_pct([], [])
    with pytest.raises(measure.MeasureError):
        measure.mismatch_pct([20e-6], [20e-6, 21e-6])
    with pytest.raises(measure.MeasureError):
        measure.mismatch_pct([20e-6], [-20e-6])


# bands
def test_band_overlap_of_even_bands():
    # 5 % steps and 10 % spans: each pair shares half a span
    low = 3.0 * 1.05 ** np.arange(4)
    high = low * 1.10
    assert measure.band_overlap_pct(low, high) == pytest.approx(100 * (1.10 - 1.05) / 0.10, rel=1e-6)


def test_band_overlap_finds_the_worst_pair_in_either_order():
    low = np.array([3.0, 3.15, 3.40, 3.57])
    high = low * 1.10
    worst = measure.band_overlap_pct(low, high)
    assert worst == measure.band_overlap_pct(low[::-1], high[::-1])
    # the pair 3.15 and 3.40 GHz shares 65 MHz of a 315 MHz span
    assert worst == pytest.approx(100 * (3.15 * 1.10 - 3.40) / (3.15 * 0.10), rel=1e-6)


def test_band_overlap_refuses_a_falling_band():
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([3.0, 3.2], [2.9, 3.5])


# quadrature
def four_phases(period, shifts):
    base = np.arange(20) * period
    return [base + period * k / 4 + shift for k, shift in enumerate(shifts)]


@pytest.mark.parametrize("late", range(4))
def test_quad_error_sees_one_late_output(late):
    period = 312.5e-12
    shifts = [0.0] * 4
    shifts[late] = 6e-12
    assert measure.quad_error(four_phases(period, shifts), period) == pytest.approx(6e-12, abs=1e-15)


@pytest.mark.parametrize("late", range(4))
def test_quad_spacings_sign_the_spacings_around_a_late_output(late):
    period = 312.5e-12
    shifts = [0.0] * 4
    shifts[late] = 6e-12
    errors = measure.quad_spacings(four_phases(period, shifts), period)
    print(errors)
    expected = np.zeros(4)
    expected[(late - 1) % 4] = 6e-12
    expected[late] = -6e-12
    assert errors == pytest.approx(expected, abs=1e-15)


def test_quad_error_of_exact_quadrature_is_zero():
    period = 312.5e-12
    assert measure.quad_error(four_phases(period, [0] * 4), period) == pytest.approx(0, abs=1e-15)


def test_quad_error_refuses_missing_phases():
    with pytest.raises(measure.MeasureError):
        measure.quad_error(four_phases(312.5e-12, [0] * 4)[:3], 312.5e-12)


# garbled input
def test_measurements_refuse_garbled_waveforms():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([2, 1, 0], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.first_harmonic([0, 1e-10], [0, 1], 400e6)


# settled tail
CYCLE = 2.5e-9
TAIL_TIMES = 300e-9 + CYCLE * np.arange(64)


def exponential_tail(remainder, final=-3e-12, tau=64e-9):
    """A pure exponential that has exactly `remainder` left to go at its last point."""
    return final + remainder * np.exp((TAIL_TIMES[-1] - TAIL_TIMES) / tau)


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_with_2_ps_to_go_is_not_settled(sign):
    tail = lock.fit_tail(TAIL_TIMES, exponential_tail(sign * 2e-12))
    assert not tail.settled
    assert tail.remainder == pytest.approx(2e-12, rel=0.01)
    assert tail.final == pytest.approx(-3e-12, abs=0.01e-12)
    assert tail.rate == pytest.approx(1 / 64e-9, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_with_half_a_ps_to_go_is_settled(sign):
    tail = lock.fit_tail(TAIL_TIMES, exponential_tail(sign * 0.5e-12))
    assert tail.settled and not tail.still
    assert tail.remainder == pytest.approx(0.5e-12, rel=0.01)


def test_damped_tail_gives_its_envelope_as_what_is_left():
    span = TAIL_TIMES - TAIL_TIMES[-1]
    errors = 1e-12 + 0.7e-12 * np.exp(-span / 40e-9) * np.cos(2 * np.pi * span / 60e-9)
    tail = lock.fit_tail(TAIL_TIMES, errors)
    assert tail.model == "damped" and tail.settled
    assert tail.remainder == pytest.approx(0.7e-12, rel=0.01)
    assert tail.omega == pytest.approx(2 * np.pi / 60e-9, rel=0.01)
    errors = 1e-12 + 1.4e-12 * np.exp(-span / 40e-9) * np.cos(2 * np.pi * span / 60e-9)
    assert not lock.fit_tail(TAIL_TIMES, errors).settled


def test_tail_that_ramps_is_not_settled():
    tail = lock.fit_tail(TAIL_TIMES, np.linspace(0, 5e-12, TAIL_TIMES.size))
    assert not tail.settled and tail.reason == "no decay over the window"


def test_tail_that_grows_is_not_settled():
    span = TAIL_TIMES - TAIL_TIMES[-1]
    errors = 0.5e-12 * np.exp(span / 60e-9) * np.cos(2 * np.pi * span / 30e-9)
    assert not lock.fit_tail(TAIL_TIMES, errors).settled


def test_tail_fit_in_both_orders():
    """The decaying tail settles, the same values in reverse order grow away and do not."""
    errors = exponential_tail(0.5e-12, final=0, tau=30e-9) + 0.4e-12
    assert lock.fit_tail(TAIL_TIMES, errors).settled
    assert not lock.fit_tail(TAIL_TIMES, errors[::-1]).settled


def test_still_tail_is_settled():
    noise = np.random.default_rng(7).standard_normal(TAIL_TIMES.size)
    tail = lock.fit_tail(TAIL_TIMES, 2e-12 + 0.01e-12 * noise)
    assert tail.still and tail.settled and tail.remainder < 0.1e-12


def test_tail_fit_refuses_missing_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        lock.fit_tail([], [])
    with pytest.raises(measure.MeasureError):
        lock.fit_tail(TAIL_TIMES[:8], exponential_tail(1e-12)[:8])
    with pytest.raises(measure.MeasureError):
        lock.fit_tail(TAIL_TIMES, exponential_tail(1e-12)[:-1])
    errors = exponential_tail(1e-12)
    errors[10] = float("nan")
    with pytest.raises(measure.MeasureError):
        lock.fit_tail(TAIL_TIMES, errors)
    with pytest.raises(measure.MeasureError):
        lock.fit_tail(TAIL_TIMES[::-1], exponential_tail(1e-12))


# slips and flags
def test_phase_errors_are_feedback_less_reference():
    reference = np.arange(20) * CYCLE
    times, errors = lock.phase_errors(reference, reference + 4e-12, start=10e-9)
    assert times[0] == pytest.approx(12.5e-9)
    assert errors == pytest.approx(np.full(15, 4e-12))
    with pytest.raises(measure.MeasureError):
        lock.phase_errors(reference, reference, start=1e-6)


def test_slips_count_a_missing_and_an_extra_feedback_edge():
    reference = np.arange(40) * CYCLE
    assert lock.slips(reference, reference + 5e-12, CYCLE) == 0
    assert lock.slips(reference, np.delete(reference, 20), CYCLE) == 1
    assert lock.slips(reference, np.sort(np.append(reference, 30.2 * CYCLE)), CYCLE) == 1
    assert lock.slips(reference, np.delete(reference, 5), CYCLE, start=10 * CYCLE) == 0
    with pytest.raises(measure.MeasureError):
        lock.slips(reference, np.array([0, float("nan")]), CYCLE)


def flag_record(raised_at=None, cycles=60):
    time = np.linspace(0, cycles * CYCLE, cycles * 50 + 1)
    flag = np.zeros_like(time)
    if raised_at is not None:
        flag[(time > raised_at) & (time < raised_at + CYCLE)] = 0.7
    return time, flag, np.arange(cycles) * CYCLE


def test_flags_quiet_over_the_last_32_cycles():
    time, flag, reference = flag_record()
    assert lock.flags_quiet(time, flag, flag, reference, CYCLE, 0.7)
    time, raised, reference = flag_record(raised_at=50 * CYCLE)
    assert not lock.flags_quiet(time, raised, flag, reference, CYCLE, 0.7)
    assert not lock.flags_quiet(time, flag, raised, reference, CYCLE, 0.7)
    time, early_raised, reference = flag_record(raised_at=10 * CYCLE)
    assert lock.flags_quiet(time, early_raised, flag, reference, CYCLE, 0.7)


def test_flags_need_32_cycles():
    time, flag, reference = flag_record(cycles=20)
    with pytest.raises(measure.MeasureError):
        lock.flags_quiet(time, flag, flag, reference, CYCLE, 0.7)
