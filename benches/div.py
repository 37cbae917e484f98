"""Divider counting range and power."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from legpll import div_measure, measure, sim

MODULI = (8, 9, 10)
NOMINAL = 3.2e9
# bounds of the rows div_fmax and div_fmin
UPPER_BOUND = 4.8e9
LOWER_BOUND = 2.0e9
# grid of the inward search where a bound fails
RESOLUTION = 0.1e9
# a power-up period of up to 12 cycles, one settling period and three checked periods at N = 10
CYCLES = 52
# the clock source starts here, after the supply ramp
CLOCK_START = 1.2e-9


def simulate(corner, freq):
    """Run the three dividers at one input frequency; returns the waveform columns."""
    period = 1 / freq
    name = f"div_{freq / 1e9:.3f}ghz".replace(".", "p")
    # a folder a run, so that runs at other frequencies can go beside it
    part = corner.part(name)
    params = {"freq": f"{freq:.6g}", "tstop": f"{CLOCK_START + CYCLES * period:.6g}", "tmax": f"{period / 50:.3g}"}
    sim.run(part, "benches/div.sp", name, params=params, outputs=["div.dat"])
    return sim.read_columns(part.folder / "div.dat")


def verdicts(columns, freq, vdd):
    """Whether N = 8, 9 and 10 each count right in the columns of one run (time, clk, fb8, fb9, fb10, ...)."""
    if len(columns) < 2 + len(MODULI):
        raise sim.SimError(f"a divider run needs time, clk and {len(MODULI)} fb columns, not {len(columns)} columns")
    time = columns[0]
    results = []
    for modulus, fb in zip(MODULI, columns[2:2 + len(MODULI)]):
        # Drop the edges before the first clock period and the first edge after it, because the
        # counters power up in any state and their first period may be short.
        edges = measure.crossings(time, fb, vdd / 2)
        edges = edges[edges > CLOCK_START + 1 / freq]
        results.append(div_measure.counts_right(edges, 1 / freq, modulus, skip=1))
    return results


def run_verdicts(corner, freq):
    """The verdicts of N = 8, 9 and 10 at freq, and the columns of the run."""
    columns = simulate(corner, freq)
    results = verdicts(columns, freq, corner.vdd)
    states = ", ".join(f"N {m} {'right' if ok else 'wrong'}" for m, ok in zip(MODULI, results))
    print(f"{freq / 1e9:.3f} GHz at {corner.name}: {states}", file=sys.stderr)
    return results, columns


def counting(corner, freq):
    """Whether N = 8, 9 and 10 all count right at freq, and the columns of the run."""
    results, columns = run_verdicts(corner, freq)
    return all(results), columns


def split(corner, good, bad, steps):
    """Narrow the edge of the counting range between a good and a bad frequency."""
    for _ in range(steps):
        middle = (good + bad) / 2
        if counting(corner, middle)[0]:
            good = middle
        else:
            bad = middle
    return good


def bisect(counts, good, bad, resolution):
    """The edge between a good and a bad frequency, as (last good, first bad), by bisection.

    counts(freq) tells whether freq counts right. The points lie on a grid of resolution that starts
    at good and ends at bad, so the figures stay round.
    """
    if not resolution > 0 or good == bad:
        raise ValueError("the search needs a positive resolution and two different frequencies")
    intervals = max(1, math.ceil(abs(bad - good) / resolution - 1e-6))
    step = math.copysign(resolution, bad - good)

    # round off the sum's last bits so that run names and figures read as the grid
    def point(index):
        return bad if index == intervals else float(f"{good + index * step:.12g}")

    low, high = 0, intervals
    while high - low > 1:
        middle = (low + high) // 2
        if counts(point(middle)):
            low = middle
        else:
            high = middle
    return point(low), point(high)


def row_figure(counts, nominal, bound, resolution):
    """A row's figure and the first failing input beside it: the bound and None where the bound counts
    right, else the edge that bisection finds between nominal and the bound."""
    if counts(bound):
        return bound, None
    return bisect(counts, nominal, bound, resolution)


def describe(figure, first_bad, name, nominal, bound):
    """The log line that says where a row's figure comes from."""
    if first_bad is None:
        return (f"{name} {figure / 1e9:.3g} GHz is the row's bound, at which N = 8, 9 and 10 all counted right. "
                "It is not a searched limit (make div-range searches).")
    return (f"{name} {figure / 1e9:.3g} GHz is measured: the bound {bound / 1e9:.3g} GHz failed, and bisection from "
            f"{nominal / 1e9:.3g} GHz found {figure / 1e9:.3g} GHz counting right and {first_bad / 1e9:.3g} GHz not.")


def bound_figure(corner, bound):
    """The row's figure at one bound, with an inward search where the bound fails."""
    return row_figure(lambda freq: counting(corner, freq)[0], NOMINAL, bound, RESOLUTION)


def divider_power(corner, columns, freq):
    """Mean power of the N = 8 divider over its last three fb periods, in uW."""
    time, fb, current = columns[0], columns[2], columns[5]
    edges = measure.crossings(time, fb, corner.vdd / 2)
    if edges.size < 4:
        raise sim.SimError("too few fb edges for the power window")
    start, stop = edges[-4], edges[-1]
    inside = (time >= start) & (time <= stop)
    charge = np.trapezoid(-current[inside], time[inside])
    return 1e6 * corner.vdd * charge / (stop - start)


def measure_bench(corner):
    # run the nominal and both bounds side by side, each failed bound searching inward in its own worker
    with ThreadPoolExecutor(3) as pool:
        nominal = pool.submit(counting, corner, NOMINAL)
        upper = pool.submit(bound_figure, corner, UPPER_BOUND)
        lower = pool.submit(bound_figure, corner, LOWER_BOUND)
        good, columns = nominal.result()
        (top, top_bad), (bottom, bottom_bad) = upper.result(), lower.result()
    if not good:
        raise sim.SimError("the divider does not count right at 3.2 GHz")
    power = divider_power(corner, columns, NOMINAL)
    print(describe(top, top_bad, "fmax_ghz", NOMINAL, UPPER_BOUND), file=sys.stderr)
    print(describe(bottom, bottom_bad, "fmin_ghz", NOMINAL, LOWER_BOUND), file=sys.stderr)
    print(f"{sim.cpu_total:.0f} s of ngspice CPU", file=sys.stderr)
    return {"fmax_ghz": top / 1e9, "fmin_ghz": bottom / 1e9, "power_div_uw": power}


if __name__ == "__main__":
    sim.main(measure_bench)
