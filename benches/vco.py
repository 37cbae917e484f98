"""Oscillator bench: the band table at 0.25, 0.35 and 0.45 V control."""

import numpy as np

from legpll import measure, sim, vco_measure

START = 2.0e-9
PLATEAU = 1.35e-9
SETTLE = 0.35e-9
TARGET_GHZ = 3.2


def band_table(corner, deck="benches/vco.sp", name="vco", control=vco_measure.CONTROL):
    """Every band at each control voltage, from one transient; returns frequency (GHz) and supply current (A).

    The deck holds each band for one plateau a control voltage, in the order of control in even bands
    and the reverse in odd ones.
    """
    print(f"band table at {corner}: 16 bands at {', '.join(f'{volts:g}' for volts in control)} V in one run",
          flush=True)
    sim.run(corner, deck, name, params={"start": f"{START:g}", "plateau": f"{PLATEAU:g}"}, outputs=["vco.dat"])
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
