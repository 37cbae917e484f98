"""Divider counting range and power."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from legpll import div_measure, measure, sim

MODULI = (8, 9, 10)
NOMINAL = 3.2e9
# search ranges, each from the row's bound out to the search limit
UPPER = (4.8e9, 6.4e9)
LOWER = (2.0e9, 1.0e9)
SPLITS = 1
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


def counting(corner, freq):
    """Whether N = 8, 9 and 10 all count right at freq, and the columns of the run."""
    columns = simulate(corner, freq)
    time = columns[0]
    verdicts = []
    for modulus, fb in zip(MODULI, columns[2:5]):
        # Drop the edges before the first clock period and the first edge after it, because the
        # counters power up in any state and their first period may be short.
        edges = measure.crossings(time, fb, corner.vdd / 2)
        edges = edges[edges > CLOCK_START + 1 / freq]
        verdicts.append(div_measure.counts_right(edges, 1 / freq, modulus, skip=1))
    states = ", ".join(f"N {m} {'right' if ok else 'wrong'}" for m, ok in zip(MODULI, verdicts))
    print(f"{freq / 1e9:.3f} GHz: {states}", file=sys.stderr)
    return all(verdicts), columns


def split(corner, good, bad, steps):
    """Narrow the edge of the counting range between a good and a bad frequency."""
    for _ in range(steps):
        middle = (good + bad) / 2
        if counting(corner, middle)[0]:
            good = middle
        else:
            bad = middle
    return good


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


def search(corner, good, inner, outer, pool):
    """The edge of the counting range beyond a good frequency, between the row's bound and the search limit.

    The runs at the bound and at the limit go side by side in pool.
    """
    at_inner, at_outer = pool.submit(counting, corner, inner), pool.submit(counting, corner, outer)
    inner_good, outer_good = at_inner.result()[0], at_outer.result()[0]
    if not inner_good:
        return split(corner, good, inner, SPLITS), "below the bound"
    if outer_good:
        return outer, "at the search limit"
    return split(corner, inner, outer, SPLITS), "found"


def measure_bench(corner):
    # the nominal run and both searches side by side: two workers wait on the searches, five run
    with ThreadPoolExecutor(7) as pool:
        nominal = pool.submit(counting, corner, NOMINAL)
        up = pool.submit(search, corner, NOMINAL, *UPPER, pool)
        down = pool.submit(search, corner, NOMINAL, *LOWER, pool)
        good, columns = nominal.result()
        (top, top_state), (bottom, bottom_state) = up.result(), down.result()
    if not good:
        raise sim.SimError("the divider does not count right at 3.2 GHz")
    power = divider_power(corner, columns, NOMINAL)
    print(f"fmax {top / 1e9:.2f} GHz {top_state}, fmin {bottom / 1e9:.2f} GHz {bottom_state}, "
          f"{sim.cpu_total:.0f} s of ngspice CPU", file=sys.stderr)
    return {"fmax_ghz": top / 1e9, "fmin_ghz": bottom / 1e9, "power_div_uw": power}


if __name__ == "__main__":
    sim.main(measure_bench)
