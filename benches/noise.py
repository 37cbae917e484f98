"""Noise bench"""

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# Python puts this script's folder first on the path, where benches/model.py would shadow the model
# package of the same name, so drop it.
if sys.path and Path(sys.path[0]).resolve() == Path(__file__).resolve().parent:
    sys.path.pop(0)

from benches import vco as vco_bench  # noqa: E402
from legpll import noise, sim  # noqa: E402
from model import fit  # noqa: E402
from model import loop as model_loop  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
N = 8
CARRIER = N * fit.F_REF

# kicks: about 1 % of a ring node's charge swing (about 27 fF and 0.44 V at tt), and a vtail kick that
# moves the phase about as far
RING_CHARGE = 0.12e-15
TAIL_CHARGE = 0.5e-15
KICK_WIDTH = 4e-12
KICK_EDGE = 1e-12
# A kick's disturbance takes two to three cycles to die away on a ring node and five on vtail, and the
# fit leaves those cycles out (scratch run at tt: 0.6 fs left with these guards, 1.8 fs with 1.5 and 4).
RING_KICKS = 32
TAIL_KICKS = 12
RING_SPACING = 4 + 1 / RING_KICKS
TAIL_SPACING = 8 + 1 / TAIL_KICKS
RING_GUARD = 2.6
TAIL_GUARD = 5.5
RESIDUAL_LIMIT = 0.05
START = 4e-9
STEPS_A_CYCLE = 200
HARMONICS = 8

# forced current steps on vtail for df/dI, each held for a plateau and read over its last part
FORCED_CURRENT = 8e-6
FORCED_PLATEAU = 4e-9
FORCED_READ = 3e-9

BIAS_POINTS = 32
DEVICE_FREQUENCY = 1e6
RING_NODES = ("ring1p", "ring1n", "ring2p", "ring2n", "ring3p", "ring3n", "ring4p", "ring4n")
# stage 1's outp is ring1p; its inputs are ring4n and ring4p (the ring is crossed there)
STAGE_TERMINALS = {"inp": "ring4n", "inn": "ring4p", "outp": "ring1p", "outn": "ring1n", "tail": "vtail"}
STAGE_DEVICES = {"n.xcell.nmainp1": True, "n.xcell.nmainn1": False, "n.xcell.nkeepp1": True,
                 "n.xcell.nkeepn1": False}

# shares of the V-I stage and bias, by device, a name that ends in a dot standing for a whole
# instance; the bench's own loads and sense resistor are checked to be quiet and left out of the sum
SHARES = {
    "bias_core": ("n.xbias.", "r.xbias."),
    "bias": ("n.xvi.nrefdiode", "n.xvi.nptat", "r.xvi.rptat", "n.xvi.nptatn", "n.xvi.nptatp", "n.xvi.nholdp",
             "n.xvi.nholdn"),
    "threshold": ("n.xvi.nthbias", "n.xvi.nthsense", "n.xvi.nthfollow", "r.xvi.rth", "n.xvi.nthdiode",
                  "n.xvi.nfixed", "r.xvi.rfixed", "n.xvi.nfixedn", "n.xvi.nfixedp"),
    "control": ("n.xvi.ncontrol", "r.xvi.rdegen", "n.xvi.nvidiode", "n.xvi.nvishare"),
    "bench": ("npumpdiode", "rsense", "n.xhold."),
}

# edges: stages from the oscillator tap to fb (tap buffer 2, prescaler 3, retiming flop 2, driver 1)
# and from a detector input to the pump switch (evaluate, transfer gate, driver)
EDGE_STAGES = {"fb": 8, "up": 3, "dn": 3}
FLICKER_PARAMETERS = ("noia", "noib", "noic", "ef", "em")

PLOT_RANGE = (1e4, 1e9)


def progress(text):
    print(text, file=sys.stderr, flush=True)


# band and trim as the logic picks them
def calibration(corner):
    """The block runs that the logic's band search and trim read, and a cold start of the logic at N = 8.

    The divider and the lock detector never act before TRACK, where the cold start is cut, so they
    are not fitted.
    """
    progress(f"fit, and cold starts of the logic at N = {N}, cut after TRIM")
    params, band, trim = fit.fit_for_codes(corner, f"noise bench (benches/noise.py) at {corner.name}, wl {corner.wl:g}",
                                           N, corner.folder / "coldstart", lock_detector=False, divider=None)
    params.to_json(corner.folder / "noise_params.json")
    levels = vco_bench.filter_levels(corner.part("fit_vi"))
    vctrl = model_loop.lock_point(params, band, N)
    if vctrl is None:
        raise sim.SimError(f"band {band} can't reach {CARRIER / 1e9:g} GHz in the band table")
    progress(f"  band {band}, trim {trim}, lock point {vctrl:.4f} V")
    return params, band, trim, vctrl, levels


# impulse sensitivity
def kick_source(name, node, times, charge):
    """A current source that puts charge into node at each of times, as short trapezoids."""
    amplitude = charge / (KICK_WIDTH + KICK_EDGE)
    points = ["0 0"]
    for time in times:
        start = time - KICK_WIDTH / 2 - KICK_EDGE
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {amplitude:.6e}",
                   f"{start + KICK_EDGE + KICK_WIDTH:.6e} {amplitude:.6e}",
                   f"{start + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
    return f"{name} 0 xvco.{node} pwl({' '.join(points)})"


def kick_schedule(period):
    ring = START + period * RING_SPACING * (np.arange(RING_KICKS) + 0.5)
    tail_start = ring[-1] + 2 * period
    tail = tail_start + period * TAIL_SPACING * (np.arange(TAIL_KICKS) + 0.5)
    forced = tail[-1] + 2 * period + TAIL_GUARD * period
    return ring, tail, forced


def code_params(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(4)}


def isf_run(corner, band, vctrl, frequency, levels):
    """One transient of the free-running oscillator: ring kicks, vtail kicks, then vtail forced up and down."""
    period = 1 / frequency
    ring, tail, forced = kick_schedule(period)
    stop = forced + 2 * FORCED_PLATEAU
    force = (f"Iforce 0 xvco.vtail pwl(0 0 {forced:.6e} 0 {forced + 20e-12:.6e} {FORCED_CURRENT:.6e} "
             f"{forced + FORCED_PLATEAU:.6e} {FORCED_CURRENT:.6e} {forced + FORCED_PLATEAU + 20e-12:.6e} "
             f"{-FORCED_CURRENT:.6e})")
    extra = "\n".join([kick_source("Iring", "ring1p", ring, RING_CHARGE),
                       kick_source("Itail", "vtail", tail, TAIL_CHARGE), force,
                       vco_bench.filter_start(levels, "xvco.xvi", corner.vdd)])
    params = {**code_params(band), "vctrl0": f"{vctrl:.6f}", "stop": f"{stop:.6e}",
              "step": f"{period / STEPS_A_CYCLE:.4e}"}
    progress(f"impulse sensitivity: {RING_KICKS} kicks on ring1p and {TAIL_KICKS} on vtail, then vtail forced "
             f"{1e6 * FORCED_CURRENT:+.0f} and {-1e6 * FORCED_CURRENT:+.0f} uA, {1e9 * stop:.0f} ns at "
             f"{STEPS_A_CYCLE} steps a cycle")
    sim.run(corner, "benches/noise_isf.sp", "noise_isf", params=params, outputs=["noise_isf.dat"], extra=extra)
    columns = sim.read_columns(corner.folder / "noise_isf.dat")
    waves = dict(zip(RING_NODES + ("vtail", "tap"), columns[1:]))
    return columns[0], waves, ring, tail, forced


def ring_crossings(time, waves, after):
    """Rising and falling crossings of each stage's differential output after a time, one array an edge."""
    classes = []
    for stage in range(1, 5):
        difference = waves[f"ring{stage}p"] - waves[f"ring{stage}n"]
        for rising in (True, False):
            edges = noise.crossings(time, difference, rising)
            classes.append(edges[edges > after])
    return classes


def analyse_isf(time, waves, ring, tail, forced, frequency):
    """Sensitivities of ring1p and vtail against phase, the bias points of one clean cycle, df/dI."""
    period_guess = 1 / frequency
    kicked = time < forced
    classes = ring_crossings(time[kicked], {name: wave[kicked] for name, wave in waves.items()},
                             START - 4 * period_guess)
    kicks = np.concatenate([ring, tail])
    guards = np.concatenate([np.full(ring.size, RING_GUARD), np.full(tail.size, TAIL_GUARD)])
    period, shifts, residual = noise.kick_shifts(classes, kicks, guards * period_guess)
    progress(f"  free-running at {1e-9 / period:.4f} GHz, crossing fit residual {1e15 * residual:.1f} fs")
    if residual > RESIDUAL_LIMIT * float(np.median(np.abs(shifts[:ring.size]))):
        raise sim.SimError(f"the crossing fit leaves {1e15 * residual:.1f} fs, too much beside the kicks' shifts")

    # phases from the rising crossings of stage 1
    reference = classes[0]
    node = noise.sensitivity(shifts[:ring.size], period, RING_CHARGE)
    supply = noise.sensitivity(shifts[ring.size:], period, TAIL_CHARGE)
    ring_phases = noise.kick_phases(ring, reference, period)
    node_fit = noise.fourier_fit(ring_phases, node, HARMONICS)
    tail_fit = noise.fourier_fit(noise.kick_phases(tail, reference, period), supply, TAIL_KICKS // 2 - 1)

    # bias points of the last whole cycle before the first kick
    starts = reference[reference < ring[0] - period]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = starts[-1] + phases * period
    bias = {name: np.interp(moments, time, wave) for name, wave in waves.items()}

    # each node's delay after ring1p, from its rising mid-swing crossing
    shifts_of_nodes = []
    window = (time > starts[-1] - period) & (time < starts[-1] + 2 * period)
    middle = 0.5 * (waves["ring1p"][window].max() + waves["ring1p"][window].min())
    first = noise.crossings(time[window], waves["ring1p"][window] - middle)
    for name in RING_NODES:
        edges = noise.crossings(time[window], waves[name][window] - middle)
        later = edges[edges >= first[0]]
        shifts_of_nodes.append(float(((later[0] - first[0]) / period) % 1.0))

    # df/dI from the two forced plateaus
    stage = waves["ring1p"] - waves["ring1n"]
    rates = []
    for index in range(2):
        end = forced + (index + 1) * FORCED_PLATEAU
        inside = (time > end - FORCED_READ) & (time <= end)
        edges = noise.crossings(time[inside], stage[inside])
        if edges.size < 4:
            raise sim.SimError("too few cycles in a forced-current plateau")
        rates.append((edges.size - 1) / (edges[-1] - edges[0]))
    hertz_per_amp = (rates[0] - rates[1]) / (2 * FORCED_CURRENT)
    tail_mean = float(np.mean(waves["vtail"][(time > START) & kicked]))
    progress(f"  df/dI {hertz_per_amp * 1e-12:.3f} GHz/mA from the forced steps, "
             f"{tail_fit[0] / (2 * math.pi) * 1e-12:.3f} GHz/mA "
             f"from the vtail kicks' mean, vtail {tail_mean:.4f} V")
    progress(f"  ring1p sensitivity rms {np.sqrt(np.mean(node ** 2)) * 1e-15:.3f} rad/fC, "
             f"mean {node_fit[0] * 1e-15:+.4f} rad/fC over {ring.size} kicks")
    return {"period": period, "node_gamma": noise.fourier_value(node_fit, phases),
            "tail_gamma": noise.fourier_value(tail_fit, phases), "bias": bias, "node_shifts": shifts_of_nodes,
            "hertz_per_amp": hertz_per_amp, "tail_mean": tail_mean, "kick_phases": ring_phases, "node_samples": node}


# device noise
def read_flicker_parameters(log):
    values = {}
    for name in FLICKER_PARAMETERS:
        found = [float(line.split()[1]) for line in log.split("\n")
                 if len(line.split()) == 2 and line.split()[0] == name and _number(line.split()[1])]
        if len(found) != 2:
            raise sim.SimError(f"the ring deck's log does not state the flicker parameter {name} of both models")
        values[name] = found
    return values


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def ring_devices(corner, isf):
    """Drain noise of stage 1's devices on ring1p at every bias point: white and flicker at DEVICE_FREQUENCY."""
    progress(f"ring stage drain noise at {BIAS_POINTS} bias points of one cycle, a run each")
    white = {device: np.zeros(BIAS_POINTS) for device in STAGE_DEVICES}
    flick = {device: np.zeros(BIAS_POINTS) for device in STAGE_DEVICES}
    flicker = None
    for point in range(BIAS_POINTS):
        params = {terminal: f"{isf['bias'][node][point]:.6f}" for terminal, node in STAGE_TERMINALS.items()}
        log = sim.run(corner, "benches/noise_ring.sp", "noise_ring", params=params, outputs=["noise_ring.raw"])
        if flicker is None:
            flicker = read_flicker_parameters(log)
        try:
            spectra = noise.device_spectra(noise.read_raw(corner.folder / "noise_ring.raw"))
        except noise.NoiseError as problem:
            raise sim.SimError(f"ring noise at bias point {point}: {problem}") from None
        for device in STAGE_DEVICES:
            if device not in spectra:
                raise sim.SimError(f"the ring noise lists no {device}")
            total, flicker_part = spectra[device]
            flick[device][point] = flicker_part[0]
            white[device][point] = max(total[0] - flicker_part[0], 0.0)
    progress("  flicker parameters of nmos_slvt and pmos_slvt (the model cards set none, so these are "
             "BSIM-CMG's defaults): " + ", ".join(f"{name} {values[0]:g} and {values[1]:g}"
                                                  for name, values in flicker.items()))
    return [(white[device], flick[device], from_tail) for device, from_tail in STAGE_DEVICES.items()], flicker


def share_of(device):
    for share, members in SHARES.items():
        if any(device.startswith(member) if member.endswith(".") else device == member for member in members):
            return share
    return None


def vi_noise(corner, vctrl, tail_mean):
    """Noise current into vtail of every share of the V-I stage and bias, against frequency."""
    progress(f"V-I stage and bias noise into vtail at {vctrl:.4f} V, vtail held at {tail_mean:.4f} V")
    log = sim.run(corner, "benches/noise_vi.sp", "noise_vi", params={"vctrl0": f"{vctrl:.6f}",
                                                                     "vtail0": f"{tail_mean:.6f}"},
                  outputs=["noise_vi.raw"])
    try:
        vectors = noise.read_raw(corner.folder / "noise_vi.raw")
        spectra = noise.device_spectra(vectors)
    except noise.NoiseError as problem:
        raise sim.SimError(f"V-I noise: {problem}") from None
    shares = {share: np.zeros_like(vectors["frequency"]) for share in SHARES}
    for device, (total, _) in spectra.items():
        share = share_of(device)
        if share is None:
            raise sim.SimError(f"{device} belongs to no share of the V-I noise")
        shares[share] += total
    current = _printed(log, "i(vsense)")
    progress(f"  vtail current {1e3 * abs(current):.4f} mA; at 1 MHz: " + ", ".join(
        f"{share} {np.interp(1e6, vectors['frequency'], density):.3g}" for share, density in shares.items())
        + " A^2/Hz")
    return vectors["frequency"], shares


def _printed(log, name):
    for line in log.split("\n"):
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name and _number(parts[1].strip()):
            return float(parts[1])
    raise sim.SimError(f"the log prints no {name}")


def pump_noise(corner, trim, vctrl):
    progress(f"pump noise with both switches on, trim {trim}, out at {vctrl:.4f} V")
    params = {"vctrl0": f"{vctrl:.6f}", **{f"trim{bit}": (trim >> bit) & 1 for bit in range(4)}}
    sim.run(corner, "benches/noise_cp.sp", "noise_cp", params=params, outputs=["noise_cp.raw"])
    try:
        vectors = noise.read_raw(corner.folder / "noise_cp.raw")
        noise.device_spectra(vectors)
    except noise.NoiseError as problem:
        raise sim.SimError(f"pump noise: {problem}") from None
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2


def edge_noise(corner, ring_high, slews):
    """rms timing noise of one edge of the tap buffer's output stage, rising and falling, and of the paths.

    The driving device's drain noise integrates on the node for the time the edge takes to reach half
    way, so the edge moves by sqrt(S tau / 2) / I. S and I come from the stage held half way with its
    input at a rail, tau from the edge's slew in the oscillator run. Every stage of the paths to fb and
    through the detector is taken to add the same.
    """
    progress("edge noise of the tap buffer's output stage, held half way through each edge")
    variance = 0.0
    for edge, level in (("rising", ring_high), ("falling", 0.0)):
        part = corner.part(f"noise_edge_{edge}")
        log = sim.run(part, "benches/noise_edge.sp", "noise_edge", params={"level": f"{level:.6f}"},
                      outputs=["noise_edge.raw"])
        current = abs(_printed(log, "i(vsense)"))
        try:
            vectors = noise.read_raw(part.folder / "noise_edge.raw")
            noise.device_spectra(vectors)
        except noise.NoiseError as problem:
            raise sim.SimError(f"edge noise, {edge}: {problem}") from None
        if current <= 0:
            raise sim.SimError(f"the {edge} edge has no drive current")
        density = float(vectors["onoise_spectrum"][0] ** 2)
        rise = corner.vdd / 2 / slews[edge]
        sigma = math.sqrt(density * rise / 2) / current
        variance += sigma ** 2 / 2
        progress(f"  {edge}: {1e6 * current:.1f} uA, {density:.3g} A^2/Hz, {1e12 * rise:.1f} ps to half way, "
                 f"{1e15 * sigma:.2f} fs")
    stage = math.sqrt(variance)
    sigmas = {path: math.sqrt(stages) * stage for path, stages in EDGE_STAGES.items()}
    progress("  " + ", ".join(f"{path} {1e15 * sigma:.2f} fs over {EDGE_STAGES[path]} stages"
                              for path, sigma in sigmas.items()))
    return sigmas


def tap_slews(time, tap, vdd):
    """Slew of the tap's rising and falling edges at half the supply, V/s, averaged over the run's edges."""
    slews = {}
    slope = np.gradient(tap, time)
    for edge, rising in (("rising", True), ("falling", False)):
        moments = noise.crossings(time, tap - vdd / 2, rising)
        if moments.size < 4:
            raise sim.SimError("the tap has too few edges for its slew")
        slews[edge] = float(np.mean(np.abs(np.interp(moments, time, slope))))
    return slews


# the loop
def loop_values(params, band, trim, vctrl):
    kvco = model_loop.side_slope(params, band, vctrl)
    icp = 0.5 * (params.icp_up[trim] + params.icp_down[trim])
    return icp, kvco


def shares_through_loop(params, band, trim, vctrl, isf, ring, vi, pump, sigmas, temperature):
    """Each source's closed-loop phase noise density over a log grid, rad^2/Hz."""
    icp, kvco = loop_values(params, band, trim, vctrl)
    frequency = np.geomspace(PLOT_RANGE[0], PLOT_RANGE[1], 1201)
    gain = noise.loop_gain(frequency, icp, kvco, N, params.r, params.c1, params.c2)
    high_pass = np.abs(noise.oscillator_transfer(gain)) ** 2
    low_pass = np.abs(noise.reference_transfer(gain, N)) ** 2
    free, closed = {}, {}

    # ring
    free["ring"] = noise.ring_phase_noise(frequency, isf["node_gamma"], isf["tail_gamma"], ring,
                                          isf["node_shifts"], DEVICE_FREQUENCY)

    # V-I stage and bias into vtail
    vi_frequency, vi_shares = vi
    for share, density in vi_shares.items():
        if share == "bench":
            continue
        free[share] = noise.current_phase_noise(
            frequency, noise.interpolate_density(frequency, vi_frequency, density), isf["hertz_per_amp"])
    for share in free:
        closed[share] = free[share] * high_pass

    # pump in its on state, for the reset pulse's share of a cycle
    pump_frequency, pump_density = pump
    duty = params.pfd_reset_s * params.fref
    pump_phase = noise.interpolate_density(frequency, pump_frequency, pump_density) * duty * (2 * math.pi / icp) ** 2
    closed["pump"] = pump_phase * low_pass

    # filter resistor
    resistor = 4 * noise.BOLTZMANN * (temperature + 273.15) * params.r
    control = resistor * np.abs(noise.resistor_to_control(frequency, params.r, params.c1, params.c2)) ** 2
    free["resistor"] = noise.control_phase_noise(frequency, control, kvco)
    closed["resistor"] = free["resistor"] * high_pass

    # edges, white and sampled once a reference cycle, as a phase at the detector
    edge = sum(sigma ** 2 for sigma in sigmas.values())
    edge_phase = 2 * (2 * math.pi * params.fref) ** 2 * edge / params.fref
    closed["edges"] = np.full_like(frequency, edge_phase) * low_pass
    return frequency, free, closed, icp, kvco


def commit():
    """The commit of the tree the bench runs in, marked when the tree has changes, for the plot's title."""
    import subprocess

    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True, cwd=ROOT).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True, cwd=ROOT).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"{head} with changes" if changed else head


def measure_bench(corner):
    progress("estimate of random jitter from simulated impulse sensitivity and device noise; "
             "the reference is taken as noiseless")
    params, band, trim, vctrl, levels = calibration(corner)
    time, waves, ring, tail, forced = isf_run(corner, band, vctrl, CARRIER, levels)
    try:
        isf = analyse_isf(time, waves, ring, tail, forced, CARRIER)
    except noise.NoiseError as problem:
        raise sim.SimError(f"impulse sensitivity: {problem}") from None
    with ThreadPoolExecutor(4) as pool:
        ring_job = pool.submit(ring_devices, corner.part("noise_ring"), isf)
        vi_job = pool.submit(vi_noise, corner.part("noise_vi"), vctrl, isf["tail_mean"])
        pump_job = pool.submit(pump_noise, corner.part("noise_cp"), trim, vctrl)
        slews = tap_slews(time[time < forced], waves["tap"][time < forced], corner.vdd)
        ring_high = float(np.max(waves["ring1p"][(time > START) & (time < forced)]))
        edge_job = pool.submit(edge_noise, corner.part("noise_edge"), ring_high, slews)
        (ring, flicker), vi, pump, sigmas = ring_job.result(), vi_job.result(), pump_job.result(), edge_job.result()

    frequency, free, closed, icp, kvco = shares_through_loop(params, band, trim, vctrl, isf, ring, vi, pump, sigmas,
                                                             corner.temp)
    crossover, margin = model_loop.loopcalc.crossover(icp, kvco, N, params.r, params.c1, params.c2)
    progress(f"loop: Icp {1e6 * icp:.2f} uA, Kvco {kvco * 1e-9:.3f} GHz/V, N {N}, R {params.r / 1e3:.3f} k, "
             f"C1 {params.c1 * 1e12:.2f} pF, C2 {params.c2 * 1e12:.3f} pF: crossover {crossover / 1e6:.2f} MHz, "
             f"{margin:.1f} deg")

    # integrate each share and the total
    total = sum(closed.values())
    figures = {"rj_ps": 1e12 * noise.rms_jitter(frequency, total, CARRIER)}
    for share, density in closed.items():
        figures[f"rj_{share}_ps"] = 1e12 * noise.rms_jitter(frequency, density, CARRIER)
    free_total = sum(free.values())
    at_1mhz = float(noise.single_sideband(noise.interpolate_density(1e6, frequency, free_total)))
    figures |= {"free_pn_1mhz_dbc": at_1mhz, "band": band, "trim": trim, "lock_vctrl_v": vctrl,
                "crossover_mhz": crossover / 1e6, "df_di_ghz_per_ma": isf["hertz_per_amp"] * 1e-12}
    progress("random jitter, 1 to 100 MHz at 3.2 GHz, closed loop (an estimate):")
    for share in closed:
        progress(f"  {share:10s} {figures[f'rj_{share}_ps']:.3f} ps")
    progress(f"  total      {figures['rj_ps']:.3f} ps rms")

    # keep the spectra for the plot and the cross-check
    record = {"corner": corner.name, "commit": commit(), "band": band, "trim": trim, "vctrl": vctrl, "frequency": frequency.tolist(),
              "closed": {share: density.tolist() for share, density in closed.items()},
              "free": {share: density.tolist() for share, density in free.items()},
              "rj_ps": figures["rj_ps"], "hertz_per_amp": isf["hertz_per_amp"], "tail_mean": isf["tail_mean"],
              "kick_phases": isf["kick_phases"].tolist(), "node_samples": isf["node_samples"].tolist(),
              "node_gamma": isf["node_gamma"].tolist(), "tail_gamma": isf["tail_gamma"].tolist(),
              "node_shifts": isf["node_shifts"], "period": isf["period"], "device_frequency": DEVICE_FREQUENCY,
              "ring_devices": [{"name": name, "white": white.tolist(), "flicker": flick.tolist(), "from_tail": tail}
                               for name, (white, flick, tail) in zip(STAGE_DEVICES, ring)],
              "vi_frequency": vi[0].tolist(), "vi_shares": {share: density.tolist() for share, density in vi[1].items()},
              "flicker_parameters": flicker}
    (corner.folder / "noise_spectra.json").write_text(json.dumps(record))
    return figures


if __name__ == "__main__":
    sim.main(measure_bench)
