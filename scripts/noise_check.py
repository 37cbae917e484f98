"""Noise estimate cross-check with seeded noise currents"""

import argparse
import datetime
import json
import math
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import vco as vco_bench
from benches.noise import code_params, ring_crossings
from legpll import noise, sim

RECORD = "build/signoff/legpll.sim.noise/spec/noise/tt/noise_spectra.json"
OUT = "build/noise_check"
TABLE = "doc/noise_check.md"
CORNER = "tt"
LEAVES = ("bias", "vco_vi", "vco_cell", "vco_bank", "outbuf", "prescaler")
RING_NODES = ("ring1p", "ring1n", "ring2p", "ring2n", "ring3p", "ring3n", "ring4p", "ring4n")
RECORD_KEYS = ("corner", "band", "vctrl", "period", "hertz_per_amp", "node_gamma", "tail_gamma", "node_shifts",
               "ring_devices", "device_frequency", "vi_frequency", "vi_shares", "frequency", "free")

# run length and the part read
SETTLE = 20e-9
CYCLES = 1100
FLOOR_CYCLES = 300
STEPS_A_CYCLE = 200

# accumulated jitter: lags in cycles, drift taken out, synthetic repeats for the spread
LAG_RANGE = (4, 40)
LAG_COUNT = 16
OTHER_LAG_RANGES = ((2, 20), (10, 40))
DRIFT_ORDER = 3
REPEATS = 1000
SPREAD_SEED = 7001
REPORT_CYCLES = 40
SHOWN_LAGS = (4, 10, 25, 40)

# comparison offset and the band whose mean gives the white level into vtail
OFFSET = 1e6
WHITE_BAND = (10e6, 100e6)
# the noise deck's own reference diode and sense resistor, not part of the oscillator
BENCH_SHARES = ("bench",)

# seeded sources: named seeds, sample spacings and the factors on their densities
TAIL_SEED = 5100
RING_SEEDS = {node: 5201 + index for index, node in enumerate(RING_NODES)}
TAIL_SPACING = 10e-12
RING_SPACING = 2e-12
TAIL_FACTOR = 1.0
RING_FACTOR = 1.0


class CheckError(RuntimeError):
    """A cross-check that can't give a figure."""


def progress(text):
    print(text, flush=True)


# record of the noise bench
def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing: run `signoff sim signoff/legpll.toml noise --corner tt` first")
    try:
        record = json.loads(path.read_text())
    except ValueError:
        raise CheckError(f"{path} is not JSON") from None
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}")
    return record


def tail_white(record):
    """Mean noise current density into vtail over WHITE_BAND, every share of the V-I stage and bias but the deck's own."""
    frequency = np.asarray(record["vi_frequency"], dtype=float)
    inside = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    if not np.any(inside):
        raise CheckError("the record's V-I noise does not reach the white band")
    shares = {share: float(np.mean(np.asarray(density)[inside])) for share, density in record["vi_shares"].items()
              if share not in BENCH_SHARES}
    return sum(shares.values()), shares


def ring_white(record):
    """Cycle-averaged white drain noise into a ring node, the stage's four devices together."""
    return float(sum(np.mean(device["white"]) for device in record["ring_devices"]))


def carrier(record):
    return 1 / float(record["period"])


def tail_prediction(record, density):
    """Per-cycle timing variance (s^2) of white current noise of density (A^2/Hz) into vtail."""
    frequency = carrier(record)
    phase = float(noise.current_phase_noise(OFFSET, density, record["hertz_per_amp"]))
    return phase * OFFSET ** 2 / (2 * frequency ** 3)


def ring_prediction(record, density):
    """Per-cycle timing variance (s^2) of stationary white current noise of density into each ring node."""
    frequency = carrier(record)
    points = len(record["node_gamma"])
    devices = [(np.full(points, density), np.zeros(points), False)]
    phase = float(noise.ring_phase_noise(OFFSET, np.asarray(record["node_gamma"]), np.asarray(record["tail_gamma"]),
                                         devices, record["node_shifts"], record["device_frequency"]))
    return phase * OFFSET ** 2 / (2 * frequency ** 3)


def flat_fraction(record, spacing):
    """How much of the ring's white density a linearly interpolated source keeps, weighted by the ISF's harmonics.

    Linear interpolation of independent samples has a density of S sinc^4(f dt).
    """
    gamma = np.asarray(record["node_gamma"], dtype=float)
    power = np.abs(np.fft.rfft(gamma) / gamma.size) ** 2
    power[1:] *= 2
    harmonics = np.arange(power.size) * carrier(record)
    return float(np.sum(power * np.sinc(harmonics * spacing) ** 4) / np.sum(power))


def phase_density(slope, frequency, offset=OFFSET):
    """One-sided phase noise density at offset (rad^2/Hz) of a per-cycle timing variance, for white frequency noise."""
    return 2 * slope * frequency ** 3 / offset ** 2


# seeded sources
def noise_samples(seed, density, spacing, stop):
    """Times and values of a white noise current of one-sided density (A^2/Hz) sampled every spacing up to stop."""
    count = int(math.ceil(stop / spacing)) + 1
    rng = np.random.default_rng(seed)
    return np.arange(count) * spacing, rng.normal(0.0, math.sqrt(density / (2 * spacing)), count)


def source_lines(name, node, filename):
    # ngspice's own pwl source searches its table from the start at every time point, which takes 100 s
    # for 100 000 points into a resistor, so the piecewise-linear samples are read from a file instead.
    return [f"a{name} %i([xvco.{node}]) {name}_table",
            f".model {name}_table filesource (file=\"{filename}\" amploffset=[0] amplscale=[1] timeoffset=0 "
            "timescale=1 timerelative=false amplstep=false)"]


def write_source(folder, name, times, values):
    filename = f"{name}.txt"
    np.savetxt(folder / filename, np.column_stack([times, values]), fmt="%.6e")
    return filename


def plan(record, cycles, floor_cycles):
    """The runs: each with its cycles and its sources (name, node, seed, density, spacing)."""
    tail_density, _ = tail_white(record)
    node_density = ring_white(record)
    return {
        "floor": {"cycles": floor_cycles, "factor": 0.0, "sources": []},
        "tail": {"cycles": cycles, "factor": TAIL_FACTOR,
                 "sources": [("vtail", "vtail", TAIL_SEED, TAIL_FACTOR * tail_density, TAIL_SPACING)]},
        "ring": {"cycles": cycles, "factor": RING_FACTOR,
                 "sources": [(node, node, RING_SEEDS[node], RING_FACTOR * node_density, RING_SPACING)
                             for node in RING_NODES]},
    }


# one run
def oscillator_run(corner, record, name, run, commit):
    """One free-running transient at the record's band and lock point with the run's sources."""
    period = float(record["period"])
    stop = SETTLE + (run["cycles"] + 2) * period
    # start the gate filters settled, as the noise bench does, since the deck runs with hold low
    extra = [vco_bench.filter_start(vco_bench.filter_levels(corner.part("filter_levels")), "xvco.xvi", corner.vdd)]
    for source, node, seed, density, spacing in run["sources"]:
        times, values = noise_samples(seed, density, spacing, stop)
        extra += source_lines(source, node, write_source(corner.folder, source, times, values))
    params = {**code_params(record["band"]),
              "vctrl0": f"{record['vctrl']:.6f}", "stop": f"{stop:.6e}", "step": f"{period / STEPS_A_CYCLE:.4e}"}
    sources = ", ".join(f"{node} (seed {seed}, {density:.3g} A^2/Hz every {1e12 * spacing:g} ps)"
                        for _, node, seed, density, spacing in run["sources"]) or "no noise source"
    progress(f"{name}: {1e9 * stop:.0f} ns, {sources}")
    (corner.folder / "run.json").unlink(missing_ok=True)
    sim.run(corner, "benches/noise_isf.sp", "noise_check", params=params, outputs=["noise_isf.dat"],
            extra="\n".join(extra))
    done = {"plan": plan_entry(run), "commit": commit, "cpu_seconds": sim.last_cpu()}
    (corner.folder / "run.json").write_text(json.dumps(done, indent=1))
    return done


def plan_entry(run):
    return {"cycles": run["cycles"], "factor": run["factor"], "sources": [list(source) for source in run["sources"]]}


def finished_run(folder, run):
    """A run made earlier with the same plan, for --reuse."""
    path = Path(folder) / "run.json"
    if not path.is_file():
        raise CheckError(f"{path} is missing, so there is no finished run to reuse")
    done = json.loads(path.read_text())
    if done["plan"] != json.loads(json.dumps(plan_entry(run))):
        raise CheckError(f"the run in {folder} was made with another plan")
    return done


def read_waves(folder):
    path = Path(folder) / "noise_isf.dat"
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    try:
        columns = sim.read_columns(path)
    except sim.SimError as problem:
        raise CheckError(str(problem)) from None
    if len(columns) != 1 + len(RING_NODES) + 2:
        raise CheckError(f"{path} holds {len(columns) - 1} vectors, not {len(RING_NODES) + 2}")
    return columns[0], dict(zip(RING_NODES, columns[1:]))


# accumulated jitter
def lags_for(count, lag_range=LAG_RANGE, lag_count=LAG_COUNT):
    low, high = lag_range
    if count < 4 * high:
        raise CheckError(f"{count} crossings are too few for lags up to {high} cycles")
    return np.unique(np.round(np.geomspace(low, high, lag_count)).astype(int))


def timing_error(classes, order=DRIFT_ORDER):
    """Timing error of the ring a cycle: each edge's crossings less a polynomial in the cycle number, averaged."""
    count = min(len(times) for times in classes)
    if count < 8:
        raise CheckError("a crossing class holds too few crossings")
    residuals = []
    for times in classes:
        times = np.asarray(times[:count], dtype=float)
        residuals.append(times - times[0] - detrend_matrix(count, order, times - times[0]))
    return np.mean(residuals, axis=0)


def detrend_matrix(count, order, values=None):
    """The projection onto polynomials of the cycle number up to order, or its fit to values."""
    position = np.linspace(-1, 1, count)
    basis, _ = np.linalg.qr(np.vander(position, order + 1))
    if values is None:
        return basis
    return basis @ (basis.T @ values)


def structure(error, lags):
    """Mean square of the error's change over each lag."""
    return np.array([np.mean((error[lag:] - error[:-lag]) ** 2) for lag in lags])


def expected_shapes(count, lags, order=DRIFT_ORDER):
    """Expected structure, after the drift is taken out, of a random walk of unit step variance and of unit white noise."""
    basis = detrend_matrix(count, order)
    walk = np.tril(np.ones((count, count)))
    walk = walk - basis @ (basis.T @ walk)
    white = np.eye(count) - basis @ basis.T
    shapes = []
    for matrix in (walk, white):
        shapes.append(np.array([np.sum((matrix[lag:] - matrix[:-lag]) ** 2) / (count - lag) for lag in lags]))
    return shapes


def fit_structure(measured, walk, white):
    """Per-cycle step variance and white variance, by least squares weighted to relative error."""
    design = np.column_stack([walk, white])
    weights = np.ones_like(measured)
    for _ in range(3):
        solution, *_ = np.linalg.lstsq(design * weights[:, None], measured * weights, rcond=None)
        model = design @ solution
        weights = 1 / np.maximum(np.abs(model), 1e-3 * np.max(np.abs(measured)))
    return float(solution[0]), float(solution[1])


def fit_correlated(measured, walk, white, covariance):
    """Per-cycle step variance and white variance, by least squares with the lags' covariance."""
    design = np.column_stack([walk, white])
    inverse = np.linalg.inv(covariance)
    solution = np.linalg.solve(design.T @ inverse @ design, design.T @ inverse @ measured)
    return float(solution[0]), float(solution[1])


def synthetic_error(rng, count, slope, white, basis):
    error = (np.cumsum(rng.normal(0, math.sqrt(max(slope, 0.0)), count))
             + rng.normal(0, math.sqrt(max(white, 0.0)), count))
    return error - basis @ (basis.T @ error)


def accumulated_jitter(classes, order=DRIFT_ORDER, lag_range=LAG_RANGE, repeats=REPEATS, seed=SPREAD_SEED):
    """Per-cycle random-walk variance of the ring's timing (s^2), with its spread over synthetic repeats.

    The lags' mean squares are strongly correlated. A first fit sizes synthetic records of a random
    walk and white noise, their covariance weights the second fit, and the same fit on fresh synthetic
    records gives the spread.
    """
    error = timing_error(classes, order)
    count = error.size
    lags = lags_for(count, lag_range)
    walk, white = expected_shapes(count, lags, order)
    basis = detrend_matrix(count, order)
    measured = structure(error, lags)
    rng = np.random.default_rng(seed)

    # covariance of the lags at the first fit's sizes
    first = fit_structure(measured, walk, white)
    samples = np.array([structure(synthetic_error(rng, count, *first, basis), lags) for _ in range(repeats)])
    covariance = np.cov(samples.T)
    if not np.all(np.isfinite(covariance)) or np.trace(covariance) <= 0:
        raise CheckError("the timing error has neither a random walk nor white noise to fit")
    covariance += 1e-9 * np.trace(covariance) / lags.size * np.eye(lags.size)
    slope, floor = fit_correlated(measured, walk, white, covariance)

    # spread of the same fit
    repeated = [fit_correlated(structure(synthetic_error(rng, count, slope, floor, basis), lags), walk, white,
                               covariance)[0] for _ in range(repeats)]
    return {"slope": slope, "spread": float(np.std(repeated)), "white": floor, "count": count,
            "lags": [int(lag) for lag in lags], "measured": measured.tolist(), "walk_shape": walk.tolist()}


# the document
def commit_name():
    """HEAD, and whether the decks or circuits that the runs read differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=sim.ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "spice", "benches"], cwd=sim.ROOT, capture_output=True,
                           text=True).stdout.strip()
    return commit + (" with uncommitted changes under spice/ or benches/" if dirty else "")


def squared(value):
    return f"{1e24 * value:.3g}"


def write_document(path, results, record, record_path, commits, cpu):
    frequency = carrier(record)
    tail_density, tail_shares = tail_white(record)
    node_density = ring_white(record)
    floor = results["floor"]["jitter"]
    written = datetime.datetime.fromtimestamp((sim.ROOT / record_path).stat().st_mtime, datetime.timezone.utc)
    smaller = min(results["tail"]["predicted"], results["ring"]["predicted"])
    lines = [
        "# Noise cross-check", "",
        f"Generated by scripts/noise_check.py (`make noise-check`); do not edit it by hand. The runs were made on "
        f"commit {commits}. Every figure comes from the schematic: transients with seeded noise currents, and "
        f"the noise bench's record at {record['corner']} (`{record_path}`, written "
        f"{written:%Y-%m-%d %H:%M} UTC).", "",
        "The bias, the oscillator with its prescaler load and 20 fF stubs, and the fixed band code and control "
        f"voltage run free in the noise bench's ISF deck, in band {record['band']} at {record['vctrl']:.4f} V, "
        f"where the bench measured {frequency / 1e9:.4f} GHz. White noise currents go into `vtail` in one run "
        "and into every ring node in another, and a third run without any source gives the numerical floor. "
        "Each source is a piecewise-linear table of independent samples drawn with numpy's default_rng from "
        "the seed named below, with a sample variance of S / (2 dt) for a one-sided density S and a spacing "
        f"dt. Each run steps at no more than 1/{STEPS_A_CYCLE} of a cycle, finer than either spacing.", "",
        "| source | density into each node | factor | spacing | seeds |", "|---|---|---|---|---|",
        f"| `vtail` | {tail_density:.3g} A^2/Hz, the mean of the V-I stage's and bias's shares over "
        f"{WHITE_BAND[0] / 1e6:g} to {WHITE_BAND[1] / 1e6:g} MHz | {TAIL_FACTOR:g} | "
        f"{1e12 * TAIL_SPACING:g} ps | {TAIL_SEED} |",
        f"| every ring node | {node_density:.3g} A^2/Hz, the cycle-averaged white drain noise of the four devices "
        f"on a node, stationary | {RING_FACTOR:g} | {1e12 * RING_SPACING:g} ps | "
        + ", ".join(f"{RING_SEEDS[node]} ({node})" for node in RING_NODES) + " |", "",
        "The shares into `vtail` over that band are " + ", ".join(
            f"{share} {density:.3g}" for share, density in tail_shares.items()) + " A^2/Hz.", "",
        f"Each run is read after {1e9 * SETTLE:g} ns from the rising and falling crossings of each stage's "
        "differential output. The timing error a cycle is the mean of the eight edges after a polynomial drift "
        f"of order {DRIFT_ORDER} in the cycle number is taken out of each. Its mean square change over lags of "
        f"{LAG_RANGE[0]} to {LAG_RANGE[1]} cycles is fitted with the expected shapes of a random walk and of "
        "white timing noise after the same drift removal, weighted by the lags' covariance. The random walk's "
        "variance a cycle is the accumulated jitter. Its uncertainty is the spread of the same fit over "
        f"{REPEATS} synthetic records of the fitted sizes (seed {SPREAD_SEED}).", "",
        "A white current noise gives white frequency noise, so the timing variance grows as "
        "S_phi(f) f^2 tau / (2 f0^2). The prediction takes S_phi(f) = (df/dI)^2 S / f^2 for `vtail`, with the "
        f"record's df/dI of {record['hertz_per_amp'] * 1e-12:.3f} GHz/mA, and 8 rms(ISF)^2 S / (2 pi f)^2 for "
        "the ring, with the record's ISF of ring1p "
        f"({np.sqrt(np.mean(np.square(record['node_gamma']))) * 1e-15:.4f} rad/fC rms). Both are the estimate's "
        "own functions, taken at 1 MHz.", "",
        "## Result", "",
        f"Variances a cycle are in ps^2, each with one standard deviation. The jitter over {REPORT_CYCLES} cycles "
        "and L(1 MHz) follow from the random walk less the floor, divided by the source's factor.", "",
        f"| run | cycles | random walk | less the floor | predicted | measured / predicted | jitter over "
        f"{REPORT_CYCLES} cycles, measured and predicted | L(1 MHz), measured and predicted |",
        "|---|---|---|---|---|---|---|---|",
        f"| no source | {floor['count']} | {squared(floor['slope'])} +- {squared(floor['spread'])} | | | | "
        f"{1e12 * math.sqrt(max(floor['slope'], 0.0) * REPORT_CYCLES):.3f} ps | |",
    ]
    for name, label in (("tail", "`vtail`"), ("ring", "every ring node")):
        result = results[name]
        jitter, factor, predicted = result["jitter"], result["factor"], result["predicted"]
        net = jitter["slope"] - floor["slope"]
        error = math.hypot(jitter["spread"], floor["spread"])
        single = max(net, 0.0) / factor
        lines.append(
            f"| {label} | {jitter['count']} | {squared(jitter['slope'])} +- {squared(jitter['spread'])} | "
            f"{squared(net)} +- {squared(error)} | {squared(predicted)} | {net / predicted:.2f} +- "
            f"{error / predicted:.2f} | {1e12 * math.sqrt(single * REPORT_CYCLES):.2f} and "
            f"{1e12 * math.sqrt(predicted / factor * REPORT_CYCLES):.2f} ps | "
            f"{noise.single_sideband(phase_density(single, frequency)):.1f} and "
            f"{noise.single_sideband(phase_density(predicted / factor, frequency)):.1f} dBc/Hz |")
    lines += [
        "",
        f"The floor's random walk is {floor['slope'] / smaller:.1e} of the smaller predicted one. Its white term "
        f"came out negative ({squared(floor['white'])} ps^2), so the floor is not a clean random walk, but it "
        "stays far below either source. The white term was "
        f"{squared(results['tail']['jitter']['white'])} ps^2 with the `vtail` source. A negative term is what "
        "a source gives whose effect on the frequency lags it, as the supply node's does. It was "
        f"{squared(results['ring']['jitter']['white'])} ps^2 with the ring source.", "",
        "The mean square change of the timing error over a few of the lags, in ps^2, is given below with the "
        "predicted random walk after the same drift removal, which leaves out the white term.", "",
        "| lag, cycles | no source | `vtail` | `vtail` predicted | every ring node | every ring node predicted |",
        "|---|---|---|---|---|---|",
    ]
    for lag in SHOWN_LAGS:
        row = [str(lag)]
        for name in ("floor", "tail", "ring"):
            jitter = results[name]["jitter"]
            if lag not in jitter["lags"]:
                raise CheckError(f"lag {lag} is not among the fitted lags")
            index = jitter["lags"].index(lag)
            row.append(squared(jitter["measured"][index]))
            if name != "floor":
                row.append(squared(results[name]["predicted"] * jitter["walk_shape"][index]))
        lines.append("| " + " | ".join(row) + " |")
    lines += [
        "", "The same fit over other lag ranges gives these ratios of the random walk less the floor to the "
        "prediction. The shortest lags carry the most weight in each.", "",
        "| lags, cycles | `vtail` | every ring node |", "|---|---|---|"]
    ranges = [LAG_RANGE, *OTHER_LAG_RANGES]
    for index, lags in enumerate(sorted(ranges)):
        position = ranges.index(lags)
        cells = []
        for name in ("tail", "ring"):
            fits = [results[name]["jitter"], *results[name]["other_lags"]]
            floors = [floor, *results["floor"]["other_lags"]]
            net = fits[position]["slope"] - floors[position]["slope"]
            error = math.hypot(fits[position]["spread"], floors[position]["spread"])
            cells.append(f"{net / results[name]['predicted']:.2f} +- {error / results[name]['predicted']:.2f}")
        label = f"{lags[0]} to {lags[1]}" + (", the result above" if lags == LAG_RANGE else "")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += ["", "## Against the estimate", ""]
    estimate = {share: float(noise.single_sideband(noise.interpolate_density(OFFSET, record["frequency"], density)))
                for share, density in record["free"].items()}
    vi_total = sum(float(noise.interpolate_density(OFFSET, record["frequency"], record["free"][share]))
                   for share in tail_shares if share in record["free"])
    lines += [
        f"The estimate's free-running L(1 MHz) in the same record is {noise.single_sideband(vi_total):.1f} dBc/Hz "
        f"for the V-I stage and bias together ({estimate.get('bias_core', float('nan')):.1f} for the bias core "
        f"alone) and {estimate['ring']:.1f} dBc/Hz for the ring. The `vtail` source is the white part of the "
        "first, so its run checks df/dI, the conversion to phase and the integration over time. The ring source "
        "is stationary and flows from each node to ground. The estimate instead weights each device's noise by "
        "its bias point, takes the supply node's ISF off for the pull-up devices and adds flicker, which this "
        "check does not cover. The ring run checks the ISF's rms, the sum over the eight nodes and the "
        f"conversion. At {1e12 * RING_SPACING:g} ps the ring source keeps "
        f"{100 * flat_fraction(record, RING_SPACING):.2f} % of its density at the ISF's harmonics, which the "
        "prediction leaves uncorrected.", "",
        f"The three runs took {cpu['floor']:.0f} (no source), {cpu['tail']:.0f} (`vtail`) and {cpu['ring']:.0f} "
        f"(ring) CPU seconds, {sum(cpu.values()) / 60:.1f} CPU minutes in all, side by side.",
    ]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--floor-cycles", type=int, default=FLOOR_CYCLES)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="analyse the runs already in --out, made with the same plan")
    args = parser.parse_args()
    began = clock.time()
    try:
        record_path = sim.ROOT / args.record
        record = read_record(record_path)
        if record["corner"] != CORNER:
            raise CheckError(f"the record is from {record['corner']}, not {CORNER}")
        runs = plan(record, args.cycles, args.floor_cycles)
        tail_density, _ = tail_white(record)
        runs["tail"]["predicted"] = tail_prediction(record, TAIL_FACTOR * tail_density)
        runs["ring"]["predicted"] = ring_prediction(record, RING_FACTOR * ring_white(record))
        progress(f"record {args.record}: band {record['band']}, {record['vctrl']:.4f} V, "
                 f"{carrier(record) / 1e9:.4f} GHz, df/dI {record['hertz_per_amp'] * 1e-12:.3f} GHz/mA")
        progress(f"white density into vtail {tail_density:.3g} A^2/Hz, into a ring node {ring_white(record):.3g} "
                 "A^2/Hz")
        for name in ("tail", "ring"):
            progress(f"predicted {name} random walk at factor {runs[name]['factor']:g}: "
                     f"{squared(runs[name]['predicted'])} ps^2 a cycle")

        # the runs, side by side in folders of their own
        corner = sim.local_corner(CORNER, sim.ROOT / args.out, cells=LEAVES)
        parts = {name: corner.part(name) for name in runs}
        if args.reuse:
            done = {name: finished_run(parts[name].folder, run) for name, run in runs.items()}
        else:
            commit = commit_name()
            with ThreadPoolExecutor(min(args.jobs, 3)) as pool:
                jobs = {name: pool.submit(oscillator_run, parts[name], record, name, run, commit)
                        for name, run in runs.items()}
                done = {name: job.result() for name, job in jobs.items()}
        commits = sorted({entry["commit"] for entry in done.values()})
        cpu = {name: entry["cpu_seconds"] for name, entry in done.items()}

        # accumulated jitter of each run
        for name, run in runs.items():
            time, waves = read_waves(parts[name].folder)
            classes = ring_crossings(time, waves, SETTLE)
            run["jitter"] = accumulated_jitter(classes)
            run["other_lags"] = [accumulated_jitter(classes, lag_range=lags) for lags in OTHER_LAG_RANGES]
            jitter = run["jitter"]
            progress(f"{name}: {jitter['count']} cycles, random walk {squared(jitter['slope'])} +- "
                     f"{squared(jitter['spread'])} ps^2 a cycle, white {squared(jitter['white'])} ps^2")
        summary = {name: {key: value for key, value in run.items() if key != "sources"}
                   | {"sources": [list(source) for source in run["sources"]], "cpu_seconds": cpu[name]}
                   for name, run in runs.items()}
        (sim.ROOT / args.out / "noise_check.json").write_text(json.dumps(summary, indent=1))
        write_document(sim.ROOT / args.table, runs, record, args.record, " and ".join(commits), cpu)
    except (CheckError, sim.SimError, noise.NoiseError) as problem:
        print(f"noise check failed: {problem}", file=sys.stderr)
        return 1
    progress(f"wrote {args.table}; {sim.cpu_total:.0f} CPU seconds, {clock.time() - began:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
