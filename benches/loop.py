"""Closed loop at one corner: the settling run and ten reference cycles on transistors."""

import argparse
import sys

import numpy as np

from legpll import loopcalc, measure, sim

F_REF = 400e6
T_REF = 1 / F_REF
N = 8
BANDWIDTH = 6e6
V_LOW, V_MID, V_HIGH = 0.25, 0.35, 0.45
R, C1, C2 = 3.6e3, 20e-12, 1.5e-12
LOCK_WINDOW = 40
# lock: no cycle slip and a steady phase; the static error is judged by its own row
LOCK_OFFSET_MAX = 250e-12
LOCK_WANDER_MAX = 2e-12
SPUR_CYCLES = 20

# settling run
SETTLE_RELEASE = 12e-9
SETTLE_STEP = 15e-9
SETTLE_TIME = 380e-9
PHASE_STEP = 100e-12

# transistor run: hold released in lock, then a small reference step and ten cycles
TRANSISTOR_RELEASE = 6e-9
TRANSISTOR_CYCLES = 10
TRANSISTOR_STEP = 150e-12
TRANSISTOR_SETTLE = 2

BEHAVIOURAL = ["benches/behavioural/bias.sp", "benches/behavioural/pfd.sp", "benches/behavioural/cp.sp",
               "spice/lpf.sp", "benches/behavioural/vpreset.sp", "benches/behavioural/vco.sp",
               "benches/behavioural/divider.sp", "benches/behavioural/calcount.sp",
               "benches/behavioural/lockdet.sp"]


def code_params(prefix, value, width):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


class Loop:
    """The loop's decks at one corner, on transistors or on the behavioural blocks."""

    def __init__(self, corner, behavioural=False):
        self.corner = corner
        self.behavioural = behavioural
        self.cpu_seconds = 0.0
        self.runs = 0
        self.measured = {}

    def deck(self, path):
        if not self.behavioural:
            return path
        text = (sim.ROOT / path).read_text()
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
        if (band, vctrl) in self.measured:
            return self.measured[band, vctrl]
        name = f"vco_b{band:02d}_{round(vctrl * 1000)}mv"
        params = code_params("band", band, 4) | {"vctrl": vctrl}
        self.run("benches/loop_vco.sp", name, params, ["vco.dat"])
        time, tap, _ = sim.read_columns(self.corner.folder / "vco.dat")
        edges = measure.crossings(time, tap, self.corner.vdd / 2)
        edges = edges[edges >= time[-1] * 0.4]
        frequency = 1 / measure.period(edges)
        print(f"  band {band:2d} at {vctrl:.3f} V: {frequency / 1e9:.4f} GHz", file=sys.stderr)
        self.measured[band, vctrl] = frequency
        return frequency

    def choose_band(self, target):
        """Fastest band whose frequency at the low tap lies at least 15 % of a span below the target."""
        rising = self.frequency(15, V_LOW) > self.frequency(0, V_LOW)

        def fits(band):
            f_low, f_high = self.frequency(band, V_LOW), self.frequency(band, V_HIGH)
            return f_low <= target - 0.15 * (f_high - f_low)

        # search over codes ordered from slowest to fastest
        order = list(range(16)) if rising else list(range(15, -1, -1))
        if not fits(order[0]):
            raise sim.SimError(f"even the slowest band runs above {target / 1e9:.3f} GHz at the low tap")
        low, high = 0, 15
        while low < high:
            middle = (low + high + 1) // 2
            if fits(order[middle]):
                low = middle
            else:
                high = middle - 1
        return order[low]

    def operating_point(self, band, target):
        """Control voltage for the target, and the band's curve as a quadratic about it."""
        volts = np.array([V_LOW, V_MID, V_HIGH])
        freqs = np.array([self.frequency(band, volt) for volt in volts])
        if not freqs[0] <= target <= freqs[2]:
            raise sim.SimError(f"band {band} spans {freqs[0] / 1e9:.3f} to {freqs[2] / 1e9:.3f} GHz, "
                               f"short of {target / 1e9:.3f} GHz")
        fit = np.polyfit(volts, freqs, 2)
        roots = [root.real for root in np.roots(fit - np.array([0, 0, target]))
                 if abs(root.imag) < 1e-12 and V_LOW - 0.01 <= root.real <= V_HIGH + 0.01]
        vctrl = float(min(roots, key=lambda root: abs(root - V_MID)))
        slope = float(np.polyval(np.polyder(fit), vctrl))
        return vctrl, slope, float(fit[0])


def edges_of(time, wave, level):
    return measure.crossings(time, wave, level)


def transistor_runs(loop, band, trim, vctrl):
    """Align the reference on the divider with the pump held, then ten cycles in lock after a small step."""
    corner = loop.corner
    half = corner.vdd / 2
    params = code_params("band", band, 4) | code_params("trim", trim, 4) | {
        "s1": 0, "s0": 0, "vctrl0": f"{vctrl:.5f}", "t_release": f"{TRANSISTOR_RELEASE:.4g}"}

    # align on the divider's edges, pump held
    probe = params | {"hold": 1, "t_stop": f"{TRANSISTOR_RELEASE + 2e-9:.4g}", "t_step": "1u", "t_align": "0.5n"}
    loop.run("benches/loop.sp", "loop_align", probe, ["loop.dat"])
    time, ref, fb, _, _, tap, *_ = sim.read_columns(corner.folder / "loop.dat")
    ref_edges, fb_edges, tap_edges = (edges_of(time, wave, half) for wave in (ref, fb, tap))
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise sim.SimError("the alignment run shows no reference or divider edges")
    chain = ref_edges[0] - 0.5e-9
    last_fb = fb_edges[fb_edges < TRANSISTOR_RELEASE + 2e-9][-1]
    earlier_taps = tap_edges[tap_edges < last_fb]
    if earlier_taps.size == 0:
        raise sim.SimError("the alignment run shows no tap edge before the divider's")
    divider_delay = float(last_fb - earlier_taps[-1])
    align = (last_fb - chain) % T_REF

    # ten cycles from release, the reference stepped late at release
    stop = TRANSISTOR_RELEASE + (TRANSISTOR_CYCLES + 0.5) * T_REF
    ten = params | {"hold": 0, "t_align": f"{align:.6g}", "t_step": f"{TRANSISTOR_RELEASE - 0.5e-9:.4g}",
                    "phase_step": f"{TRANSISTOR_STEP:.4g}", "t_stop": f"{stop:.6g}"}
    loop.run("benches/loop.sp", "loop_ten", ten, ["loop.dat"])
    time, ref, fb, vctrl_wave, supply, tap, *_ = sim.read_columns(corner.folder / "loop.dat")
    ref_edges, fb_edges, tap_edges = (edges_of(time, wave, half) for wave in (ref, fb, tap))
    after = fb_edges[fb_edges > TRANSISTOR_RELEASE]
    counts = [int(np.count_nonzero((tap_edges > start) & (tap_edges <= stop_edge)))
              for start, stop_edge in zip(after[:-1], after[1:])]
    count_right = len(counts) >= TRANSISTOR_CYCLES - 1 and all(count == N for count in counts)
    offsets = measure.edge_offsets(ref_edges[ref_edges > TRANSISTOR_RELEASE], fb_edges)
    # the reference steps late, so the divider leads and the pump must pull vctrl down; the first
    # cycles after release are left out, since the pump's dummy and output branches trade charge there
    first = TRANSISTOR_RELEASE + TRANSISTOR_SETTLE * T_REF
    start_level = float(np.mean(vctrl_wave[(time >= first - T_REF) & (time < first)]))
    end_level = float(np.mean(vctrl_wave[time > time[-1] - T_REF]))
    correction = end_level - start_level
    correction_right = bool(correction < 0 and np.mean(offsets) < 0)
    tail = time >= time[-1] - 5 * T_REF
    power = -np.trapezoid(supply[tail], time[tail]) / (time[tail][-1] - time[tail][0]) * corner.vdd
    print(f"transistor run: divider delay {divider_delay * 1e12:.1f} ps, counts {counts}, "
          f"vctrl {start_level:.4f} to {end_level:.4f} V", file=sys.stderr)
    return {"divider_delay_ps": divider_delay * 1e12, "count_right": int(count_right),
            "correction_right": int(correction_right), "correction_mv": correction * 1e3,
            "power_mw": power * 1e3, "chain": chain}


def settling_run(loop, trim, vctrl, slope, curvature, divider_delay, chain):
    """Transistor detector, pump, filter and bias around the fitted oscillator and divider."""
    corner = loop.corner
    half = corner.vdd / 2
    target = N * F_REF
    # the model's first divided edge falls at the divider delay; put the reference edge there
    align = (divider_delay - chain) % T_REF
    params = code_params("trim", trim, 4) | {
        "vctrl0": f"{vctrl:.5f}", "f0": f"{target:.6g}", "k1": f"{slope:.6g}", "k2": f"{curvature:.6g}",
        "v0": f"{vctrl:.5f}", "n": N, "delay": f"{divider_delay:.4g}", "t_align": f"{align:.6g}",
        "t_release": f"{SETTLE_RELEASE:.4g}", "t_step": f"{SETTLE_STEP:.4g}",
        "phase_step": f"{PHASE_STEP:.4g}", "t_stop": f"{SETTLE_STEP + SETTLE_TIME:.4g}"}
    loop.run("benches/loop_settle.sp", "loop_settle", params, ["settle.dat"])
    time, ref, fb, vctrl_wave, supply, *_ = sim.read_columns(corner.folder / "settle.dat")
    ref_edges, fb_edges = edges_of(time, ref, half), edges_of(time, fb, half)
    locked, offset = measure.lock_state(ref_edges, fb_edges, T_REF, LOCK_WINDOW, LOCK_OFFSET_MAX, LOCK_WANDER_MAX)
    tail = time >= time[-1] - SPUR_CYCLES * T_REF
    ripple = measure.first_harmonic(time[tail], vctrl_wave[tail], F_REF)
    np.savez_compressed(corner.folder / "lock.npz", time=time, ref=ref, fb=fb, vctrl=vctrl_wave,
                        ref_edges=ref_edges, fb_edges=fb_edges, step=SETTLE_STEP)
    print(f"settling run: locked {locked}, offset {offset * 1e12:.2f} ps, ripple {ripple * 1e6:.2f} uV",
          file=sys.stderr)
    return {"locked": int(locked), "offset": offset, "ripple": ripple,
            "vctrl_final": float(np.mean(vctrl_wave[tail]))}


def measure_bench(corner):
    loop = Loop(corner)
    target = N * F_REF

    # band, operating point and trim from the oscillator at this corner
    print(f"oscillator at {corner}", file=sys.stderr)
    band = loop.choose_band(target)
    vctrl, slope, curvature = loop.operating_point(band, target)
    r, c1, c2 = R * corner.rscale, C1 * corner.cscale, C2 * corner.cscale
    trim = loopcalc.trim_for_bandwidth(slope, N, r, c1, c2, BANDWIDTH)
    unity, margin = loopcalc.crossover(loopcalc.icp_of_code(trim), slope, N, r, c1, c2)
    print(f"band {band}, vctrl {vctrl:.4f} V, Kvco {slope / 1e9:.3f} GHz/V, trim {trim}: "
          f"crossover {unity / 1e6:.2f} MHz, margin {margin:.1f} deg", file=sys.stderr)

    transistor = transistor_runs(loop, band, trim, vctrl)
    settle = settling_run(loop, trim, vctrl, slope, curvature, transistor["divider_delay_ps"] * 1e-12,
                          transistor["chain"])
    locked = settle["locked"] and transistor["count_right"] and transistor["correction_right"]

    return {
        "locked": int(locked),
        "static_phase_error_ps": abs(settle["offset"]) * 1e12,
        "ref_spur_dbc": measure.spur_dbc(settle["ripple"], slope, F_REF),
        "power_mw": transistor["power_mw"],
        "settle_locked": settle["locked"],
        "settle_offset_ps": settle["offset"] * 1e12,
        "settle_ripple_uv": settle["ripple"] * 1e6,
        "settle_vctrl_v": settle["vctrl_final"],
        "transistor_count_right": transistor["count_right"],
        "transistor_correction_right": transistor["correction_right"],
        "transistor_correction_mv": transistor["correction_mv"],
        "divider_delay_ps": transistor["divider_delay_ps"],
        "band": band,
        "trim": trim,
        "vctrl_preset_v": vctrl,
        "kvco_ghz_per_v": slope / 1e9,
        "crossover_mhz": unity / 1e6,
        "phase_margin_deg": margin,
        "cpu_seconds": loop.cpu_seconds,
        "runs": loop.runs,
    }


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__).parse_args()
    sim.main(measure_bench)
