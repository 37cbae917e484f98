"""Whole loop on the behavioural blocks at typical, outside signoff."""

import sys

from legpll import measure, sim
from model.coldstart import cold_start
from model.params import Params

sys.path.append(str(sim.ROOT / "benches"))
import loop as bench  # noqa: E402

# the typical parameter set that the logic bench uses too
TYPICAL = sim.ROOT / "tests/cases/model_tt.json"


def main():
    corner = sim.local_corner("tt", sim.ROOT / "build/loop_behavioural")
    loop = bench.Loop(corner, behavioural=True)
    target = bench.N * bench.F_REF

    # take band and trim from the logic's calibration around the typical model
    params = Params.from_json(TYPICAL)
    band, trim = bench.logic_codes(cold_start(params, bench.N))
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


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
