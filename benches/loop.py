"""Closed loop on transistors at one corner."""

import argparse
import math
import os
import sys

import numpy as np

from legpll import loopcalc, measure, sim

F_REF = 400e6
T_REF = 1 / F_REF
N = 8
BANDWIDTH = 6e6
V_LOW, V_MID, V_HIGH = 0.25, 0.35, 0.45
R, C1, C2 = 5.3e3, 20e-12, 1.25e-12
LOCK_WINDOW = 40
LOCK_OFFSET_MAX = 50e-12
LOCK_WANDER_MAX = 2e-12
SETTLE = 450e-9
T_STEP = 10e-9
PHASE_STEP = 100e-12
BEHAVIOURAL = ["benches/behavioural/bias.sp", "benches/behavioural/pfd.sp", "benches/behavioural/cp.sp",
               "spice/lpf.sp", "benches/behavioural/vpreset.sp", "benches/behavioural/vco.sp",
               "benches/behavioural/divider.sp", "benches/behavioural/calcount.sp",
               "benches/behavioural/lockdet.sp"]


def bits(value, width):
    return {index: (value >> index) & 1 for index in range(width)}


def code_params(prefix, value, width):
    return {f"{prefix}{index}": bit for index, bit in bits(value, width).items()}


class Loop:
    """The loop's decks at one corner, on transistors or on the behavioural blocks."""

    def __init__(self, corner, behavioural=False):
        self.corner = corner
        self.behavioural = behavioural
        self.cpu_seconds = 0.0
        self.runs = 0

    def deck(self, path):
        text = (sim.ROOT / path).read_text()
        if not self.behavioural:
            return path
        levels = "\n".join(f".include {name}" for name in BEHAVIOURAL)
        text = text.replace(".include cells.spice\n", levels + "\n")
        for level in ("cp", "vco", "divider", "lockdet"):
            text = text.replace(f".include spice/{level}.sp\n", "")
        return text

    def run(self, path, name, params, outputs):
        log = sim.run(self.corner, self.deck(path), name, params, outputs)
        self.cpu_seconds += sim.run.cpu_seconds
        self.runs += 1
        return log

    # oscillator alone
    def frequency(self, band, vctrl):
        name = f"vco_b{band:02d}_{round(vctrl * 1000)}mv"
        params = code_params("band", band, 4) | {"vctrl": vctrl}
        self.run("benches/loop_vco.sp", name, params, ["vco.dat"])
        time, tap, _ = sim.read_columns(self.corner.folder / "vco.dat")
        edges = measure.crossings(time, tap, self.corner.vdd / 2)
        edges = edges[time[-1] / 3 <= edges]
        frequency = 1 / measure.period(edges)
        print(f"  band {band:2d} at {vctrl:.3f} V: {frequency / 1e9:.4f} GHz", file=sys.stderr)
        return frequency

    def choose_band(self, target):
        """Fastest band whose frequency at the low tap lies at least 15 % of a span below the target."""
        low, high = 0, 15
        curves = {}
        while low < high:
            middle = (low + high) // 2
            f_low = self.frequency(middle, V_LOW)
            f_high = self.frequency(middle, V_HIGH)
            curves[middle] = (f_low, f_high)
            if f_low <= target - 0.15 * (f_high - f_low):
                high = middle
            else:
                low = middle + 1
        return low

    def operating_point(self, band, target):
        """Control voltage for the target and the oscillator gain there, from three points of the band."""
        volts = np.array([V_LOW, V_MID, V_HIGH])
        freqs = np.array([self.frequency(band, volt) for volt in volts])
        if not (freqs[0] <= target <= freqs[2]):
            raise sim.SimError(f"band {band} spans {freqs[0] / 1e9:.3f} to {freqs[2] / 1e9:.3f} GHz, "
                               f"short of {target / 1e9:.3f} GHz")
        fit = np.polyfit(volts, freqs, 2)
        roots = np.roots(fit - np.array([0, 0, target]))
        vctrl = float(min((root.real for root in roots if abs(root.imag) < 1e-12 and V_LOW - 0.01 <= root.real <= V_HIGH + 0.01),
                          key=lambda root: abs(root - V_MID)))
        kvco = float(np.polyval(np.polyder(fit), vctrl))
        return vctrl, kvco

    # closed loop
    def align(self, params):
        """Reference start that puts its first edge on the divider's, from a short run with the pump held."""
        probe = params | {"hold": 1, "t_stop": "12n", "t_step": "100n", "t_align": "0.5n"}
        self.run("benches/loop.sp", "loop_align", probe, ["loop.dat"])
        time, ref, fb, *_ = sim.read_columns(self.corner.folder / "loop.dat")
        half = self.corner.vdd / 2
        ref_edges = measure.crossings(time, ref, half)
        fb_edges = measure.crossings(time, fb, half)
        if ref_edges.size < 2 or fb_edges.size < 2:
            raise sim.SimError("the alignment run shows no reference or divider edges")
        chain = ref_edges[0] - 0.5e-9
        first_fb = fb_edges[fb_edges > 2e-9][0]
        start = (first_fb - chain) % T_REF
        return start

    def settle(self, params):
        self.run("benches/loop.sp", "loop", params, ["loop.dat"])
        return sim.read_columns(self.corner.folder / "loop.dat")


def measure_bench(corner, behavioural=False):
    loop = Loop(corner, behavioural)
    target = N * F_REF

    # band, operating point and trim
    print(f"oscillator at {corner}", file=sys.stderr)
    band = loop.choose_band(target)
    vctrl, kvco = loop.operating_point(band, target)
    r, c1, c2 = R * corner.rscale, C1 * corner.cscale, C2 * corner.cscale
    trim = loopcalc.trim_for_bandwidth(kvco, N, r, c1, c2, BANDWIDTH)
    unity, margin = loopcalc.crossover(loopcalc.icp_of_code(trim), kvco, N, r, c1, c2)
    print(f"band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, trim {trim}: "
          f"crossover {unity / 1e6:.2f} MHz, margin {margin:.1f} deg", file=sys.stderr)

    params = code_params("band", band, 4) | code_params("trim", trim, 4) | {
        "s1": 0, "s0": 0, "vctrl0": f"{vctrl:.5f}", "phase_step": f"{PHASE_STEP:.4g}",
        "t_step": f"{T_STEP:.4g}", "t_stop": f"{T_STEP + SETTLE:.4g}", "t_save": 0}

    # align, then step the reference and settle
    params["t_align"] = f"{loop.align(params):.6g}"
    print(f"reference aligned at {float(params['t_align']) * 1e9:.4f} ns; settling", file=sys.stderr)
    time, ref, fb, vctrl_wave, supply, *_ = loop.settle(params)

    # lock and static phase error at the PFD's inputs
    half = corner.vdd / 2
    ref_edges = measure.crossings(time, ref, half)
    fb_edges = measure.crossings(time, fb, half)
    locked, offset = measure.lock_state(ref_edges, fb_edges, T_REF, LOCK_WINDOW, LOCK_OFFSET_MAX, LOCK_WANDER_MAX)
    print(f"locked {locked}, mean offset {offset * 1e12:.2f} ps over the last {LOCK_WINDOW} cycles", file=sys.stderr)

    # spur and power over the last 20 reference cycles
    tail = time >= time[-1] - 20 * T_REF
    ripple = measure.first_harmonic(time[tail], vctrl_wave[tail], F_REF)
    power = -np.trapezoid(supply[tail], time[tail]) / (time[tail][-1] - time[tail][0]) * corner.vdd

    figures = {
        "locked": 1 if locked else 0,
        "static_phase_error_ps": abs(offset) * 1e12,
        "ref_spur_dbc": measure.spur_dbc(ripple, kvco, F_REF),
        "power_mw": power * 1e3,
        "band": band,
        "trim": trim,
        "vctrl_preset_v": vctrl,
        "vctrl_final_v": float(np.mean(vctrl_wave[tail])),
        "kvco_ghz_per_v": kvco / 1e9,
        "crossover_mhz": unity / 1e6,
        "phase_margin_deg": margin,
        "ripple_uv": ripple * 1e6,
        "cpu_seconds": loop.cpu_seconds,
        "runs": loop.runs,
    }
    np.savez_compressed(corner.folder / "lock.npz", time=time, ref=ref, fb=fb, vctrl=vctrl_wave,
                        ref_edges=ref_edges, fb_edges=fb_edges)
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="run on the behavioural blocks at tt, outside signoff")
    arguments = parser.parse_args()
    if arguments.behavioural:
        local = sim.local_corner("tt", sim.ROOT / "build/loop_behavioural")
        try:
            sim.report(measure_bench(local, behavioural=True))
        except (sim.SimError, measure.MeasureError) as problem:
            print(f"bench failed: {problem}", file=sys.stderr)
            sys.exit(1)
    else:
        sim.main(measure_bench)
