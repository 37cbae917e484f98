"""Block runs that fit the model at one corner"""

import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import bias as bias_bench
from benches import cp as cp_bench
from benches import div as div_bench
from benches import lockdet as lockdet_bench
from benches import pfd as pfd_bench
from benches import vco as vco_bench
from legpll import lockdet_measure, measure, sim, vco_measure
from model import analog
from model import loop as model_loop
from model.params import BANDS, TRIM_CODES, Params

F_REF = 400e6
# The band table is taken at 4 to 10 fourteenths of vdd: the preset taps, where the logic counts, and
# the points between and around them, where the loop locks.
BAND_FRACTIONS = tuple(step / 14 for step in range(4, 11))
BAND_START = 2.0e-9
BAND_PLATEAU = 1.6e-9
BAND_SETTLE = 0.4e-9
# bands a run; model_vco.sp holds the top two code bits
BAND_RUN = 4
# the quarter of band 8, the band search's first step
FIRST_QUARTER = 2
# The gate filters are released at the band-table point nearest 3.2 GHz.
RELEASE_TARGET = 3.2e9
RELEASE_CONTROL_STEP = 10e-3
RELEASE_FALL = 30e-9
RELEASE_STOP = 3.5e-6
RELEASE_SKIP = 5e-9
RELEASE_GRID = 2e-9
RELEASE_TAU = (20e-9, 20e-6)
PUMP_CONTROL = 0.35
PUMP_LEVELS = (0.25, 0.45, 0.35)
PUMP_DOWN_CODES = (0, 5, 10, 15)
PUMP_STEP = 0.05
TRIM_BITS = TRIM_CODES.bit_length() - 1
# The power-up ends of code 0 and of each trim bit alone, up on, and of code 0 with both on, seed the
# operating point of every site: each bit switches its own segment nodes, and the shared nodes move by a few
# tens of mV.
# An up site has no balance at rep (design review, P1), so its amplifier output falls to its low rail: from
# 0.33 V it was still falling by 4 mV/ns after 120 ns at ss_cold and the sweep's operating point failed.
UP_CTL_START = 0.0
PUMP_SEEDS = (("up", 0), *(("up", 1 << bit) for bit in range(TRIM_BITS)), ("both", 0))
PRESET_SEGMENT = 150e-9
PRESET_FINAL = 20e-9
# preset.sp steps the taps 0.45, 0.25, 0.35 V, one segment each
PRESET_ORDER = (2, 0, 1)
DIV_NOMINAL = 3.2e9
DIV_LIMIT = 9.0e9
DIV_HEADROOM = 1.1
DIV_STEPS = 2
# the delay run: power-up of up to 12 input cycles, then at least three fb periods at N = 8
DELAY_CYCLES = 40
DELAY_START = 1.2e-9
# block runs side by side, one ngspice each, in folders of their own: the four band runs and the
# preset, the longest, start together
FIT_WORKERS = 6
# A band that a bench does not run holds this frequency at every level, far below any count's target.
STAND_IN = 1.0
STAND_IN_NOTE = "; bands not run, stand-ins of 1 Hz: "
# stand-ins for the parts that a bench does not fit
UNFITTED = {"divider_delay_s": 100e-12, "div_fmax_hz": 6e9, "lockdet_early_s": 30e-12, "lockdet_late_s": 30e-12}


def progress(text):
    print(text, file=sys.stderr, flush=True)


# oscillator
def band_control(vdd):
    """The band table's control levels at a supply, V."""
    return [fraction * vdd for fraction in BAND_FRACTIONS]


def band_table(quarters, levels):
    """Frequency of every band at each of its levels control levels, Hz, and the mean vtail there, V, from
    a dict of quarter numbers to futures of band_quarter.

    The bands of a quarter that was not run hold STAND_IN, and their vtail NaN.
    """
    table = np.full((BANDS, levels), STAND_IN)
    vtail = np.full((BANDS, levels), np.nan)
    for quarter, future in sorted(quarters.items()):
        rows = slice(BAND_RUN * quarter, BAND_RUN * (quarter + 1))
        table[rows], vtail[rows] = future.result()
    for band in range(BANDS):
        if np.isfinite(vtail[band, 0]):
            progress(f"  band {band:2d}: " + ", ".join(f"{value / 1e9:.3f}" for value in table[band]) + " GHz")
    return table, vtail


def measured_bands(params):
    """The bands whose rows of the band table were measured, not stand-ins."""
    return {band for band, row in enumerate(params.band_table) if row[0] != STAND_IN}


def add_quarters(corner, params, quarters):
    """params with the bands of more quarters measured, and its source saying which bands are still stand-ins."""
    start = vco_bench.filter_start(vco_bench.filter_levels(corner.part("fit_vi")), "xvco.xvi", corner.vdd)
    with ThreadPoolExecutor(FIT_WORKERS) as pool:
        futures = {quarter: pool.submit(band_quarter, corner.part(f"fit_vco{quarter}"), quarter, start)
                   for quarter in quarters}
        table, _ = band_table(futures, len(params.band_control))
    rows = [list(new) if new[0] != STAND_IN else list(old) for new, old in zip(table.tolist(), params.band_table)]
    source = params.source.split(STAND_IN_NOTE)[0]
    changed = dataclasses.replace(params, band_table=rows, source=source)
    return dataclasses.replace(changed, source=source + stand_in_note(measured_bands(changed)))


def stand_in_note(measured):
    missing = [band for band in range(BANDS) if band not in measured]
    if not missing:
        return ""
    return f"{STAND_IN_NOTE}{', '.join(str(band) for band in missing)}"


def band_quarter(corner, quarter, start):
    """Frequencies of bands 4 quarter to 4 quarter + 3 at each control level, Hz, and the mean vtail of each
    plateau, V, from one run.

    The top two code bits are held from the start of the run. A band measured after bit 2 had been
    switched within the same run read 0.1 to 0.26 % slower, still after 112 ns (tt). start holds the
    .ic lines of the oscillator's gate-filter nodes.
    """
    first = BAND_RUN * quarter
    control = band_control(corner.vdd)
    progress(f"band table: bands {first} to {first + BAND_RUN - 1} at {len(control)} control levels in one run")
    params = {"start": f"{BAND_START:g}", "plateau": f"{BAND_PLATEAU:g}", "b3": quarter >> 1, "b2": quarter & 1,
              "bands": BAND_RUN}
    sim.run(corner, "benches/model_vco.sp", "model_vco", params=params, outputs=["model_vco.dat"], extra=start)
    time, tap, _, vtail = sim.read_columns(corner.folder / "model_vco.dat")
    levels = len(control)
    table = np.zeros((BAND_RUN, levels))
    mean_vtail = np.zeros_like(table)
    for plateau in range(BAND_RUN * levels):
        band, column = divmod(plateau, levels)

        # odd bands sweep the control downward
        if band % 2:
            column = levels - 1 - column
        begin = BAND_START + plateau * BAND_PLATEAU + BAND_SETTLE
        window = (time >= begin) & (time <= BAND_START + (plateau + 1) * BAND_PLATEAU)
        try:
            table[band, column] = vco_measure.frequency(time[window], tap[window], corner.vdd / 2, begin)
        except measure.MeasureError as problem:
            raise sim.SimError(f"band {first + band} at {control[column]:.4f} V: {problem}") from None
        mean_vtail[band, column] = float(np.trapezoid(vtail[window], time[window]) / np.ptp(time[window]))
    return table, mean_vtail


# oscillator gate filters
def release_point(table, vtail, control, target):
    """Band, control level and mean vtail of the band-table point nearest the target, among the bands run."""
    band, column = min(((band, column) for band in range(BANDS) for column in range(len(control))
                        if np.isfinite(vtail[band, column])),
                       key=lambda point: abs(table[point] - target))
    return band, control[column], float(vtail[band, column])


def fit_decay(time, value):
    """a, b and tau of a + b exp(-time / tau) in least squares, tau on a log grid refined by golden section."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)

    def solve(tau):
        terms = np.stack([np.ones_like(time), np.exp(-time / tau)], axis=1)
        (a, b), *_ = np.linalg.lstsq(terms, value, rcond=None)
        return float(np.sum((terms @ (a, b) - value) ** 2)), float(a), float(b)

    grid = np.geomspace(*RELEASE_TAU, 121)
    scores = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(scores))
    if best in (0, grid.size - 1):
        raise sim.SimError(f"the filter's release fits no time constant between {RELEASE_TAU[0] * 1e9:g} ns and "
                           f"{RELEASE_TAU[1] * 1e6:g} us")
    low, high = np.log(grid[best - 1]), np.log(grid[best + 1])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(np.exp(left))[0] < solve(np.exp(right))[0]:
            high = right
        else:
            low = left
    tau = float(np.exp((low + high) / 2))
    _, a, b = solve(tau)
    return a, b, tau


def filter_release(corner, vctrl, vtail):
    """The V-I stage's current into a held vtail when hold falls: its step at the fall, its settled offset and
    the time constant between them (A, A, s), and its control slope (A/V).

    vtail is held at its mean in oscillation. The step is the fitted decay carried back to the fall,
    since the switches' own transient lasts a few nanoseconds.
    """
    progress(f"gate filters released at {vctrl:.2f} V, vtail {vtail:.4f} V")
    params = {"vctrl": f"{vctrl:g}", "vtail": f"{vtail:.6g}", "step": f"{RELEASE_CONTROL_STEP:g}",
              "fall": f"{RELEASE_FALL:g}", "stop": f"{RELEASE_STOP:g}"}
    sim.run(corner, "benches/model_release.sp", "model_release", params=params, outputs=["model_release.dat"])
    time, current, _ = sim.read_columns(corner.folder / "model_release.dat")
    if time[-1] < RELEASE_FALL + RELEASE_SKIP:
        raise sim.SimError("the release run ends before the fall")

    # the current before and after the control step, then just before the fall
    early = float(np.mean(np.interp(np.linspace(3e-9, 4.5e-9, 7), time, current)))
    before = float(np.mean(np.interp(np.linspace(RELEASE_FALL - 10e-9, RELEASE_FALL - 1e-9, 10), time, current)))
    slope = (before - early) / RELEASE_CONTROL_STEP
    if not slope > 0:
        raise sim.SimError(f"the V-I stage's control slope is not positive: {slope:g} A/V")

    # the decay after the fall, on an even grid
    grid = np.arange(RELEASE_FALL + RELEASE_SKIP, time[-1], RELEASE_GRID)
    offset, decay, tau = fit_decay(grid - RELEASE_FALL, np.interp(grid, time, current) - before)
    if time[-1] - RELEASE_FALL < 3 * tau:
        raise sim.SimError(f"the release run covers {(time[-1] - RELEASE_FALL) / tau:.1f} time constants, under 3")
    progress(f"  {before * 1e3:.4f} mA held, step {1e9 * (offset + decay):+.1f} nA at the fall, settling to "
             f"{1e9 * offset:+.1f} nA with {tau * 1e9:.0f} ns; control slope {slope * 1e3:.4f} mA/V")
    return offset + decay, offset, tau, slope


# pump
def pump_sites():
    """Every site of the pump fit as (side, code): up alone at every code, both on at PUMP_DOWN_CODES."""
    return [("up", code) for code in range(TRIM_CODES)] + [("both", code) for code in PUMP_DOWN_CODES]


def pump_site(side, code):
    """Instance lines of one site, its output held at the control voltage by a follower."""
    name = f"{side}{code}"
    switches = cp_bench.SWITCHES[side]
    levels = " ".join("high" if (code >> bit) & 1 else "0" for bit in reversed(range(TRIM_BITS)))
    return [f"e{name} {name} 0 control 0 1", f"x{name} vdd vbench 0 {switches} {levels} {name} site"]


def pump_start(corner, side, code):
    """Node voltages of a site at the end of its own power-up run, by name inside the site. The run is as
    long as the pump bench's DC sites' (DC_START), which the wide mirrors need at ss_cold and ff_cold."""
    name = f"{side}{code}"
    levels, _, _ = cp_bench.power_up(corner, "benches/model_cp.sp", f"model_cp_{name}", [f"x{name}.xcp"],
                                     extra="\n".join(pump_site(side, code)),
                                     setup=[f"alter vctrl dc={min(PUMP_LEVELS):g}"], span=cp_bench.DC_START,
                                     ctl_start=UP_CTL_START if side == "up" else cp_bench.CTL_START)
    prefix = f"x{name}."
    return {node[len(prefix):]: level for node, level in levels.items() if node.startswith(prefix)}


def pump_seed(starts, side, code):
    """Node sets of a site from the power-up ends of PUMP_SEEDS: the code-0 up site, plus the change that each
    set bit's own site shows against it, plus for a site with both on the change that the code-0 one shows."""
    base = starts.get(("up", 0))
    if not base:
        raise sim.SimError("the pump fit has no power-up of the code-0 up site")
    donors = [("up", 1 << bit) for bit in range(TRIM_BITS) if (code >> bit) & 1]
    donors += [("both", 0)] if side == "both" else []
    for donor in donors:
        if set(starts.get(donor, {})) != set(base):
            raise sim.SimError(f"the power-up of site {donor[0]} {donor[1]} holds other nodes than code 0 up")
    return {node: level + sum(starts[donor][node] - level for donor in donors) for node, level in base.items()}


def sweep_levels(columns, levels, label, positive=True):
    """A site's current at each control level, A, from the columns of its DC sweep (vctrl, current); the
    current must be positive unless positive is false."""
    if len(columns) != 2:
        raise sim.SimError(f"{label}: the sweep has {len(columns) - 1} current columns, not 1")
    control, current = columns
    currents = []
    for level in levels:
        found = np.flatnonzero(np.isclose(control, level, rtol=0, atol=1e-6))
        if found.size != 1:
            raise sim.SimError(f"{label}: the sweep holds {found.size} points at {level} V, not 1")
        currents.append(float(current[found[0]]))
    if not all(np.isfinite(currents)):
        raise sim.SimError(f"{label}: the current is not finite: {currents} A")
    if positive and not all(value > 0 for value in currents):
        raise sim.SimError(f"{label}: the current is not positive: {currents} A")
    return currents


def pump_sweep(corner, side, code, seed):
    """A site's current into its output at each of PUMP_LEVELS, A, from a DC sweep of the control voltage:
    the up current with up alone, the net current (up less down) with both on."""
    name = f"{side}{code}"
    nodesets = [f".nodeset v(x{name}.{node})={level:.6g}" for node, level in seed.items()]
    control = [".control", f"dc vctrl {min(PUMP_LEVELS):g} {max(PUMP_LEVELS):g} {PUMP_STEP:g}",
               f"let current = e{name}#branch", f"wrdata model_cp_{name}.dat current", ".endc"]
    sim.run(corner, "benches/model_cp.sp", f"model_cp_{name}", outputs=[f"model_cp_{name}.dat"],
            extra="\n".join([*pump_site(side, code), cp_bench.START_OPTIONS, *nodesets, *control]))
    columns = sim.read_columns(corner.folder / f"model_cp_{name}.dat")
    return sweep_levels(columns, PUMP_LEVELS, f"{side} current of code {code}", positive=side == "up")


def pump_fit(up, down):
    """Currents of every code at PUMP_CONTROL and the mean relative slopes, from the currents at PUMP_LEVELS of
    every up code and of PUMP_DOWN_CODES down.

    The down currents between the measured codes keep the up current's ratio to them.
    """
    if len(up) != TRIM_CODES or len(down) != len(PUMP_DOWN_CODES):
        raise sim.SimError(f"the pump fit has {len(up)} up and {len(down)} down codes, "
                           f"not {TRIM_CODES} and {len(PUMP_DOWN_CODES)}")
    currents, slopes = {}, {}
    for side, rows in (("up", up), ("down", down)):
        rows = np.asarray(rows, dtype=float)
        if rows.shape[1:] != (len(PUMP_LEVELS),) or not np.all(np.isfinite(rows)) or not np.all(rows > 0):
            raise sim.SimError(f"the {side} currents are not positive at each of {len(PUMP_LEVELS)} levels")
        currents[side] = [float(row[-1]) for row in rows]
        slopes[side] = float(np.mean([np.polyfit(PUMP_LEVELS, row, 1)[0] / row[-1] for row in rows]))
    ratios = [value / currents["up"][code] for code, value in zip(PUMP_DOWN_CODES, currents["down"])]
    currents["down"] = [float(value * np.interp(code, PUMP_DOWN_CODES, ratios))
                        for code, value in enumerate(currents["up"])]
    return currents, slopes


def down_currents(up, net):
    """The down current at each level: the up current less the net current into out with both on."""
    return [float(value - into) for value, into in zip(up, net, strict=True)]


def pump_currents(corner):
    """Up and down currents of every code at PUMP_CONTROL, and their relative slopes against vctrl.

    Each site's currents are its DC operating points, one run a site, from node sets built out of the
    power-up runs of PUMP_SEEDS (pump_seed). The down current is the up current less the net current with
    both on, measured at PUMP_DOWN_CODES and carried to the other codes as a ratio to the up current.
    """
    progress(f"pump currents of every trim code: {len(PUMP_SEEDS)} power-up runs, then a DC sweep a site")
    starts = {site: pump_start(corner, *site) for site in PUMP_SEEDS}
    measured = {site: pump_sweep(corner, *site, pump_seed(starts, *site)) for site in pump_sites()}
    currents, slopes = pump_fit([measured[("up", code)] for code in range(TRIM_CODES)],
                                [down_currents(measured[("up", code)], measured[("both", code)])
                                 for code in PUMP_DOWN_CODES])
    for side in ("up", "down"):
        progress(f"  {side}: " + ", ".join(f"{1e6 * value:.2f}" for value in currents[side]) + " uA, "
                 f"slope {100 * slopes[side]:+.1f} %/V")
    return currents, slopes


# phase detector
def reset_pulse(corner):
    progress("phase detector reset pulse")
    return 1e-12 * pfd_bench.measure_bench(corner)["reset_pulse_ps"]


# loop filter
def filter_values(corner):
    """R, C1 and C2 from the filter's impedance, fitted as R + 1/sC1 in parallel with C2."""
    progress("loop filter impedance")
    sim.run(corner, "benches/model_lpf.sp", "model_lpf", outputs=["model_lpf.dat"])
    frequency, real, imaginary = sim.read_columns(corner.folder / "model_lpf.dat")
    return fit_filter(frequency, real + 1j * imaginary)


def fit_filter(frequency, impedance):
    """Least-squares R, C1, C2 of Y = s(C1 + C2) + s^2 R C1 C2 - s R C1 Y, which is linear in its three terms."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    admittance = 1 / np.asarray(impedance, dtype=complex)
    terms = np.stack([s, s * s, -s * admittance], axis=1)
    scale = np.abs(terms).max(axis=0)
    matrix = np.concatenate([(terms / scale).real, (terms / scale).imag])
    target = np.concatenate([admittance.real, admittance.imag])
    solution = np.linalg.lstsq(matrix, target, rcond=None)[0] / scale
    total, product, zero = (float(value) for value in solution)
    c2 = product / zero
    c1 = total - c2
    r = zero / c1 if c1 > 0 else -1.0
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise sim.SimError(f"the filter fit is not physical: R {r:g}, C1 {c1:g}, C2 {c2:g}")
    progress(f"  R {r / 1e3:.3f} k, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    return r, c1, c2


# preset
def preset_taps(corner, r, c1, c2):
    """Tap voltages for psel 0, 1, 2 and the tap resistances onto c1 and onto vctrl.

    The clocks are held low: with the detector held they move the taps by less than 0.1 mV (tt), and
    their edges would set the time step (162 s of CPU at tt with them, 17 s without).
    """
    progress("preset taps and their resistance")
    params = {"segment": f"{PRESET_SEGMENT:g}", "stop": f"{3 * PRESET_SEGMENT:g}", "clocks": 0}
    sim.run(corner, "benches/preset.sp", "model_preset", params=params, outputs=["preset.dat"])
    time, vctrl, plate, *_ = sim.read_columns(corner.folder / "preset.dat")
    taps = [0.0, 0.0, 0.0]
    segments = []
    for index, select in enumerate(PRESET_ORDER):
        start, stop = index * PRESET_SEGMENT, (index + 1) * PRESET_SEGMENT
        final = (time >= stop - PRESET_FINAL) & (time <= stop)
        taps[select] = float(np.mean(vctrl[final]))
        inside = (time >= start) & (time <= stop)
        segments.append((time[inside] - start, vctrl[inside], plate[inside], select))
    tap_c1, tap_vctrl = fit_tap_resistance(segments, taps, r, c1, c2)
    progress("  taps " + ", ".join(f"{volts:.4f}" for volts in taps) +
             f" V, {tap_c1:.0f} ohm onto c1, {tap_vctrl:.0f} ohm onto vctrl")
    return taps, tap_c1, tap_vctrl


def fit_tap_resistance(segments, taps, r, c1, c2):
    """The pair of resistances whose filter response fits every segment best, by a log-spaced grid search."""
    def misfit(tap_c1, tap_vctrl):
        total = 0.0
        for time, vctrl, plate, select in segments:
            predicted_vctrl, predicted_plate = analog.preset_response(
                time, vctrl[0], plate[0], taps[select], tap_c1, tap_vctrl, r, c1, c2)
            total += float(np.mean((predicted_vctrl - vctrl) ** 2 + (predicted_plate - plate) ** 2))
        return total

    best = None
    low, high = (10.0, 1e5), (10.0, 1e5)
    for _ in range(3):
        grid_c1 = np.geomspace(*low, 13)
        grid_vctrl = np.geomspace(*high, 13)
        scores = [(misfit(a, b), a, b) for a in grid_c1 for b in grid_vctrl]
        best = min(scores)
        ratio_c1 = grid_c1[1] / grid_c1[0]
        ratio_vctrl = grid_vctrl[1] / grid_vctrl[0]
        low = (best[1] / ratio_c1, best[1] * ratio_c1)
        high = (best[2] / ratio_vctrl, best[2] * ratio_vctrl)
    return float(best[1]), float(best[2])


# divider
def divider_delay(corner, columns):
    """Median delay from the tap edge to fb over the last three fb edges of a divider run, the power-up's
    first input period left out."""
    time, clock, fb = columns[0], columns[1], columns[2]
    clock_edges = measure.crossings(time, clock, corner.vdd / 2)
    fb_edges = measure.crossings(time, fb, corner.vdd / 2)
    fb_edges = fb_edges[fb_edges > DELAY_START + 1 / DIV_NOMINAL][-3:]
    delays = [edge - clock_edges[clock_edges < edge][-1] for edge in fb_edges if np.any(clock_edges < edge)]
    if len(delays) < 3:
        raise sim.SimError("too few divider edges for the delay")
    return float(np.median(delays))


def delay_run(corner):
    """The divider's delay at DIV_NOMINAL, where the loop runs, from an N = 8 run."""
    progress(f"divider delay at {DIV_NOMINAL / 1e9:g} GHz")
    params = {"freq": f"{DIV_NOMINAL:.6g}", "tstop": f"{DELAY_START + DELAY_CYCLES / DIV_NOMINAL:.6g}",
              "tmax": f"{1 / DIV_NOMINAL / 50:.3g}"}
    sim.run(corner, "benches/div_delay.sp", "div_delay", params=params, outputs=["div_delay.dat"])
    delay = divider_delay(corner, sim.read_columns(corner.folder / "div_delay.dat"))
    progress(f"  delay {delay * 1e12:.1f} ps")
    return delay


def divider_reach(corner, f_osc_max):
    """The highest input at which N = 8, 9, 10 count right, searched no further than DIV_LIMIT.

    The run at the limit comes first. A TSPC divider fails at speed only above its reach and with
    leakage only far below the oscillator's range, so a pass there stands for every input from the
    headroom bound up. Where it fails, the bound is run and the edge found between the two.
    """
    bound = DIV_HEADROOM * f_osc_max
    progress(f"divider reach, up to {DIV_LIMIT / 1e9:g} GHz")
    if div_bench.counting(corner, DIV_LIMIT)[0]:
        highest = DIV_LIMIT
    elif div_bench.counting(corner, bound)[0]:
        highest = div_bench.split(corner, bound, DIV_LIMIT, DIV_STEPS)
    else:
        highest = div_bench.split(corner, DIV_NOMINAL, bound, DIV_STEPS)
    progress(f"  counts right up to {highest / 1e9:.3f} GHz")
    return highest


# lock detector
def lock_window(corner):
    code, span = lockdet_bench.DEFAULT_CODE, lockdet_bench.DEFAULT_RANGE
    progress(f"lock-detector window at code {code}")
    trials = lockdet_bench.Trials(corner)
    found = lockdet_bench.search(trials, code, {"early": span, "late": span}, lockdet_bench.DEFAULT_STEPS)
    lockdet_measure.trip_span(found["early"], found["late"])
    return 1e-12 * found["early"], 1e-12 * found["late"]


# bias
def bias_settle(corner):
    progress("bias start-up")
    return 1e-9 * bias_bench.measure_bench(corner)["startup_ns"]


def fit(corner, source, lock_detector=True, divider="reach", quarters=range(BANDS // BAND_RUN)):
    """The block runs at the corner, and the fitted Params.

    Runs that need no other's result go side by side, FIT_WORKERS at a time, each in a folder of its
    own under the corner's. A bench that never reads the lock detector's window, or the divider's
    reach (divider "delay") or the divider at all (divider None), leaves those runs out; the Params
    then hold the stand-ins of UNFITTED, and its source says which. The band table is run for the
    given quarters of four bands alone, the others left as stand-ins (see add_quarters).
    """
    began = sim.cpu_total
    r, c1, c2 = filter_values(corner.part("fit_lpf"))
    start = vco_bench.filter_start(vco_bench.filter_levels(corner.part("fit_vi")), "xvco.xvi", corner.vdd)
    control = band_control(corner.vdd)
    unfitted = {}
    with ThreadPoolExecutor(FIT_WORKERS) as pool:
        preset = pool.submit(preset_taps, corner.part("fit_preset"), r, c1, c2)
        runs = {quarter: pool.submit(band_quarter, corner.part(f"fit_vco{quarter}"), quarter, start)
                for quarter in quarters}
        pump = pool.submit(pump_currents, corner.part("fit_cp"))
        reset = pool.submit(reset_pulse, corner.part("fit_pfd"))
        settle = pool.submit(bias_settle, corner.part("fit_bias"))
        if lock_detector:
            window = pool.submit(lock_window, corner.part("fit_lockdet"))
        else:
            unfitted |= {name: UNFITTED[name] for name in ("lockdet_early_s", "lockdet_late_s")}
        if divider:
            delay = pool.submit(delay_run, corner.part("fit_div_delay"))
        else:
            unfitted["divider_delay_s"] = UNFITTED["divider_delay_s"]
        table, vtail = band_table(runs, len(control))
        band, level, mean_vtail = release_point(table, vtail, control, RELEASE_TARGET)
        progress(f"band {band} at {level:.4f} V runs nearest {RELEASE_TARGET / 1e9:g} GHz")
        release = pool.submit(filter_release, corner.part("fit_release"), level, mean_vtail)
        if divider == "reach":
            reach = pool.submit(divider_reach, corner.part("fit_div"), float(table[:, -1].max()))
        else:
            unfitted["div_fmax_hz"] = UNFITTED["div_fmax_hz"]

        fitted = dict(unfitted)
        if lock_detector:
            fitted["lockdet_early_s"], fitted["lockdet_late_s"] = window.result()
        if divider:
            fitted["divider_delay_s"] = delay.result()
        if divider == "reach":
            fitted["div_fmax_hz"] = reach.result()
        taps, tap_c1, tap_vctrl = preset.result()
        (currents, slopes), reset, settle = pump.result(), reset.result(), settle.result()
        filter_step, filter_offset, filter_tau, control_slope = release.result()

    if unfitted:
        source += "; not fitted, stand-ins that never act in its runs: " + ", ".join(sorted(unfitted))
    source += stand_in_note({band for band in range(BANDS) if np.isfinite(vtail[band, 0])})
    params = Params(
        corner=corner.name, source=source, vdd=corner.vdd, fref=F_REF, tap_volts=taps,
        tap_resistance=tap_c1, tap_resistance_vctrl=tap_vctrl, band_control=control,
        band_table=table.tolist(), icp_up=currents["up"], icp_down=currents["down"], icp_control=PUMP_CONTROL,
        icp_slope_up=slopes["up"], icp_slope_down=slopes["down"], pfd_reset_s=reset, r=r, c1=c1, c2=c2,
        bias_settle_s=settle, filter_step_a=filter_step, filter_offset_a=filter_offset, filter_tau_s=filter_tau,
        control_slope_a_per_v=control_slope, **fitted)
    progress(f"fit done at {corner.name}: {sim.cpu_total - began:.0f} s of ngspice CPU")
    return params


def fit_for_codes(corner, source, n, folder, **options):
    """The fit with the band table run only for the quarters whose bands the logic reads, and the band and
    trim that it picks at N = n.

    The first run holds quarter FIRST_QUARTER, where the band search begins. A cold start cut after
    TRIM then shows which bands its count windows read; where one is a stand-in, its quarter is run and
    the cold start repeated, until every band read was measured.
    """
    params = fit(corner, source, quarters=(FIRST_QUARTER,), **options)
    run = {FIRST_QUARTER}
    while True:
        try:
            band, trim, read = model_loop.calibrated_codes(params, n, folder=folder, measured=measured_bands(params))
        except model_loop.ModelError as problem:
            raise sim.SimError(f"the cold start: {problem}") from None
        missing = sorted(read - measured_bands(params))
        if not missing:
            progress(f"logic: band {band}, trim {trim}, from bands {', '.join(str(value) for value in sorted(read))}")
            return params, band, trim
        quarters = sorted({value // BAND_RUN for value in missing})
        if run.intersection(quarters):
            raise sim.SimError(f"bands {missing} are still stand-ins after their quarters were run")
        run.update(quarters)
        progress(f"the logic read bands {', '.join(str(value) for value in missing)}, not run yet")
        params = add_quarters(corner, params, quarters)
