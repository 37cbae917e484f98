"""Calibration counter over one count window."""

import re
import sys

import numpy as np

from legpll import div_measure, sim

# The low frequency counts over the whole 240 ns window, where the upper bits hold longest. The
# high frequency counts over 40 ns only, which still clocks the first stages some 220 times, because
# the whole window there would cost most of an hour of CPU.
RUNS = (("count_lo", 2.0e9, 240e-9), ("count_hi", 5.5e9, 40e-9))
RISE = 6e-9
READ_DELAY = 5e-9
# The gate opens and closes about 0.1 ns after en does, and the oscillator is not locked to en,
# so an edge this close to either end of the window may count either way.
GUARD = 150e-12


def measured(log, name):
    """One .meas result from a run's log."""
    match = re.search(rf"(?im)^\s*{name}\s*=\s*([-+0-9.e]+)", log)
    if not match:
        raise sim.SimError(f"{name} was not measured")
    return float(match[1])


def run_deck(corner, name, params):
    """Run the deck, and once more with trtol=1 if the solver stalls at the default tolerance."""
    try:
        log = sim.run(corner, "benches/cal.sp", name, params=params, outputs=["cal.dat"])
    except sim.SimError:
        run_deck.cpu_seconds += sim.run.cpu_seconds
        if "too small" not in (corner.folder / f"{name}.log").read_text():
            raise
        print(f"{name}: the solver stalled, running again with trtol=1", file=sys.stderr)
        log = sim.run(corner, "benches/cal.sp", name, params=params, outputs=["cal.dat"],
                      extra=".options trtol=1")
    run_deck.cpu_seconds += sim.run.cpu_seconds
    return log


run_deck.cpu_seconds = 0.0


def count_at(corner, freq, window):
    """The count read after a window at freq, and how far it lies outside the range the window allows."""
    fall = RISE + window
    read = fall + READ_DELAY
    name = f"cal_{freq / 1e9:.1f}ghz".replace(".", "p")
    print(f"{freq / 1e9:.1f} GHz: counting over {window * 1e9:.0f} ns", file=sys.stderr)
    log = run_deck(corner, name, {"freq": f"{freq:.6g}", "rise": f"{RISE:.6g}", "fall": f"{fall:.6g}",
                                  "read": f"{read:.6g}", "tmax": f"{1 / freq / 50:.3g}"})

    # count the tap edges inside the window from the stimulus period
    first = measured(log, "tap_first")
    period = measured(log, "tap_next") - first
    if abs(period * freq - 1) > 0.01:
        raise sim.SimError(f"the tap runs at {1e-9 / period:.3f} GHz, not {freq / 1e9:.3f} GHz")
    on, off = measured(log, "en_on"), measured(log, "en_off")
    edges = first + period * np.arange(int((off + GUARD - first) / period) + 2)
    fewest, most = div_measure.window_count(edges, on, off, GUARD)

    # read the bits at the read time
    levels = [measured(log, f"level{bit}") for bit in range(10, -1, -1)]
    code = div_measure.read_code(levels, corner.vdd)
    error = div_measure.count_error(code, fewest, most)
    print(f"{freq / 1e9:.1f} GHz: read {code}, window allows {fewest} to {most}, error {error}",
          file=sys.stderr)
    return code, error


def measure_bench(corner):
    figures = {}
    worst = 0
    for figure, freq, window in RUNS:
        code, error = count_at(corner, freq, window)
        figures[figure] = code
        worst = max(worst, error)
    figures["count_error"] = worst
    figures["count_window_hi_ns"] = RUNS[1][2] * 1e9
    print(f"{run_deck.cpu_seconds:.0f} s of ngspice CPU", file=sys.stderr)
    return figures


if __name__ == "__main__":
    sim.main(measure_bench)
