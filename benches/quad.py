"""Quadrature bench: output spacing at 3.2 GHz in every band that reaches it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import vco  # noqa: E402  the band pass of the oscillator bench

from legpll import measure, sim, vco_measure  # noqa: E402

TARGET_GHZ = 3.2
ENDS = (0.25, 0.45)
STOP = 3.0e-9
SETTLE = 1.5e-9


def measure_bench(corner):
    # find the bands from a pass at the ends of the control range
    frequency, _ = vco.band_table(corner, "benches/quad_bands.sp", "quad_bands", ENDS)
    bands = [band for band in range(16) if frequency[band, 0] <= TARGET_GHZ <= frequency[band, -1]]
    if not bands:
        raise sim.SimError(f"no band reaches {TARGET_GHZ} GHz at {corner.name}")
    print(f"bands reaching {TARGET_GHZ} GHz: {', '.join(str(band) for band in bands)}", flush=True)

    # measure each band near 3.2 GHz
    start = vco.filter_start(vco.filter_levels(corner), "xvco.xvi", corner.vdd)
    worst = 0.0
    for band in bands:
        try:
            control = vco_measure.control_for(frequency[band], TARGET_GHZ, ENDS)
        except measure.MeasureError as problem:
            raise sim.SimError(f"band {band}: {problem}") from None
        print(f"band {band} at {control:.4f} V", flush=True)
        params = {"vctrl": f"{control:.5f}", "stop": f"{STOP:g}", "band3": band >> 3 & 1, "band2": band >> 2 & 1,
                  "band1": band >> 1 & 1, "band0": band & 1}
        sim.run(corner, "benches/quad.sp", f"quad_b{band:02d}", params=params, outputs=["quad.dat"], extra=start)
        time, *phases = sim.read_columns(corner.folder / "quad.dat")
        try:
            edges = [measure.crossings(time, phase, corner.vdd / 2) for phase in phases]
            edges = [edge[edge >= SETTLE] for edge in edges]
            ring_period = measure.period(edges[0])
            error = measure.quad_error(edges, ring_period)
        except measure.MeasureError as problem:
            raise sim.SimError(f"band {band}: {problem}") from None
        print(f"  {1e-9 / ring_period:.3f} GHz, quadrature error {1e12 * error:.2f} ps", flush=True)
        worst = max(worst, error)
    return {"quad_error_ps": 1e12 * worst, "quad_bands": float(len(bands))}


if __name__ == "__main__":
    sim.main(measure_bench)
