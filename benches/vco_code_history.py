"""Oscillator band history: bands 12 to 15 after bits 3 and 2 switch, against a run that holds them."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1])]

import vco  # noqa: E402
from legpll import sim, vco_measure  # noqa: E402

START = 2e-9
WAIT = 8e-9
PLATEAU = 1.5e-9
SETTLE = 0.35e-9
BANDS = (12, 13, 14, 15)
LIMIT_PCT = 0.05
CELLS = ("bias", "vco_vi", "vco_cell", "vco_bank", "outbuf", "prescaler")


def bands(corner, start, held):
    """Frequencies (GHz) of bands 12 to 15 at 0.35 V, and the range of one cell's plates 3 and 2 in the last plateau."""
    label = "held from the start" if held else "switched at 2 ns"
    print(f"bands {BANDS[0]} to {BANDS[-1]} at {corner.name}, bits 3 and 2 {label}", flush=True)
    name = "vco_code_history"
    sim.run(corner, "benches/vco_code_history.sp", name, outputs=[f"{name}.dat"], extra=start,
            params={"start": f"{START:g}", "wait": f"{WAIT:g}", "plateau": f"{PLATEAU:g}", "held": str(int(held))})
    time, tap, plate3, plate2 = sim.read_columns(corner.folder / f"{name}.dat")
    frequency = []
    for index in range(len(BANDS)):
        begin = START + WAIT + index * PLATEAU + SETTLE
        window = (time >= begin) & (time <= START + WAIT + (index + 1) * PLATEAU)
        frequency.append(1e-9 * vco_measure.frequency(time[window], tap[window], corner.vdd / 2, begin))
    plates = {"plate3": (plate3[window].min(), plate3[window].max()), "plate2": (plate2[window].min(), plate2[window].max())}
    print("  " + ", ".join(f"band {band} {value:.4f} GHz" for band, value in zip(BANDS, frequency)), flush=True)
    return np.array(frequency), plates


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wl", default=None)
    parser.add_argument("--out", default="build/vco_history")
    args = parser.parse_args()

    # set up the corner with the oscillator's cells
    corner = sim.local_corner(args.corner, sim.ROOT / args.out / args.corner, wl=args.wl, cells=CELLS)

    # run both code histories from the same settled gate filters
    start = vco.filter_start(vco.filter_levels(corner), "xvco.xvi", corner.vdd)
    switched, plates = bands(corner, start, held=False)
    held, _ = bands(corner, start, held=True)

    # compare each band
    worst = 0.0
    for band, after, before in zip(BANDS, switched, held):
        shift = 100 * (after / before - 1)
        worst = max(worst, abs(shift))
        print(f"band {band}: {after:.4f} GHz switched, {before:.4f} GHz held, {shift:+.3f} %")
    for plate, (low, high) in plates.items():
        print(f"{plate} of ring1p's bank, switched run, last plateau: {low:.3f} to {high:.3f} V, rails 0 and {corner.vdd:g} V")
    print(f"worst shift {worst:.3f} % against {LIMIT_PCT} %, ngspice CPU {sim.cpu_total:.0f} s")
    if worst > LIMIT_PCT:
        print("band table depends on the code's history")
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as problem:
        print(f"history run failed: {problem}")
        sys.exit(1)
