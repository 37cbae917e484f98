"""Known-answer tests of the model's analog side"""

import dataclasses
import math
import time

import pytest

from model import analog
from model.analog import AnalogSide, Filter
from test_model_params import CONTROL, typical

FREF = 400e6
PERIOD = 1 / FREF


def flat(frequency, **changes):
    """A set whose every band runs at one frequency whatever vctrl, with the bias up at once."""
    changes = {"bias_settle_s": 0.0} | changes
    return typical(band_table=[[frequency] * len(CONTROL)] * 16, **changes)


def pins(**changes):
    values = dict(pd=0, hold=1, pre=1, psel=1, band=8, trim=8, nsel=0, calen=0, ldsel=1)
    values.update(changes)
    return values


def euler(vctrl, plate, current, span, r=3.6e3, c1=20e-12, c2=1.5e-12, tap=None, tap_c1=800.0, tap_vctrl=6500.0):
    steps = 200000
    dt = span / steps
    for _ in range(steps):
        through = (vctrl - plate) / r
        into_vctrl = current - through
        into_plate = through
        if tap is not None:
            into_vctrl -= (vctrl - tap) / tap_vctrl
            into_plate -= (plate - tap) / tap_c1
        vctrl += dt * into_vctrl / c2
        plate += dt * into_plate / c1
    return vctrl, plate


def test_filter_pulse_gives_hand_values_and_keeps_its_charge():
    print("10 uA for 1 ns into 3.6 k, 20 pF, 1.5 pF")
    network = Filter(3.6e3, 20e-12, 1.5e-12, 800.0, 6500.0)
    path = network.free(0.0, 0.0, 10e-6)
    vctrl, plate = path.value(path.vctrl, 1e-9), path.value(path.plate, 1e-9)

    # by hand: tau 5.023 ns, R C1 I / (C1 + C2) = 33.49 mV
    assert vctrl == pytest.approx(6.0876e-3, rel=1e-3)
    assert plate == pytest.approx(0.04342e-3, rel=2e-3)
    assert (vctrl, plate) == pytest.approx(euler(0.0, 0.0, 10e-6, 1e-9), rel=1e-3)

    # 10 fC shared over 21.5 pF once settled
    rest = network.free(vctrl, plate, 0.0)
    settled = 10e-15 / 21.5e-12
    assert rest.value(rest.vctrl, 1e-6) == pytest.approx(settled, rel=1e-9)
    assert rest.value(rest.plate, 1e-6) == pytest.approx(settled, rel=1e-9)


def test_preset_pulls_both_plates_to_the_tap_through_its_resistance():
    network = Filter(3.6e3, 20e-12, 1.5e-12, 800.0, 6500.0)
    path = network.preset(0.25, 0.25, 0.0, 0.35)
    assert path.value(path.vctrl, 0.0) == pytest.approx(0.25, abs=1e-12)
    for span in (5e-9, 20e-9):
        expected = euler(0.25, 0.25, 0.0, span, tap=0.35)
        assert path.value(path.vctrl, span) == pytest.approx(expected[0], abs=2e-6)
        assert path.value(path.plate, span) == pytest.approx(expected[1], abs=2e-6)
    assert path.value(path.plate, 1e-6) == pytest.approx(0.35, abs=1e-9)

    # the tap resistance sets the time: twice the resistance, slower
    slow = Filter(3.6e3, 20e-12, 1.5e-12, 1600.0, 6500.0).preset(0.25, 0.25, 0.0, 0.35)
    assert slow.value(slow.plate, 20e-9) < path.value(path.plate, 20e-9) - 0.01


def count_windows(frequency, windows, length):
    side = AnalogSide(flat(frequency))
    counts = []
    cycle = 0
    for start in windows:
        while cycle < start + length + 1:
            outputs = side.cycle(pins(calen=int(start <= cycle < start + length)))
            cycle += 1
        counts.append(outputs["calq"])
    return counts


def test_counter_gives_floor_counts_with_the_phase_carried():
    print("32-cycle windows at 255.3 VCO cycles a window")
    frequency = 255.3 / (32 * PERIOD)
    windows = [10, 50, 90, 130, 170]
    counts = count_windows(frequency, windows, 32)
    expected = [math.floor(frequency * (start + 32) * PERIOD) - math.floor(frequency * start * PERIOD)
                for start in windows]
    assert counts == expected
    assert set(counts) == {255, 256}


def test_counter_wraps_at_eleven_bits():
    # a frequency off whole cycles at the window's ends, where floating-point rounding would decide the count
    frequency = 3.2003e9
    count = count_windows(frequency, [10], 260)[0]
    total = math.floor(frequency * 270 * PERIOD) - math.floor(frequency * 10 * PERIOD)
    assert total > 2047
    assert count == total - 2048


def static_error(offset, early_window, late_window):
    """Flags with the divider edge a fixed time after the reference edge, pump held."""
    params = flat(8 * FREF, lockdet_early_s=early_window, lockdet_late_s=late_window)
    side = AnalogSide(params)
    side.bias_ready = -1.0
    side.wrap = 8.0
    side.phase = 8 - (PERIOD - params.divider_delay_s + offset) * 8 * FREF
    side.cycle(pins())
    outputs = [side.cycle(pins()) for _ in range(5)]
    return outputs[-1]


@pytest.mark.parametrize("early_window, late_window", [(20e-12, 40e-12), (40e-12, 20e-12)])
def test_lock_detector_window_on_each_side(early_window, late_window):
    late = static_error(30e-12, early_window, late_window)
    early = static_error(-30e-12, early_window, late_window)
    assert late["phase_error_s"] == pytest.approx(30e-12, abs=1e-15)
    assert early["phase_error_s"] == pytest.approx(-30e-12, abs=1e-15)
    assert (late["early"], late["late"]) == (0, int(30e-12 > late_window))
    assert (early["early"], early["late"]) == (int(30e-12 > early_window), 0)


def test_wider_window_code_keeps_flags_quiet():
    params = flat(8 * FREF, lockdet_early_s=34e-12, lockdet_late_s=34e-12)
    side = AnalogSide(params)
    side.bias_ready = -1.0
    side.phase = 8 - (PERIOD - params.divider_delay_s + 40e-12) * 8 * FREF
    side.cycle(pins(ldsel=3))
    assert side.cycle(pins(ldsel=3))["late"] == 0
    assert side.cycle(pins(ldsel=1))["late"] == 1


@pytest.mark.parametrize("ratio, direction", [(7.96, +1), (8.04, -1)])
def test_pump_pulls_vctrl_toward_the_reference(ratio, direction):
    print(f"oscillator at {ratio} x fref, N 8, pump released")
    side = AnalogSide(flat(ratio * FREF), vctrl=0.35)
    side.bias_ready = -1.0
    side.phase = 8 - (PERIOD - side.params.divider_delay_s) * ratio * FREF
    side.cycle(pins(hold=1, pre=0))
    outputs = [side.cycle(pins(hold=0, pre=0)) for _ in range(8)]
    errors = [output["phase_error_s"] for output in outputs]
    assert all(direction * error > 0 for error in errors[1:])
    assert direction * (errors[-1] - errors[1]) > 0
    assert direction * (outputs[-1]["vctrl"] - 0.35) > 1e-4
    flag = "late" if direction > 0 else "early"
    assert outputs[-1][flag] == 1


def test_divider_follows_nsel():
    side = AnalogSide(flat(9 * FREF))
    side.bias_ready = -1.0
    side.keep_edges = True
    for _ in range(40):
        side.cycle(pins(nsel=1))
    gaps = [b - a for a, b in zip(side.fb_edges[5:], side.fb_edges[6:])]
    assert gaps == pytest.approx([PERIOD] * len(gaps), rel=1e-9)
    side.fb_edges.clear()
    for _ in range(40):
        side.cycle(pins(nsel=2))
    gaps = [b - a for a, b in zip(side.fb_edges[5:], side.fb_edges[6:])]
    assert gaps == pytest.approx([10 / 9 * PERIOD] * len(gaps), rel=1e-9)


def test_power_down_stops_the_oscillator():
    side = AnalogSide(flat(3.2e9, bias_settle_s=19e-9))
    assert side.cycle(pins(pd=1))["freq_hz"] == 0.0
    outputs = [side.cycle(pins(calen=1)) for _ in range(16)]
    assert outputs[3]["freq_hz"] == 0.0
    assert outputs[-1]["freq_hz"] == pytest.approx(3.2e9)

    # counting starts once the bias has settled, 19 ns after pd falls
    assert outputs[-1]["calq"] == math.floor(3.2e9 * (16 * PERIOD - 19e-9))


def test_release_offsets_the_oscillator_until_hold_rises_again():
    print("a 1 mV release step on a 2 GHz/V band, 500 ns to settle at zero")
    control = CONTROL
    params = typical(band_table=[[3.2e9 + 2e9 * (volts - 0.35) for volts in control]] * 16, bias_settle_s=0.0,
                     filter_step_a=1.2e-6, filter_offset_a=0.0, filter_tau_s=500e-9, control_slope_a_per_v=1.2e-3)
    side = AnalogSide(params, vctrl=0.35)
    for _ in range(3):
        assert side.cycle(pins(hold=1))["freq_hz"] == pytest.approx(3.2e9, rel=1e-12)
    assert side.released_at is None
    released = side.cycle(pins(hold=0))
    assert side.released_at == pytest.approx(3 * PERIOD)
    later = [side.cycle(pins(hold=0)) for _ in range(200)]
    for outputs in (released, later[-1]):
        since = outputs["time_s"] - side.released_at
        expected = side.oscillator.frequency(8, outputs["vctrl"] + 1e-3 * math.exp(-since / 500e-9))
        assert outputs["freq_hz"] == pytest.approx(expected, rel=5e-6)
    assert 0 < later[-1]["freq_hz"] - side.oscillator.frequency(8, later[-1]["vctrl"]) < 0.7 * 2e6
    assert side.cycle(pins(hold=1))["freq_hz"] == pytest.approx(side.oscillator.frequency(8, side.vctrl), rel=1e-12)
    assert side.released_at is None


def test_missing_or_bad_pin_fails():
    side = AnalogSide(typical())
    broken = pins()
    del broken["psel"]
    with pytest.raises(ValueError, match="psel"):
        side.cycle(broken)
    with pytest.raises(ValueError):
        side.cycle(pins(band=16))
    with pytest.raises(ValueError):
        side.cycle(pins(trim="x"))


def test_side_refuses_anything_but_params():
    with pytest.raises(ValueError):
        AnalogSide(dataclasses.asdict(typical()))


def test_cold_start_length_runs_well_under_a_second():
    side = AnalogSide(typical())
    began = time.process_time()
    for cycle in range(1100):
        released = cycle >= 700
        side.cycle(pins(pd=int(cycle < 5), hold=int(not released), pre=int(not released),
                        calen=int(200 <= cycle < 360)))
    spent = time.process_time() - began
    print(f"1100 cycles in {spent:.3f} s")
    assert spent < 0.5


# oscillator curve
def test_oscillator_passes_through_every_table_point_and_keeps_a_line():
    control = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
    bent = [2.80e9, 2.95e9, 3.12e9, 3.25e9, 3.36e9, 3.45e9, 3.52e9]
    line = [3.0e9 + 2.4e9 * (volts - 0.2) for volts in control]
    oscillator = analog.Oscillator(control, [bent, line])
    for volts, value in zip(control, bent):
        assert oscillator.frequency(0, volts) == pytest.approx(value, rel=1e-12)
    for volts in (0.10, 0.27, 0.333, 0.49, 0.60):
        assert oscillator.frequency(1, volts) == pytest.approx(3.0e9 + 2.4e9 * (volts - 0.2), rel=1e-12)
        assert oscillator.slope(1, volts) == pytest.approx(2.4e9, rel=1e-6)


def test_oscillator_slope_is_continuous_and_straight_beyond_the_ends():
    control = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
    bent = [2.80e9, 2.95e9, 3.12e9, 3.25e9, 3.36e9, 3.45e9, 3.52e9]
    oscillator = analog.Oscillator(control, [bent])
    for volts in control[1:-1]:
        assert oscillator.slope(0, volts - 1e-6, 1e-7) == pytest.approx(oscillator.slope(0, volts + 1e-6, 1e-7), rel=1e-3)
    below = oscillator.slope(0, 0.15)
    assert oscillator.slope(0, 0.10) == pytest.approx(below, rel=1e-9)
    assert oscillator.frequency(0, 0.15) == pytest.approx(2.80e9 - 0.05 * below, rel=1e-9)
    assert oscillator.control_for(0, 3.12e9) == pytest.approx(0.30, abs=1e-9)
