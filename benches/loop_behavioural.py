"""Whole loop on the behavioural blocks at typical, outside signoff."""

import sys

from legpll import loopcalc, measure, sim

sys.path.insert(0, str(sim.ROOT / "benches"))
import loop as bench  # noqa: E402


def main():
    corner = sim.local_corner("tt", sim.ROOT / "build/loop_behavioural")
    loop = bench.Loop(corner, behavioural=True)
    target = bench.N * bench.F_REF
    band = loop.choose_band(target)
    vctrl, slope, _ = loop.operating_point(band, target)
    trim = loopcalc.trim_for_bandwidth(slope, bench.N, bench.R, bench.C1, bench.C2, bench.BANDWIDTH)
    print(f"band {band}, vctrl {vctrl:.4f} V, Kvco {slope / 1e9:.3f} GHz/V, trim {trim}")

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
