"""Whole loop on the behavioural blocks at typical, outside signoff."""

import argparse
import sys
from pathlib import Path

# Python puts this script's folder first on the path, where benches/model.py would shadow the model
# package, so put the repository's root there.
if __name__ == "__main__" and Path(sys.path[0]).resolve() == Path(__file__).resolve().parent:
    sys.path[0] = str(Path(__file__).resolve().parents[1])

import numpy as np  # noqa: E402

from benches import loop as bench  # noqa: E402
from legpll import measure, sim  # noqa: E402
from model.coldstart import ColdStartError, cold_start  # noqa: E402
from model.params import Params  # noqa: E402

# the typical parameter set that the logic bench uses too
TYPICAL = sim.ROOT / "tests/cases/model_tt.json"
OSCILLATOR = ".include benches/behavioural/vco.sp\n"
DRIVERS = (".include benches/drivers.sp\n", ".include benches/behavioural/drivers.sp\n")


def curve_params(params):
    """.param lines that give the behavioural oscillator the band curves of a parameter set, a cubic fitted
    to each band of the table in GHz, held to the table's range.

    The model's own curve is a spline through the same points, which the preset search starts from
    and then refines on this oscillator.
    """
    control = np.asarray(params.band_control, dtype=float)
    lines = [f".param vco_low={control[0]:.9g} vco_high={control[-1]:.9g}"]
    for band, row in enumerate(params.band_table):
        cubic = np.polyfit(control, np.asarray(row, dtype=float), 3)
        terms = [f"vco_k{3 - power}_{band}={coefficient / 1e9:.12g}" for power, coefficient in enumerate(cubic)]
        lines.append(".param " + " ".join(terms))
    return "\n".join(lines)


class BehaviouralLoop(bench.Loop):
    """The loop's decks on the behavioural blocks and drivers, the oscillator on the band curves of a
    parameter set."""

    def __init__(self, corner, params):
        super().__init__(corner, behavioural=True)
        self.curves = curve_params(params)

    def deck(self, path, resume=False):
        text = super().deck(path, resume)
        if OSCILLATOR not in text or DRIVERS[0] not in text:
            raise sim.SimError(f"{path} does not take the behavioural oscillator and the bench drivers")
        return text.replace(OSCILLATOR, OSCILLATOR + self.curves + "\n").replace(*DRIVERS)


def main():
    corner = sim.local_corner("tt", sim.ROOT / "build/loop_behavioural")
    params = Params.from_json(TYPICAL)
    loop = BehaviouralLoop(corner, params)
    target = bench.N * bench.F_REF

    # take band and trim from the logic's calibration around the typical model
    print(f"cold start of the logic around {TYPICAL.name}, N = {bench.N}", file=sys.stderr)
    band, trim = bench.logic_codes(cold_start(params, bench.N, folder=corner.folder / "coldstart"))
    calibration = bench.calibrate(loop, params, band, trim, target)
    vctrl = calibration.vctrl

    # align, step the reference and settle in one run
    params = bench.code_params("band", band, 4) | bench.code_params("trim", trim, 4) | {
        "s1": 0, "s0": 0, "vctrl0": f"{vctrl:.5f}", "t_release": "12n"}
    loop.run("benches/loop.sp", "loop_align", params | {"hold": 1, "t_stop": "14n", "t_step": "1u"}, ["loop.dat"])
    time, ref, fb, *_ = sim.read_columns(corner.folder / "loop.dat")
    ref_edges, fb_edges = (measure.crossings(time, wave, corner.vdd / 2) for wave in (ref, fb))
    align = (fb_edges[fb_edges < 14e-9][-1] - (ref_edges[0] - 0.5e-9)) % bench.T_REF
    run = params | {"hold": 0, "t_align": f"{align:.6g}", "t_step": "15n", "t_stop": "395n"}
    loop.run("benches/loop.sp", "loop", run, ["loop.dat"])
    time, ref, fb, *_ = sim.read_columns(corner.folder / "loop.dat")
    ref_edges, fb_edges = (measure.crossings(time, wave, corner.vdd / 2) for wave in (ref, fb))
    locked, offset = measure.lock_state(ref_edges, fb_edges, bench.T_REF, bench.LOCK_WINDOW,
                                        bench.LOCK_OFFSET_MAX, bench.LOCK_WANDER_MAX)
    sim.report({"locked": int(locked), "static_phase_error_ps": abs(offset) * 1e12,
                "cpu_seconds": loop.cpu_seconds})
    if not locked:
        raise sim.SimError("the loop on the behavioural blocks does not lock")


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        main()
    except (sim.SimError, ColdStartError, ValueError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
