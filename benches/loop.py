"""Loop bench"""

import argparse
import math
import os
import re
import signal
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Python puts this script's folder first on the path, where benches/model.py would shadow the model
# package, so drop it.
if sys.path and Path(sys.path[0]).resolve() == Path(__file__).resolve().parent:
    sys.path.pop(0)

from benches import vco as vco_bench  # noqa: E402
from legpll import lock, loopcalc, measure, sim  # noqa: E402
from model import compare, fit  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model.analog import Oscillator  # noqa: E402

F_REF = 400e6
T_REF = 1 / F_REF
N = 8
BANDWIDTH = 6e6
OSCILLATOR_TOLERANCE = 5e-4
OSCILLATOR_STEPS = 4
SPUR_CYCLES = 20

# kept for the behavioural loop script, which still judges lock by a drift bound
LOCK_WINDOW = 40
LOCK_OFFSET_MAX = 250e-12
LOCK_WANDER_MAX = 2e-12

# settling run, counted in reference cycles after the step
# Hold is released at 120 ns and the phase steps at 126 ns. The pump's bias starts from zero with the
# supplies, and its wide mirrors drag ctl to about 1 mV until about 24 ns at ss_hot and 38 ns at tt, so a
# step at 30 ns met a pump that was not yet working (ctl 0.02 V at tt, model error 84.9 %). At ss_cold
# ctl was still 3 mV from its level at 80 ns and within 0.3 mV by 100 ns.
SETTLE_RELEASE = 120e-9
SETTLE_STEP = 126e-9
# The pump amplifier's ctl starts here, near its working level at every corner, because from 0 V it
# slews for about 100 ns and leaves the down current short of the up current meanwhile.
SETTLE_CTL = 0.33
CTL_WATCH = 20e-9
PHASE_STEP = 100e-12
# The first verdict comes 96 cycles after the step and the run goes on by 16 cycles until the
# fitted tail has settled, up to 352 cycles; a corner that settles early stops early.
SETTLE_CYCLES = 96
SETTLE_BLOCK = 16
SETTLE_BLOCKS = 16
TAIL_CYCLES = 64

# ten-cycle runs: hold released in lock, then a small reference step
TRANSISTOR_RELEASE = 6e-9
# the alignment runs go on this long past the release time, the pump held
ALIGN_TAIL = 2e-9
ALIGN_END = TRANSISTOR_RELEASE + ALIGN_TAIL
# The ten-cycle run resumes the last alignment run from its end, with the pump and bias put back where
# the settling run left them. Started from zero with uic, the pump's internal drain nodes dragged ctl
# from 0.33 V to 7 mV within 8 ns and it took 25 ns to come back. The release lies two periods after
# the alignment run's own release time, on that run's clock, so it keeps its phase of the reference
# and the detector sees a reference edge before it at every corner.
TEN_RELEASE = TRANSISTOR_RELEASE + 2 * T_REF
# the resumed run must start within this of the voltages that it was given
RESUME_TOLERANCE = 1e-3
TRANSISTOR_CYCLES = 10
# The reference steps 50 ps late, under the detector's 50 to 92 ps reset overlap, so the sign of the
# correction is a strict test. A 150 ps step beside it showed the same count and sign at every corner.
TRANSISTOR_STEPS = (50e-12,)
TRANSISTOR_SETTLE = 2
PRESET_TOLERANCE = 1e-4
PRESET_STEPS = 3
STEP_LEAD = 0.2e-9
# the reference source's first edge in the chain and alignment runs
CHAIN_ALIGN = 0.5e-9
# the behavioural divider's first rising edge in the chain run, ahead of its output stage
FB_EDGE = 1.25e-9

# the whole loop on transistors, and the decks whose later runs keep the step control that one run needed
WHOLE_LOOP = "benches/loop.sp"
KEEP_CONTROLS = (WHOLE_LOOP,)

# nodes that the ten-cycle runs start where the settling run left them: pump, amplifier and bias
SLOW_PREFIXES = ("xcp.", "xbias.")
SLOW_NETS = ("icp_ref",)
# nodes of the whole-loop deck that its own sources drive, and the reference chain, which a resumed
# run sets from its own reference phase
DRIVEN_NETS = ("vdd", "vbench", "lhold", "pd", "pre", "psel1", "psel0", "calen", "ra", "rb", "rsel", "ref")
DRIVEN_PATTERN = re.compile(r"x\w+\.in|xref\..+")
# the filter, which the deck presets
PRESET_NETS = ("xpll.vctrl", "xpll.c1")

BEHAVIOURAL = ["benches/behavioural/bias.sp", "benches/behavioural/pfd.sp", "benches/behavioural/cp.sp",
               "spice/lpf.sp", "benches/behavioural/vpreset.sp", "benches/behavioural/vco.sp",
               "benches/behavioural/divider.sp", "benches/behavioural/calcount.sp",
               "benches/behavioural/lockdet.sp"]

BLOCK_MARK = "@@block"


def code_params(prefix, value, width):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


@dataclass
class Calibration:
    band: int
    trim: int
    vctrl: float
    kvco: float
    curvature: float
    crossover: float
    margin: float
    filter: tuple


@dataclass
class Settle:
    """The settling run's verdict, and its edges for a comparison with the model."""

    ref_edges: np.ndarray
    fb_edges: np.ndarray
    release_edge: float
    release_error: float
    step_time: float
    step_size: float
    times: np.ndarray
    errors: np.ndarray
    tail: lock.Tail
    slips: int
    flags_quiet: bool
    locked: bool
    cycles: int
    mean: float
    ripple: float
    vctrl_final: float
    slow: dict
    ctl_step: tuple


class Loop:
    """The loop's decks at one corner, on transistors or on the behavioural blocks."""

    def __init__(self, corner, behavioural=False, floors=None, filter_levels=None):
        self.corner = corner
        self.behavioural = behavioural
        self.cpu_seconds = 0.0
        self.runs = 0
        self.measured = {}
        self.filter_levels = filter_levels
        # The step controls that the whole-loop deck needed once are kept for its later runs: a
        # retry's tighter control moves the oscillator by up to 0.1 % (ff_cold), which an alignment
        # run and the ten-cycle runs that start from its preset must share.
        self.floors = dict(floors or {})

    def filter_start(self, instance):
        """.ic lines that start the oscillator's gate filters settled, from an operating point of the corner,
        taken once; none for the behavioural oscillator, which has no V-I stage."""
        if self.behavioural:
            return ""
        if self.filter_levels is None:
            self.filter_levels = vco_bench.filter_levels(self.corner)
            self.cpu_seconds += sim.last_cpu()
            self.runs += 1
        return vco_bench.filter_start(self.filter_levels, instance, self.corner.vdd)

    def deck(self, path, resume=False):
        if not (self.behavioural or resume):
            return path
        text = (sim.ROOT / path).read_text()
        if resume:
            text = resumed_deck(text, path)
        if not self.behavioural:
            return text
        levels = "\n".join(f".include {name}" for name in BEHAVIOURAL)
        text = text.replace(".include cells.spice\n", levels + "\n")
        for level in ("cp", "vco", "divider", "lockdet"):
            text = text.replace(f".include spice/{level}.sp\n", "")
        return text

    def run(self, path, name, params, outputs, extra="", resume=False):
        floor = self.floors.get(path, 0)
        try:
            log = sim.run(self.corner, self.deck(path, resume), name, params, outputs, extra,
                          retries=sim.RETRIES[floor:])
        finally:
            self.cpu_seconds += sim.last_cpu()
            self.runs += 1
        used = sim.RETRIES.index(sim.last_options())
        if used > floor and path in KEEP_CONTROLS:
            print(f"{name}: later runs of {path} keep '{sim.RETRIES[used]}'", file=sys.stderr)
            self.floors[path] = used
        return log

    def run_in_blocks(self, path, name, params, stops, judge, keep):
        """Run a transient that ngspice pauses at each stop time; judge(last) after each says whether to end.

        The deck's .control block is sent through a pipe after each stop in place of its run command,
        so the run is continued rather than repeated. Returns the final voltage of every node whose
        name keep(name) accepts. A run that stops with "timestep too small" is repeated from the
        start with the runner's tighter step controls.
        """
        return sim.with_retries(name, lambda options: self._blocks_once(path, name, params, stops, judge, keep,
                                                                         options))

    def _blocks_once(self, path, name, params, stops, judge, keep, options):
        with sim.core_slot():
            return self._blocks_in_slot(path, name, params, stops, judge, keep, options)

    def _blocks_in_slot(self, path, name, params, stops, judge, keep, options):
        folder = self.corner.folder
        sim.link_inputs(self.corner)
        deck, commands = split_control(sim.deck_text(self.deck(path), params, options))
        (folder / f"{name}.sp").write_text(deck)
        outputs = [folder / command.split()[1] for command in commands if command.lower().startswith("wrdata ")]
        for output in outputs:
            output.unlink(missing_ok=True)

        began = clock.time()
        spent = 0.0
        process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        log = []
        try:
            for index, stop in enumerate(stops):
                start = ["set noaskquit", "run"] if index == 0 else ["resume"]
                script = ["delete all", f"stop when time > {stop:.6g}"] + start + commands + [f"echo {BLOCK_MARK}"]
                process.stdin.write("\n".join(script) + "\n")
                process.stdin.flush()
                log += read_until(process, BLOCK_MARK)
                problems = sim.fatal_lines("".join(log))
                if problems:
                    raise sim.SimError(f"{name} at {self.corner.name} failed: {problems[0]}")
                for output in outputs:
                    if not output.is_file() or output.stat().st_size == 0:
                        raise sim.SimError(f"{name} at {self.corner.name} wrote no {output.name}")
                print(f"{name}: block {index + 1} to {stop * 1e9:.0f} ns after {clock.time() - began:.0f} s",
                      file=sys.stderr)
                if judge(index == len(stops) - 1):
                    break

            # list the node voltages, then print the final value of those kept
            process.stdin.write(f"display\necho {BLOCK_MARK}\n")
            process.stdin.flush()
            listing = read_until(process, BLOCK_MARK)
            log += listing
            nodes = [node for node in voltage_names(listing) if keep(node)]
            if not nodes:
                raise sim.SimError(f"{name} lists no node to start the next runs from")
            (folder / "finals.txt").unlink(missing_ok=True)
            script = ["let last = length(time) - 1"]
            for first in range(0, len(nodes), 4):
                group = " ".join(f"v({node})[last]" for node in nodes[first:first + 4])
                script.append(f"print {group} {'>' if first == 0 else '>>'} finals.txt")
            process.stdin.write("\n".join(script + [f"echo {BLOCK_MARK}"]) + "\n")
            process.stdin.flush()
            log += read_until(process, BLOCK_MARK)
            finals = read_finals(folder / "finals.txt", nodes)
            process.stdin.write("quit\n")
            process.stdin.close()
            try:
                spent = sim.reap(process, timeout=60)
            except subprocess.TimeoutExpired:
                raise sim.SimError(f"{name} at {self.corner.name} did not quit") from None
            return finals
        finally:
            if process.returncode is None:
                # os.kill, since Popen.kill polls first and would reap the child without its usage
                os.kill(process.pid, signal.SIGKILL)
                spent = sim.reap(process)
            (folder / f"{name}.log").write_text("".join(log))
            self.cpu_seconds += spent
            self.runs += 1
            print(f"{name}: ngspice {clock.time() - began:.1f} s wall, {spent:.1f} s CPU at {self.corner.name}",
                  file=sys.stderr)

    # oscillator alone
    def frequency(self, band, vctrl):
        if (band, vctrl) in self.measured:
            return self.measured[band, vctrl]
        name = f"vco_b{band:02d}_{vctrl * 1e6:.0f}uv"
        params = code_params("band", band, 4) | {"vctrl": vctrl}
        self.run("benches/loop_vco.sp", name, params, ["vco.dat"], self.filter_start("xvco.xvi"))
        time, tap, *_ = sim.read_columns(self.corner.folder / "vco.dat")
        edges = measure.crossings(time, tap, self.corner.vdd / 2)
        edges = edges[edges >= time[-1] * 0.4]
        frequency = 1 / measure.period(edges)
        print(f"  band {band:2d} at {vctrl:.3f} V: {frequency / 1e9:.4f} GHz", file=sys.stderr)
        self.measured[band, vctrl] = frequency
        return frequency

    def operating_point(self, params, band, target):
        """Control voltage for the target, starting from the fit's band table and refined on the oscillator."""
        oscillator = Oscillator(params.band_control, params.band_table)
        vctrl = oscillator.control_for(band, target)
        if vctrl is None:
            raise sim.SimError(f"band {band} does not reach {target / 1e9:.3f} GHz in the fit's band table")
        slope, curvature = local_curve(params, band, vctrl)

        # refine on the oscillator, since the band table is taken on a sweep and can miss by a few tenths of a percent
        for _ in range(OSCILLATOR_STEPS):
            error = self.frequency(band, vctrl) - target
            if abs(error) <= OSCILLATOR_TOLERANCE * target:
                return vctrl, slope, curvature
            vctrl -= error / slope
        raise sim.SimError(f"band {band} does not come within {OSCILLATOR_TOLERANCE:.0e} of "
                           f"{target / 1e9:.3f} GHz in {OSCILLATOR_STEPS} runs")


def loop_floor(loop):
    """Index into the runner's retries of the step controls that the whole-loop deck needs."""
    return loop.floors.get(WHOLE_LOOP, 0)


def local_curve(params, band, vctrl):
    """Slope (Hz/V) and half the second derivative of a band's curve at vctrl, from the three nearest table points."""
    control = np.asarray(params.band_control, dtype=float)
    row = np.asarray(params.band_table[band], dtype=float)
    nearest = np.sort(np.argsort(np.abs(control - vctrl))[:3])
    quadratic = np.polyfit(control[nearest], row[nearest], 2)
    return float(np.polyval(np.polyder(quadratic), vctrl)), float(quadratic[0])


def logic_codes(result):
    """Band and trim from a cold start of the logic around the model; one that failed or didn't lock is refused."""
    problems = list(getattr(result, "problems", None) or [])
    if problems:
        raise sim.SimError(f"the cold start of the logic failed: {problems[0]}")
    if getattr(result, "cal_fail", True):
        raise sim.SimError("the logic ends in CAL_FAIL at this corner in the model")
    if not getattr(result, "locked", False):
        raise sim.SimError(f"the logic does not lock in the model at this corner (band {getattr(result, 'band', '?')}, "
                           f"trim {getattr(result, 'trim', '?')})")
    band, trim = int(result.band), int(result.trim)
    if not (0 <= band < 16 and 0 <= trim < 16):
        raise sim.SimError(f"the cold start gave band {band} and trim {trim}, outside the four-bit codes")
    return band, trim


def split_control(text):
    """A deck without its .control block, and the block's commands after its run command."""
    match = re.search(r"(?ims)^\.control\s*$(.*?)^\.endc\s*$\n?", text)
    if not match:
        raise sim.SimError("the deck has no .control block")
    commands = [line.strip() for line in match[1].splitlines() if line.strip() and not line.startswith("*")]
    if not commands or commands[0].lower() != "run":
        raise sim.SimError("the deck's .control block must begin with run")
    return text[:match.start()] + text[match.end():], commands[1:]


def read_until(process, mark):
    """Lines from a piped ngspice up to and including the mark; a process that ends first fails."""
    lines = []
    for line in process.stdout:
        lines.append(line)
        if line.strip() == mark:
            return lines
    raise sim.SimError(f"ngspice ended before {mark}: {''.join(lines[-3:]).strip()}")


def voltage_names(listing):
    """Node voltage vectors in an ngspice display listing, internal device nodes left out."""
    names = [match[1] for match in re.finditer(r"(?m)^\s+(\S+)\s*:\s*voltage,", "".join(listing))]
    return [name for name in names if "#" not in name]


def read_finals(path, nodes):
    """Final node voltages from ngspice's print of v(node)[last] lines."""
    try:
        text = path.read_text()
    except OSError as problem:
        raise sim.SimError(f"{path} can't be read: {problem}") from None
    try:
        found = {match[1].lower(): float(match[2])
                 for match in re.finditer(r"(?m)^v\(([^)]+)\)\[last\]\s*=\s*(\S+)", text)}
    except ValueError as problem:
        raise sim.SimError(f"{path} holds a value that can't be read: {problem}") from None
    missing = [node for node in nodes if node.lower() not in found]
    if missing:
        raise sim.SimError(f"{path} has no final value for {', '.join(missing)}")
    values = {node: found[node.lower()] for node in nodes}
    if not all(np.isfinite(value) for value in values.values()):
        raise sim.SimError(f"{path} holds a final value that is not a number")
    return values


def calibrate(loop, params, band, trim, target):
    """Preset control voltage on the oscillator for the logic's band, and the loop it gives with the logic's trim."""
    vctrl, slope, curvature = loop.operating_point(params, band, target)
    unity, margin = loopcalc.crossover(loopcalc.icp_of_code(trim), slope, N, params.r, params.c1, params.c2)
    print(f"band {band}, vctrl {vctrl:.4f} V, Kvco {slope / 1e9:.3f} GHz/V, trim {trim}: "
          f"crossover {unity / 1e6:.2f} MHz, margin {margin:.1f} deg", file=sys.stderr)
    return Calibration(band, trim, vctrl, slope, curvature, unity, margin, (params.r, params.c1, params.c2))


def transistor_params(calibration, vctrl):
    return code_params("band", calibration.band, 4) | code_params("trim", calibration.trim, 4) | {
        "s1": 0, "s0": 0, "vctrl0": f"{vctrl:.6f}", "t_release": f"{TRANSISTOR_RELEASE:.4g}"}


def step_time(t_align, after):
    """A time STEP_LEAD before the first reference source edge at or after `after`.

    The deck switches from the unstepped to the stepped pulse at this time. Both are low there, so
    the switch can't make an extra reference edge, which it does when it falls between their falls.
    """
    return t_align + math.ceil((after - t_align) / T_REF) * T_REF - STEP_LEAD


def release_time(t_align, after):
    """Half a period before the first reference source edge at or after `after`, so that the hold's
    release falls clear of every edge and the first edge that the detector sees is known."""
    return step_time(t_align, after) + STEP_LEAD - T_REF / 2


def resumed_deck(text, label):
    """A whole-loop deck without uic, so that its operating point starts from the .ic lines given."""
    text, count = re.subn(r"(?m)^(\.tran\s.*?)\s+uic\s*$", r"\1", text)
    if count != 1:
        raise sim.SimError(f"{label} has no single .tran line with uic")
    return text


def saved_state(path, slow):
    """.ic lines that resume the whole loop from a run's wrnodev file, with the slow nodes' values in
    place of those saved.

    The devices' internal nodes, the nodes that the deck's sources drive, the reference chain and the
    preset filter are left out.
    """
    lines = []
    for node, value in sim.read_node_voltages(path):
        inner = node.removeprefix("xpll.")
        if ("#" in node or node in DRIVEN_NETS or DRIVEN_PATTERN.fullmatch(node) or node in PRESET_NETS
                or (node.startswith("xpll.") and (inner.startswith(SLOW_PREFIXES) or inner in SLOW_NETS))):
            continue
        lines.append(f".ic v({node})={value}")
    if not any(line.startswith(".ic v(xpll.xvco.") for line in lines):
        raise sim.SimError(f"{path} holds no node of the oscillator")
    if not slow:
        raise sim.SimError("a resumed run needs the slow nodes of the settling run")
    lines += [f".ic v(xpll.{node})={value:.6g}" for node, value in slow.items()]
    return "\n".join(lines)


def check_resumed(time, waves):
    """Refuse a resumed run whose first sample is not where its .ic lines put it; waves maps a name to
    its record and the voltage it was given.

    An operating point that ngspice gives up on falls back to a pseudo-transient, which drops the .ic lines.
    """
    for name, (wave, given) in waves.items():
        if abs(wave[0] - given) > RESUME_TOLERANCE:
            raise measure.MeasureError(f"the resumed run starts {name} at {wave[0]:.4f} V, not at {given:.4f} V")
    if time[0] != 0:
        raise measure.MeasureError("the resumed run's record does not begin at zero")


def initial_conditions(loop, slow):
    """.ic lines of the whole loop: the oscillator's gate filters settled, and the slow nodes when given."""
    lines = [loop.filter_start("xpll.xvco.xvi")]
    lines += [f".ic v(xpll.{node})={value:.6g}" for node, value in (slow or {}).items()]
    return "\n".join(filter(None, lines))


def alignment_run(loop, calibration, vctrl, slow=None, name="loop_align"):
    """Divider delay, reference chain delay, the reference's alignment on fb and the oscillator's
    frequency, pump held."""
    corner = loop.corner
    probe = transistor_params(calibration, vctrl) | {
        "hold": 1, "t_stop": f"{ALIGN_END:.4g}", "t_step": "1u", "t_align": f"{CHAIN_ALIGN:g}"}
    loop.run(WHOLE_LOOP, name, probe, ["loop.dat", "loop.ic"], initial_conditions(loop, slow))
    time, ref, fb, _, _, tap, *_ = sim.read_columns(corner.folder / "loop.dat")
    ref_edges, fb_edges, tap_edges = (measure.crossings(time, wave, corner.vdd / 2) for wave in (ref, fb, tap))
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise sim.SimError(f"{name} shows no reference or divider edges")
    chain = ref_edges[0] - CHAIN_ALIGN
    last_fb = fb_edges[fb_edges < ALIGN_END][-1]
    earlier_taps = tap_edges[tap_edges < last_fb]
    if earlier_taps.size == 0:
        raise sim.SimError(f"{name} shows no tap edge before the divider's")
    frequency = 1 / measure.period(tap_edges[tap_edges > TRANSISTOR_RELEASE / 2])
    state = saved_state(corner.folder / "loop.ic", slow) if slow else ""
    return {"divider_delay": float(last_fb - earlier_taps[-1]), "chain": float(chain),
            "align": float((last_fb - chain) % T_REF), "frequency": float(frequency), "vctrl": vctrl,
            "state": state}


def chain_run(loop):
    """Delays of the reference chain from its source edge to ref, and of the settling run's divider output
    stage from the behavioural edge to fb, with the loop's loads on both."""
    corner = loop.corner
    params = {"t_align": f"{CHAIN_ALIGN:g}", "f0": f"{N * F_REF:.6g}", "n": N, "fb_edge": f"{FB_EDGE:g}"}
    loop.run("benches/loop_chain.sp", "loop_chain", params, ["chain.dat"])
    time, ref, fb = sim.read_columns(corner.folder / "chain.dat")
    ref_edges = measure.crossings(time, ref, corner.vdd / 2)
    fb_edges = measure.crossings(time, fb, corner.vdd / 2)
    fb_edges = fb_edges[fb_edges > FB_EDGE]
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise sim.SimError("loop_chain shows no reference or divider edge")
    return float(ref_edges[0] - CHAIN_ALIGN), float(fb_edges[0] - FB_EDGE)


def cycle_counts(fb_edges, tap_edges, start):
    """Tap edges in each fb period after start."""
    after = np.asarray(fb_edges, dtype=float)
    after = after[after > start]
    tap_edges = np.asarray(tap_edges, dtype=float)
    return [int(np.count_nonzero((tap_edges > begin) & (tap_edges <= end))) for begin, end in zip(after[:-1], after[1:])]


def pumped_charge(time, vctrl, c1, start, stop, main, ripple):
    """Charge that the pump put on the filter between two times, over the filter's total capacitance;
    main and ripple are the capacitors on c1 and on vctrl.

    The control voltage alone also carries the drop across the zero resistor, which shrinks with the
    phase error and can make vctrl rise while the pump pulls charge out.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError("the charge is counted between two times inside the record")
    moved = [np.interp(stop, time, wave) - np.interp(start, time, wave) for wave in (vctrl, c1)]
    return (ripple * moved[0] + main * moved[1]) / (main + ripple)


def ten_cycle_verdict(time, vctrl, c1, ref_edges, fb_edges, tap_edges, release, step, main, ripple):
    """Count and correction after the reference is stepped late by `step` at release, with the filter's
    capacitors main and ripple.

    The reference steps late, so the divider leads and the pump must take charge off the filter.
    The charge is counted from mid-cycle after the first TRANSISTOR_SETTLE reference edges, since
    the pump's dummy and output branches trade charge when it starts.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    after = ref_edges[ref_edges > release]
    if after.size < TRANSISTOR_SETTLE + 2:
        raise measure.MeasureError(f"{after.size} reference edges after release are too few")
    periods = np.diff(ref_edges[ref_edges > release - T_REF])
    if np.any(periods < T_REF - 5e-12) or np.any(periods > T_REF + step + 5e-12):
        raise measure.MeasureError("the reference does not have one edge a period")
    counts = cycle_counts(fb_edges, tap_edges, release)
    count_right = len(counts) >= TRANSISTOR_CYCLES - 1 and all(count == N for count in counts)
    offsets = measure.edge_offsets(after, fb_edges)
    stop = after[after + T_REF / 2 <= time[-1]][-1] + T_REF / 2
    charge = pumped_charge(time, vctrl, c1, after[TRANSISTOR_SETTLE - 1] + T_REF / 2, stop, main, ripple)
    return {"counts": counts, "count_right": bool(count_right),
            "correction_right": bool(charge < 0 and np.mean(offsets) < 0),
            "correction": float(charge), "offset": float(np.mean(offsets))}


def ten_cycle_run(loop, calibration, alignment, step, slow):
    """Ten cycles of the whole loop from release in lock, the reference stepped late at release.

    The run resumes the alignment run from its end, so its clock starts at ALIGN_END of that run's.
    """
    corner = loop.corner
    half = corner.vdd / 2
    if not alignment["state"]:
        raise sim.SimError("the alignment run saved no state to resume the ten-cycle run from")
    release = TEN_RELEASE - ALIGN_END
    align = (alignment["align"] - ALIGN_END) % T_REF
    stop = release + (TRANSISTOR_CYCLES + 0.5) * T_REF
    params = transistor_params(calibration, alignment["vctrl"]) | {
        "hold": 0, "resume": 1, "t_align": f"{align:.6g}", "t_release": f"{release:.4g}",
        "t_step": f"{step_time(align, release):.6g}", "phase_step": f"{step:.4g}", "t_stop": f"{stop:.6g}"}
    name = f"loop_ten_{round(step * 1e12)}ps"
    loop.run(WHOLE_LOOP, name, params, ["loop.dat"], alignment["state"], resume=True)
    time, ref, fb, vctrl, supply, tap, _, _, ctl, c1 = sim.read_columns(corner.folder / "loop.dat")
    check_resumed(time, {"xcp.ctl": (ctl, slow["xcp.ctl"]), "vctrl": (vctrl, alignment["vctrl"])})
    ref_edges, fb_edges, tap_edges = (measure.crossings(time, wave, half) for wave in (ref, fb, tap))
    _, main, ripple = calibration.filter
    verdict = ten_cycle_verdict(time, vctrl, c1, ref_edges, fb_edges, tap_edges, release, step, main, ripple)
    tail = time >= time[-1] - 5 * T_REF
    verdict["power"] = -np.trapezoid(supply[tail], time[tail]) / (time[tail][-1] - time[tail][0]) * corner.vdd
    verdict["ctl_release"] = float(np.interp(release, time, ctl))
    print(f"{name}: counts {verdict['counts']}, fb - ref {verdict['offset'] * 1e12:.1f} ps, pumped "
          f"{verdict['correction'] * 1e3:+.3f} mV, ctl {verdict['ctl_release']:.4f} V at release", file=sys.stderr)
    return verdict


def judge_settling(corner, folder, step):
    """Lock verdict on the settling run's record so far, the reference stepped at `step`."""
    time, ref, fb, vctrl, _, early, late, ctl = sim.read_columns(folder / "settle.dat")
    half = corner.vdd / 2
    ref_edges, fb_edges = measure.crossings(time, ref, half), measure.crossings(time, fb, half)
    times, errors = lock.phase_errors(ref_edges, fb_edges, step)
    times, errors = times[times < time[-1] - T_REF / 2], errors[times < time[-1] - T_REF / 2]
    tail = lock.fit_tail(times[-TAIL_CYCLES:], errors[-TAIL_CYCLES:])
    slips = lock.slips(ref_edges[ref_edges < time[-1] - T_REF / 2], fb_edges, T_REF, SETTLE_RELEASE)
    quiet = lock.flags_quiet(time, early, late, ref_edges, T_REF, corner.vdd)
    print(f"  {times.size} cycles after the step: {tail.model} tail to {tail.final * 1e12:.2f} ps, "
          f"{tail.remainder * 1e12:.2f} ps to go ({tail.reason}), slips {slips}, flags "
          f"{'quiet' if quiet else 'raised'}", file=sys.stderr)
    return time, ref, fb, vctrl, ctl, ref_edges, fb_edges, times, errors, tail, slips, quiet


def ctl_at_step(time, ctl, step):
    """The pump amplifier's ctl at the step and CTL_WATCH later."""
    if not (time[0] <= step and step + CTL_WATCH <= time[-1]):
        raise measure.MeasureError("the record does not reach past the step")
    return float(np.interp(step, time, ctl)), float(np.interp(step + CTL_WATCH, time, ctl))


def settle_timing(delay, chain, stage, release_after=SETTLE_RELEASE, step_after=SETTLE_STEP):
    """Reference alignment, hold release and step time of the settling deck, the release and step at the
    first reference source edges after release_after and step_after.

    The behavioural divider's first edge falls at the divider delay and reaches fb through the output
    stage, so the reference edge is put there.
    """
    align = (delay + stage - chain) % T_REF
    return align, release_time(align, release_after), step_time(align, step_after)


def settle_params(calibration, delay, timing, last_stop, vctrl0=None, phase_step=PHASE_STEP):
    """Parameters of the settling deck; vctrl0 (the filter's start, both plates) defaults to the
    calibrated preset and phase_step to the bench's step."""
    align, release, step = timing
    start = calibration.vctrl if vctrl0 is None else vctrl0
    return code_params("trim", calibration.trim, 4) | {
        "vctrl0": f"{start:.5f}", "f0": f"{N * F_REF:.6g}", "k1": f"{calibration.kvco:.6g}",
        "k2": f"{calibration.curvature:.6g}", "v0": f"{calibration.vctrl:.5f}", "n": N,
        "delay": f"{delay:.4g}", "t_align": f"{align:.6g}",
        "t_release": f"{release:.6g}", "t_step": f"{step:.6g}",
        "phase_step": f"{phase_step:.4g}", "t_stop": f"{last_stop + T_REF / 4:.6g}", "ctl0": f"{SETTLE_CTL:g}"}


def settling_run(loop, calibration, delay, chain, stage):
    """Transistor detector, pump, filter and bias around the fitted oscillator and a divider of the
    fitted delay; chain is the reference chain's delay and stage the divider output stage's.

    The run pauses after SETTLE_CYCLES cycles from the step and goes on by SETTLE_BLOCK cycles, at
    most SETTLE_BLOCKS times, until the fitted tail has settled.
    """
    corner = loop.corner
    align, release, step = settle_timing(delay, chain, stage)
    stops = [step + (SETTLE_CYCLES + SETTLE_BLOCK * block) * T_REF for block in range(SETTLE_BLOCKS + 1)]
    params = settle_params(calibration, delay, (align, release, step), stops[-1])

    # judge each block, and keep the last verdict
    judged = []

    def judge(last):
        judged[:] = [judge_settling(corner, corner.folder, step)]
        *_, tail, slips, _ = judged[0]
        return tail.settled or slips > 0 or last

    slow = loop.run_in_blocks("benches/loop_settle.sp", "loop_settle", params, stops, judge,
                              lambda node: node.startswith(SLOW_PREFIXES) or node in SLOW_NETS)
    if "xcp.ctl" not in slow:
        raise sim.SimError("the settling run gives no final value for the pump amplifier's xcp.ctl")
    time, ref, fb, vctrl, ctl, ref_edges, fb_edges, times, errors, tail, slips, quiet = judged[0]
    ctl_step = ctl_at_step(time, ctl, step)
    release_edges, release_errors = lock.phase_errors(ref_edges, fb_edges, release)
    print(f"settling run: {release_errors[0] * 1e12:+.2f} ps at the first edge after the release, "
          f"{release_errors[release_edges < step][-1] * 1e12:+.2f} ps before the step", file=sys.stderr)
    print(f"settling run: ctl {ctl_step[0]:.4f} V at the step, {ctl_step[1]:.4f} V {CTL_WATCH * 1e9:.0f} ns later",
          file=sys.stderr)
    window = time >= time[-1] - SPUR_CYCLES * T_REF
    ripple = measure.first_harmonic(time[window], vctrl[window], F_REF)
    locked = slips == 0 and tail.settled and quiet
    mean = float(np.mean(errors[-lock.FLAG_CYCLES:]))
    np.savez_compressed(corner.folder / "lock.npz", time=time, ref=ref, fb=fb, vctrl=vctrl, ref_edges=ref_edges,
                        fb_edges=fb_edges, step=step, phase_step=PHASE_STEP, times=times, errors=errors, ctl=ctl)
    print(f"settling run: locked {locked}, settles to {tail.final * 1e12:.2f} ps with "
          f"{tail.remainder * 1e12:.2f} ps to go, ripple {ripple * 1e6:.2f} uV, ctl {slow['xcp.ctl']:.4f} V",
          file=sys.stderr)
    return Settle(ref_edges=ref_edges, fb_edges=fb_edges, release_edge=float(release_edges[0]),
                  release_error=float(release_errors[0]), step_time=step, step_size=PHASE_STEP,
                  times=times, errors=errors, tail=tail, slips=slips, flags_quiet=quiet, locked=locked,
                  cycles=int(times.size), mean=mean, ripple=ripple,
                  vctrl_final=float(np.mean(vctrl[window])), slow=slow, ctl_step=ctl_step)


def model_response(params, band, trim, settle):
    """The model's phase error on the settling run's step, started at the model's own lock point with the
    error that the settling run had at its first edge after the release.

    The model's time runs from one period before that edge, so its step falls after as many edges, and
    its record ends at the settling run's last edge.
    """
    vctrl = model_loop.lock_point(params, band, N)
    if vctrl is None:
        raise sim.SimError(f"band {band} does not reach {N * F_REF / 1e9:.1f} GHz in the model")
    origin = settle.release_edge - T_REF
    duration = settle.times[-1] - origin + T_REF / 2
    try:
        times, errors = model_loop.step_response(params, band, trim, N, vctrl, settle.step_size,
                                                 settle.step_time - origin, duration, settle.release_error)
    except model_loop.ModelError as problem:
        raise sim.SimError(f"the model's step run: {problem}") from None
    return vctrl, times, errors


def step_features(name, times, errors, step):
    """Crossover, undershoot and settling time of one response, printed."""
    try:
        crossover, undershoot, settle = compare.features(times, errors, step, *compare.design_filter())
    except (compare.CompareError, model_loop.ModelError) as problem:
        raise sim.SimError(f"the {name} response can't be compared: {problem}") from None
    print(f"  {name:11s} crossover {crossover / 1e6:6.3f} MHz, undershoot {100 * undershoot:5.2f} % of the step, "
          f"within 5 % after {settle * 1e9:6.1f} ns", file=sys.stderr)
    return crossover, undershoot, settle


def model_comparison(params, band, trim, settle):
    """model_error_pct of the model against the settling run, which is the reference, and both responses' parts."""
    vctrl, times, errors = model_response(params, band, trim, settle)
    print(f"model step run from its lock point {vctrl:.4f} V, band {band}, trim {trim}", file=sys.stderr)
    parts = {"transistors": step_features("transistors", settle.times, settle.errors, settle.step_size),
             "model": step_features("model", times, errors, settle.step_size)}
    try:
        error = compare.model_error_pct(times, errors, settle.times, settle.errors, settle.step_size)
    except (compare.CompareError, model_loop.ModelError) as problem:
        raise sim.SimError(f"the model can't be compared with the settling run: {problem}") from None
    print(f"model_error_pct {error:.2f} %", file=sys.stderr)
    return error, parts, vctrl


def measure_bench(corner):
    loop = Loop(corner)
    target = N * F_REF

    # fit the model on this corner's block runs, and take band and trim from the logic around it
    # The cold start is cut after TRIM, so the lock detector's window is not fitted, the divider is run
    # for its delay alone and the band table for the bands that the logic reads; the model bench fits
    # all of them.
    print(f"fit, and cold starts of the logic around the model, N = {N}, cut after TRIM", file=sys.stderr)
    params, band, trim = fit.fit_for_codes(corner, f"loop bench (benches/loop.py) at {corner.name}, wl {corner.wl:g}",
                                           N, corner.folder / "coldstart", lock_detector=False, divider="delay")
    params.to_json(corner.folder / "model_params.json")

    # preset control voltage on the oscillator for that band
    print(f"oscillator at {corner}", file=sys.stderr)
    calibration = calibrate(loop, params, band, trim, target)

    # the settling run's divider has the fitted delay; the reference chain is measured on its own
    chain, stage = chain_run(loop)
    print(f"reference chain {chain * 1e12:.1f} ps, divider output stage {stage * 1e12:.1f} ps, fitted divider "
          f"delay {params.divider_delay_s * 1e12:.1f} ps", file=sys.stderr)

    settle = settling_run(loop, calibration, params.divider_delay_s, chain, stage)
    model_error, parts, model_vctrl = model_comparison(params, band, trim, settle)

    # preset the whole loop onto the target, slow nodes from the settling run
    vctrl = calibration.vctrl
    for attempt in range(PRESET_STEPS):
        alignment = alignment_run(loop, calibration, vctrl, settle.slow, f"loop_align_settled_{attempt + 1}")
        error = alignment["frequency"] / target - 1
        print(f"alignment run {attempt + 1}: preset {vctrl:.6f} V gives {error * 100:+.4f} % "
              f"off {target / 1e9:.1f} GHz", file=sys.stderr)
        if abs(error) <= PRESET_TOLERANCE:
            break
        vctrl -= error * target / calibration.kvco
    else:
        raise sim.SimError(f"the loop's oscillator does not come within {PRESET_TOLERANCE:.0e} of the target "
                           f"in {PRESET_STEPS} alignment runs")

    # ten cycles on transistors from that preset, the steps side by side, each in a folder of its own
    def ten(step):
        part = Loop(corner.part(f"ten_{round(step * 1e12)}ps"), loop.behavioural, loop.floors, loop.filter_levels)
        return part, ten_cycle_run(part, calibration, alignment, step, settle.slow)

    with ThreadPoolExecutor(len(TRANSISTOR_STEPS)) as pool:
        done = list(pool.map(ten, TRANSISTOR_STEPS))
    for part, _ in done:
        loop.cpu_seconds += part.cpu_seconds
        loop.runs += part.runs
    tens = {step: verdict for step, (_, verdict) in zip(TRANSISTOR_STEPS, done)}
    count_right = all(ten["count_right"] for ten in tens.values())
    correction_right = all(ten["correction_right"] for ten in tens.values())
    locked = settle.locked and count_right and correction_right

    # the static error is where the fitted tail ends, or the recent mean when that is not known
    tail = settle.tail
    offset = tail.final if tail.settled and not tail.still else settle.mean
    figures = {
        "locked": int(locked),
        "static_phase_error_ps": abs(offset) * 1e12,
        "ref_spur_dbc": measure.spur_dbc(settle.ripple, calibration.kvco, F_REF),
        "power_mw": tens[TRANSISTOR_STEPS[0]]["power"] * 1e3,
        "settle_locked": int(settle.locked),
        "settle_offset_ps": offset * 1e12,
        "settle_final_ps": tail.final * 1e12,
        "settle_mean_ps": settle.mean * 1e12,
        "settle_remainder_ps": tail.remainder * 1e12,
        "settle_rate_per_us": tail.rate * 1e-6,
        "settle_settled": int(tail.settled),
        "settle_cycles": settle.cycles,
        "settle_slips": settle.slips,
        "settle_flags_quiet": int(settle.flags_quiet),
        "settle_ripple_uv": settle.ripple * 1e6,
        "settle_vctrl_v": settle.vctrl_final,
        "ctl_settled_v": settle.slow["xcp.ctl"],
        "ctl_step_v": settle.ctl_step[0],
        "ctl_step_later_v": settle.ctl_step[1],
        "model_error_pct": model_error,
        "model_vctrl_v": model_vctrl,
        "transistor_count_right": int(count_right),
        "transistor_correction_right": int(correction_right),
    }
    # the step controls of the whole-loop runs, as an index into the runner's retries; a ten-cycle
    # run above its alignment ran with a preset off by up to 0.1 %
    align_level = loop_floor(loop)
    figures["align_step_level"] = align_level
    for (part, _), step in zip(done, TRANSISTOR_STEPS):
        figures[f"ten{round(step * 1e12)}_step_level"] = loop_floor(part)
        if loop_floor(part) > align_level:
            print(f"the ten-cycle run with a {step * 1e12:.0f} ps step needed tighter step control than its "
                  f"alignment run: '{sim.RETRIES[loop_floor(part)]}'", file=sys.stderr)
    for step, ten in tens.items():
        label = f"ten{round(step * 1e12)}"
        figures |= {f"{label}_count_right": int(ten["count_right"]),
                    f"{label}_correction_right": int(ten["correction_right"]),
                    f"{label}_correction_mv": ten["correction"] * 1e3,
                    f"{label}_offset_ps": ten["offset"] * 1e12,
                    f"{label}_ctl_release_v": ten["ctl_release"]}
    for name, (crossover, undershoot, settling) in parts.items():
        figures |= {f"{name}_crossover_mhz": crossover / 1e6, f"{name}_undershoot_pct": 100 * undershoot,
                    f"{name}_settle_ns": settling * 1e9}
    figures |= {
        "divider_delay_ps": alignment["divider_delay"] * 1e12,
        "fit_divider_delay_ps": params.divider_delay_s * 1e12,
        "chain_delay_ps": chain * 1e12,
        "fb_stage_delay_ps": stage * 1e12,
        "release_error_ps": settle.release_error * 1e12,
        "band": calibration.band,
        "trim": calibration.trim,
        "vctrl_preset_v": calibration.vctrl,
        "vctrl_transistor_preset_v": alignment["vctrl"],
        "preset_error_ppm": error * 1e6,
        "kvco_ghz_per_v": calibration.kvco / 1e9,
        "crossover_mhz": calibration.crossover / 1e6,
        "phase_margin_deg": calibration.margin,
        "cpu_seconds": loop.cpu_seconds,
        "runs": loop.runs,
    }
    return figures


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__).parse_args()
    sim.main(measure_bench)
