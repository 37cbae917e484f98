"""Tests of the phase noise and jitter estimate"""

import math

import numpy as np
import pytest

from legpll import noise

PERIOD = 312.5e-12
CHARGE = 0.12e-15


# impulse sensitivity
def sinusoidal_gamma(phase):
    return 2.0e13 + 6.0e13 * np.cos(2 * math.pi * phase) - 3.0e13 * np.sin(4 * math.pi * phase)


def kicked_crossings(gamma, kicks, classes=4, cycles=160, start=1e-9, drift=0.0):
    """Crossing times of an oscillator whose phase jumps by gamma(phase) x CHARGE at each kick.

    drift adds a slow settling, drift x (u^2 - u^3) with u running from 0 to 1 over the run.
    """
    offsets = np.arange(classes) * PERIOD / classes
    reference = start + np.arange(cycles) * PERIOD
    phases = ((kicks - start) / PERIOD) % 1.0
    shifts = -gamma(phases) * CHARGE * PERIOD / (2 * math.pi)
    result = []
    for offset in offsets:
        times = start + offset + np.arange(cycles) * PERIOD
        position = (times - start) / (cycles * PERIOD)
        times = times + drift * (position ** 2 - position ** 3)
        for kick, shift in zip(kicks, shifts):
            times = np.where(times > kick, times + shift, times)
        result.append(times)
    return result, reference


def test_sensitivity_of_a_known_sinusoid():
    kicks = 2e-9 + PERIOD * 3.025 * np.arange(40)
    classes, reference = kicked_crossings(sinusoidal_gamma, kicks, drift=2e-12)
    period, shifts, residual = noise.kick_shifts(classes, kicks, np.full(kicks.size, 0.2 * PERIOD))
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert residual < 1e-17
    phases = noise.kick_phases(kicks, reference, period)
    gamma = noise.sensitivity(shifts, period, CHARGE)
    assert gamma == pytest.approx(sinusoidal_gamma(phases), abs=6e10)
    coefficients = noise.fourier_fit(phases, gamma, 4)
    assert coefficients[:5] == pytest.approx([2.0e13, 6.0e13, 0, 0, -3.0e13], abs=6e10)


def test_sensitivity_sign_and_size():
    # a kick that delays every later edge by 1 fs is a phase lag of 2 pi 1 fs / T
    assert noise.sensitivity([1e-15], PERIOD, CHARGE)[0] == pytest.approx(-2 * math.pi * 1e-15 / PERIOD / CHARGE)


def test_kick_shifts_need_crossings_on_both_sides():
    kicks = np.array([10e-9])
    classes, _ = kicked_crossings(sinusoidal_gamma, kicks, cycles=20)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(classes, kicks, np.array([0.2 * PERIOD]))


def test_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    edges = noise.crossings(time, np.sin(2 * math.pi * time / 1e-9))
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1e-9), rel=1e-6)
    falling = noise.crossings(time, np.sin(2 * math.pi * time / 1e-9), rising=False)
    assert falling[0] == pytest.approx(0.5e-9, rel=1e-4)


# integration
def test_jitter_of_a_flat_spectrum():
    frequency = np.geomspace(1e4, 1e9, 101)
    density = np.full_like(frequency, 1e-14)
    expected = math.sqrt(1e-14 * 99e6) / (2 * math.pi * 3.2e9)
    assert noise.rms_jitter(frequency, density, 3.2e9) == pytest.approx(expected, rel=1e-6)


def test_jitter_of_a_one_over_f_squared_spectrum():
    frequency = np.geomspace(1e4, 1e9, 101)
    density = 1e-2 / frequency ** 2
    expected = math.sqrt(1e-2 * (1 / 1e6 - 1 / 1e8)) / (2 * math.pi * 3.2e9)
    assert noise.rms_jitter(frequency, density, 3.2e9) == pytest.approx(expected, rel=1e-4)


def test_jitter_needs_the_whole_band():
    frequency = np.geomspace(2e6, 1e9, 11)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(frequency, np.ones_like(frequency), 3.2e9)


def test_single_sideband():
    assert noise.single_sideband(2e-8) == pytest.approx(-80.0)


# loop transfers
ICP, KVCO, MODULUS, R, C1 = 33e-6, 2.4e9, 8, 3.8e3, 20e-12


def second_order(frequency):
    """The type-II loop without C2: high-pass s^2 / D and N (2 zeta wn s + wn^2) / D."""
    s = 2j * math.pi * frequency
    natural = ICP * KVCO / (MODULUS * C1)
    damping = ICP * KVCO * R / MODULUS
    denominator = s * s + damping * s + natural
    return s * s / denominator, MODULUS * (damping * s + natural) / denominator


@pytest.mark.parametrize("frequency", [2e6, 30e6])
def test_transfers_against_the_second_order_loop(frequency):
    gain = noise.loop_gain(frequency, ICP, KVCO, MODULUS, R, C1, 1e-20)
    high_pass, low_pass = second_order(frequency)
    assert complex(noise.oscillator_transfer(gain)) == pytest.approx(high_pass, rel=1e-6)
    assert complex(noise.reference_transfer(gain, MODULUS)) == pytest.approx(low_pass, rel=1e-6)


def test_resistor_to_control():
    frequency, c2 = 5e6, 1.1e-12
    s = 2j * math.pi * frequency
    expected = C1 / (C1 + c2 + s * R * C1 * c2)
    assert complex(noise.resistor_to_control(frequency, R, C1, c2)) == pytest.approx(expected, rel=1e-9)


# free-running phase noise
def test_ring_white_noise_with_a_constant_sensitivity():
    points = 16
    gamma = np.full(points, 3e14)
    devices = [(np.full(points, 1e-22), np.zeros(points), False)]
    density = noise.ring_phase_noise([1e6], gamma, np.zeros(points), devices, [0.0, 0.5], 1e6)
    assert density[0] == pytest.approx(2 * 9e28 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-12)


def test_ring_flicker_sees_the_mean_alone():
    points = 32
    phase = np.arange(points) / points
    gamma = 1e14 + 5e14 * np.cos(2 * math.pi * phase)
    devices = [(np.zeros(points), np.full(points, 4e-22), False)]
    density = noise.ring_phase_noise([1e5, 1e6], gamma, np.zeros(points), devices, [0.0], 1e6)
    expected = (1e14 * 2e-11) ** 2 * np.array([10.0, 1.0]) / (2 * math.pi * np.array([1e5, 1e6])) ** 2
    assert density == pytest.approx(expected, rel=1e-9)


def test_a_device_across_equal_sensitivities_adds_nothing():
    points = 8
    gamma = np.linspace(-1e14, 1e14, points)
    devices = [(np.full(points, 1e-22), np.full(points, 1e-22), True)]
    assert noise.ring_phase_noise([1e6], gamma, gamma, devices, [0.0], 1e6)[0] == 0


def test_current_phase_noise():
    assert noise.current_phase_noise([1e6], [1e-20], 2e12)[0] == pytest.approx(4e24 * 1e-20 / 1e12)


# ngspice noise output
def raw_text(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]!r}")
        lines += [f"\t{value!r}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "onoise_spectrum", "onoise_n.xa.m1", "onoise_n.xa.m1_1overf", "onoise_n.xa.m1_id",
         "onoise_r.xa.r1", "onoise_r.xa.r1_thermal"]


def test_device_spectra_of_two_devices(tmp_path):
    second = math.sqrt(9.1e-22)
    rows = [[1e6, 5e-11, 3e-11, 1e-11, 2.8e-11, 4e-11, 4e-11],
            [1e7, math.sqrt(9.1e-22 + 16e-22), second, 1e-12, second, 4e-11, 4e-11]]
    path = tmp_path / "two.raw"
    path.write_text(raw_text(NAMES, rows))
    spectra = noise.device_spectra(noise.read_raw(path))
    assert sorted(spectra) == ["n.xa.m1", "r.xa.r1"]
    assert spectra["n.xa.m1"][0] == pytest.approx([9e-22, 9.1e-22])
    assert spectra["n.xa.m1"][1] == pytest.approx([1e-22, 1e-24])
    assert spectra["r.xa.r1"][1] == pytest.approx([0, 0])


def test_device_spectra_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_text(raw_text(NAMES[:5], [[1e6, 5e-11, 3e-11, 1e-11, 2.8e-11]]))
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.device_spectra(noise.read_raw(path))


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    text = raw_text(NAMES, [[1e6, 5e-11, 3e-11, 1e-11, 2.8e-11, 4e-11, 4e-11]])
    path.write_text(text.replace("2.8e-11", "2.8e-1x"))
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.read_raw(path)


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "short.raw"
    text = raw_text(NAMES, [[1e6, 5e-11, 3e-11, 1e-11, 2.8e-11, 4e-11, 4e-11]])
    path.write_text(text.rsplit("\n", 3)[0])
    with pytest.raises(noise.NoiseError, match="holds"):
        noise.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="can't be read"):
        noise.read_raw(tmp_path / "none.raw")


def test_a_plot_without_devices_fails():
    with pytest.raises(noise.NoiseError, match="no device"):
        noise.device_spectra({"frequency": np.ones(1), "onoise_spectrum": np.ones(1)})


# shares of the V-I noise
def test_every_device_of_the_stage_has_one_share():
    from benches import noise as bench

    assert bench.share_of("n.xbias.nbn1") == "bias_core"
    assert bench.share_of("r.xbias.rbeta") == "bias_core"
    assert bench.share_of("r.xvi.rptat") == "bias"
    assert bench.share_of("n.xvi.nfixed") == "threshold"
    assert bench.share_of("n.xvi.nvishare") == "control"
    assert bench.share_of("n.xhold.np1") == "bench"
    assert bench.share_of("n.xvi.nnew") is None
    assert bench.share_of("n.xbiasx.nbn1") is None
