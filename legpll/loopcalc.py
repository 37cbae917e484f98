"""Linear loop of the charge-pump PLL."""

import math

import numpy as np

ICP_BASE = 20e-6
ICP_STEP = 1.076
TRIM_CODES = 16


def filter_impedance(frequency, r, c1, c2):
    """Impedance of R in series with C1, in parallel with C2."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = r + 1 / (s * c1)
    return series / (1 + s * c2 * series)


def open_loop(frequency, icp, kvco, n, r, c1, c2):
    """Open-loop phase gain Icp Z(s) Kvco / (N s), Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return icp * filter_impedance(frequency, r, c1, c2) * kvco / (n * s)


def crossover(icp, kvco, n, r, c1, c2):
    """Unity-gain frequency of the open loop and its phase margin in degrees."""
    if min(icp, kvco, n, r, c1, c2) <= 0:
        raise ValueError("every loop value must be positive")
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, icp, kvco, n, r, c1, c2)) > 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    margin = 180 + math.degrees(np.angle(open_loop(unity, icp, kvco, n, r, c1, c2)))
    return unity, margin


def icp_of_code(code):
    """Pump current of a trim code: geometric steps from 20 uA."""
    return ICP_BASE * ICP_STEP ** code


def trim_for_bandwidth(kvco, n, r, c1, c2, bandwidth):
    """The trim code whose crossover lies nearest the bandwidth, on a log scale."""
    errors = [abs(math.log(crossover(icp_of_code(code), kvco, n, r, c1, c2)[0] / bandwidth))
              for code in range(TRIM_CODES)]
    return int(np.argmin(errors))
