"""Oscillator bench: the band table at 0.25, 0.35 and 0.45 V control."""

import re

import numpy as np

from legpll import measure, sim, vco_measure

START = 2.0e-9
PLATEAU = 1.5e-9
SETTLE = 0.35e-9
TARGET_GHZ = 3.2
FILTER_NODES = ("ptatgate", "fixedgate")


def filter_levels(corner):
    """Settled voltages of the oscillator's two gate-filter nodes with hold high, from an operating point."""
    print(f"gate-filter nodes at {corner.name}, bypassed", flush=True)
    sim.run(corner, "benches/vco_vi_op.sp", "vco_vi_op", outputs=["vco_vi_op.txt"])
    text = (corner.folder / "vco_vi_op.txt").read_text()
    levels = {}
    for node in FILTER_NODES:
        match = re.search(rf"(?im)^v\(xvi\.{node}\)\s*=\s*(\S+)", text)
        if not match:
            raise sim.SimError(f"vco_vi_op.txt gives no voltage for {node}")
        levels[node] = float(match[1])
        if not 0 < levels[node] < corner.vdd:
            raise sim.SimError(f"the operating point puts {node} at {levels[node]:.4f} V, outside the supply")
    print("  " + ", ".join(f"{node} {volts:.4f} V" for node, volts in levels.items()), flush=True)
    return levels


def filter_start(levels, instance, vdd):
    """.ic lines that start the gate-filter nodes of the V-I stage `instance` settled, in a deck whose supply
    ramps from zero.

    Each filter capacitor goes to vdd, so its node starts at its settled voltage less vdd and comes to
    that voltage with the ramp.
    """
    return "\n".join(f".ic v({instance}.{node})={volts - vdd:.6g}" for node, volts in levels.items())


def band_table(corner, deck="benches/vco.sp", name="vco", control=vco_measure.CONTROL):
    """Every band at each control voltage, from one transient; returns frequency (GHz) and supply current (A).

    The deck holds each band for one plateau a control voltage, in the order of control in even bands
    and the reverse in odd ones.
    """
    print(f"band table at {corner}: 16 bands at {', '.join(f'{volts:g}' for volts in control)} V in one run",
          flush=True)
    start = filter_start(filter_levels(corner), "xvco.xvi", corner.vdd)
    sim.run(corner, deck, name, params={"start": f"{START:g}", "plateau": f"{PLATEAU:g}"}, outputs=["vco.dat"],
            extra=start)
    time, tap, supply, _ = sim.read_columns(corner.folder / "vco.dat")
    frequency = np.zeros((16, len(control)))
    current = np.zeros_like(frequency)
    for plateau in range(frequency.size):
        band, column = divmod(plateau, len(control))
        if band % 2:
            column = len(control) - 1 - column
        begin = START + plateau * PLATEAU + SETTLE
        window = (time >= begin) & (time <= START + (plateau + 1) * PLATEAU)
        try:
            frequency[band, column] = 1e-9 * vco_measure.frequency(time[window], tap[window], corner.vdd / 2, begin)
        except measure.MeasureError as problem:
            raise sim.SimError(f"band {band} at {control[column]} V: {problem}") from None
        current[band, column] = -float(np.mean(supply[window]))
    for band in range(16):
        print(f"  band {band:2d}: " + ", ".join(f"{value:.3f}" for value in frequency[band]) + " GHz", flush=True)
    return frequency, current


def measure_bench(corner):
    frequency, current = band_table(corner)
    try:
        figures = vco_measure.band_figures(frequency)
    except measure.MeasureError as problem:
        raise sim.SimError(str(problem)) from None

    # take the power at the point nearest 3.2 GHz
    band, column = np.unravel_index(np.argmin(np.abs(frequency - TARGET_GHZ)), frequency.shape)
    figures["power_ring_mw"] = 1e3 * corner.vdd * current[band, column]
    print(f"power at band {band}, {vco_measure.CONTROL[column]} V ({frequency[band, column]:.3f} GHz)", flush=True)
    return figures


if __name__ == "__main__":
    sim.main(measure_bench)
