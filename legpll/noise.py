"""Phase noise and jitter from impulse sensitivity and device noise"""

import math
import re

import numpy as np

from legpll import loopcalc

BOLTZMANN = 1.380649e-23
BAND = (1e6, 100e6)
FLICKER_PART = "_1overf"
DRIFT_ORDER = 4


class NoiseError(RuntimeError):
    """Noise data that can't be used."""


# ngspice output
def read_raw(path):
    """Every vector of an ascii raw file as {name: array}; complex values keep their real part."""
    try:
        text = open(path, errors="replace").read()
    except OSError as problem:
        raise NoiseError(f"{path} can't be read: {problem}") from None
    try:
        head, values = text.split("Values:\n", 1)
        count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", head)[1])
        points = int(re.search(r"(?m)^No\. Points:\s*(\d+)", head)[1])
        listing = head.split("Variables:\n", 1)[1].strip().split("\n")
        names = [line.split()[1] for line in listing[:count]]
    except (ValueError, TypeError, IndexError):
        raise NoiseError(f"{path} is not an ascii raw file") from None
    if len(names) != count:
        raise NoiseError(f"{path} lists {len(names)} of its {count} vectors")

    # each point is its index and then one value a vector
    tokens = values.split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(tokens)} values, not {points * (count + 1)}")
    try:
        table = np.array([[float(token.split(",")[0]) for token in tokens[start + 1:start + 1 + count]]
                          for start in range(0, len(tokens), count + 1)])
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    if table.size == 0 or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} is empty or holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def device_spectra(vectors, output="onoise"):
    """Each device's output noise density squared, total and flicker, from one noise plot.

    Returns {device: (total, flicker)}, each an array over the plot's frequencies. The devices' totals
    must add up to the plot's own spectrum, so that a cut or garbled listing fails.
    """
    prefix = f"{output}_"
    names = [name[len(prefix):] for name in vectors if name.startswith(prefix)]
    names = [name for name in names if name not in ("spectrum", "total")]
    devices = sorted(name for name in names if any(other.startswith(name + "_") for other in names))
    if not devices:
        raise NoiseError("the noise plot lists no device")
    spectra = {}
    for device in devices:
        total = vectors[prefix + device] ** 2
        flicker = vectors.get(prefix + device + FLICKER_PART)
        spectra[device] = (total, np.zeros_like(total) if flicker is None else flicker ** 2)
    spectrum = vectors.get(f"{output}_spectrum")
    if spectrum is None:
        raise NoiseError(f"the noise plot has no {output}_spectrum")
    added = sum(total for total, _ in spectra.values())
    if not np.allclose(added, spectrum ** 2, rtol=1e-3, atol=0):
        raise NoiseError("the devices' noise does not add up to the plot's spectrum")
    return spectra


# impulse sensitivity
def crossings(time, signal, rising=True):
    """Times at which signal crosses zero in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    below, above = signal[:-1], signal[1:]
    index = np.nonzero((below < 0) & (above >= 0) if rising else (below > 0) & (above <= 0))[0]
    return time[index] - signal[index] * (time[index + 1] - time[index]) / (above - below)[index]


def kick_shifts(classes, kicks, guards, drift_order=DRIFT_ORDER):
    """Period and the delay that each kick leaves on every later crossing, by least squares.

    classes holds arrays of crossing times, each one edge of one signal, one crossing a period. A
    crossing at t is modelled as c_j + m T + a polynomial drift in t of orders 2 to drift_order + the
    sum of the shifts of the kicks before it. Crossings from a kick to its guard after it are left out,
    while the kick's disturbance decays. The drift takes up the slow settling of the bias.
    """
    kicks = np.asarray(kicks, dtype=float)
    guards = np.broadcast_to(np.asarray(guards, dtype=float), kicks.shape)
    first = min(float(np.min(times)) for times in classes)
    last = max(float(np.max(times)) for times in classes)
    orders = range(2, drift_order + 1)
    columns = 1 + len(orders) + len(classes)
    rows, targets = [], []
    for number, times in enumerate(classes):
        times = np.asarray(times, dtype=float)
        if times.size < 3:
            raise NoiseError("a crossing class holds fewer than three crossings")
        for cycle, moment in enumerate(times):
            since = moment - kicks
            if np.any((since >= 0) & (since < guards)):
                continue
            row = np.zeros(columns + kicks.size)
            row[0] = cycle
            position = (moment - first) / (last - first)
            row[1:1 + len(orders)] = [position ** order for order in orders]
            row[1 + len(orders) + number] = 1
            row[columns:] = since >= guards
            rows.append(row)
            targets.append(moment)
    matrix = np.array(rows)
    if matrix.shape[0] < 2 * matrix.shape[1]:
        raise NoiseError("too few crossings for the kicks")
    after = matrix[:, columns:].sum(axis=0)
    if np.any(after == 0):
        raise NoiseError("a kick has no crossing after it")
    if np.any(after == matrix.shape[0]):
        raise NoiseError("a kick has no crossing before it")
    scale = np.abs(matrix).max(axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, np.array(targets), rcond=None)
    solution = solution / scale
    residual = float(np.sqrt(np.mean((matrix @ solution - targets) ** 2)))
    return float(solution[0]), solution[columns:], residual


def kick_phases(kicks, reference, period):
    """Phase of each kick, 0 to 1, after the last reference crossing before it."""
    reference = np.asarray(reference, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        before = reference[reference <= kick]
        if before.size == 0:
            raise NoiseError("a kick comes before the first reference crossing")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


def sensitivity(shifts, period, charge):
    """Impulse sensitivity in rad/C from the delays left by kicks of one charge: a later edge is a phase lag."""
    return -2 * math.pi * np.asarray(shifts, dtype=float) / period / charge


def fourier_fit(phases, values, harmonics):
    """Cosine and sine coefficients, by least squares, of a periodic function sampled at phases 0 to 1."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < 2 * harmonics + 1:
        raise NoiseError(f"{phases.size} samples can't fix {harmonics} harmonics")
    basis = fourier_basis(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(values, dtype=float), rcond=None)
    return coefficients


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * order * phases), np.sin(2 * math.pi * order * phases)]
    return np.stack(columns, axis=1)


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    return fourier_basis(phases, (len(coefficients) - 1) // 2) @ coefficients


# free-running phase noise
def ring_phase_noise(frequency, node_gamma, tail_gamma, devices, shifts, flicker_frequency):
    """One-sided phase noise density (rad^2/Hz) of a ring from its nodes' device noise.

    node_gamma and tail_gamma are the impulse sensitivities (rad/C) of the reference node and of the
    ring's supply node at the phases of the bias points, which sample one period evenly. devices lists
    (white, flicker, from_tail): each device's drain noise density at the reference node over those
    bias points (A^2/Hz, flicker at flicker_frequency), and whether its current returns through the
    supply node. Every ring node carries the same devices, shifted by its entry in shifts (periods).
    White noise folds down through the sensitivity's rms, flicker through its mean.
    """
    points = len(node_gamma)
    white = flicker = 0.0
    for shift in shifts:
        move = int(round(shift * points)) % points
        gamma = np.roll(node_gamma, move)
        for white_density, flicker_density, from_tail in devices:
            effective = gamma - tail_gamma if from_tail else gamma
            white += float(np.mean(effective ** 2 * np.roll(white_density, move)))
            flicker += float(np.mean(effective * np.sqrt(np.roll(flicker_density, move)))) ** 2
    frequency = np.asarray(frequency, dtype=float)
    return (white + flicker * flicker_frequency / frequency) / (2 * math.pi * frequency) ** 2


def current_phase_noise(frequency, current_density, hertz_per_amp):
    """Phase noise density (rad^2/Hz) of a current noise density (A^2/Hz) into a node that tunes by df/dI."""
    frequency = np.asarray(frequency, dtype=float)
    return hertz_per_amp ** 2 * np.asarray(current_density, dtype=float) / frequency ** 2


# loop
def loop_gain(frequency, icp, kvco, n, r, c1, c2):
    return loopcalc.open_loop(frequency, icp, kvco, n, r, c1, c2)


def oscillator_transfer(gain):
    """From the oscillator's own phase to the output: high-pass."""
    return 1 / (1 + np.asarray(gain))


def reference_transfer(gain, n):
    """From a phase at the detector's inputs to the output: N times the low-pass."""
    gain = np.asarray(gain)
    return n * gain / (1 + gain)


def resistor_to_control(frequency, r, c1, c2):
    """From a voltage in series with the filter resistor to vctrl, with the pump's output open."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))


def control_phase_noise(frequency, voltage_density, kvco):
    """Phase noise density (rad^2/Hz) of a voltage noise density on vctrl, Kvco in Hz/V."""
    frequency = np.asarray(frequency, dtype=float)
    return kvco ** 2 * np.asarray(voltage_density, dtype=float) / frequency ** 2


def interpolate_density(frequency, known_frequency, known_density):
    """A density at frequency, straight on log-log axes between known points and flat beyond them."""
    known_frequency = np.asarray(known_frequency, dtype=float)
    known_density = np.maximum(np.asarray(known_density, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(frequency), np.log(known_frequency), np.log(known_density)))


def rms_jitter(frequency, density, carrier, band=BAND):
    """rms jitter (s) at the carrier from a one-sided phase noise density integrated over band."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise NoiseError("the density does not span the integration band")
    grid = np.geomspace(band[0], band[1], 4001)
    values = interpolate_density(grid, frequency, density)
    return math.sqrt(float(np.trapezoid(values, grid))) / (2 * math.pi * carrier)


def single_sideband(density):
    """L(f) in dBc/Hz from a one-sided phase noise density."""
    return 10 * np.log10(np.asarray(density, dtype=float) / 2)
