"""Pull-in from the 0.35 V tap"""

import argparse
import resource
import sys
import time as clock
from dataclasses import dataclass, field

import numpy as np

from benches import loop as loop_bench
from legpll import doctable, lock, lockdet_measure, measure, sim
from model import fit
from model import loop as model_loop

N = loop_bench.N
T_REF = loop_bench.T_REF
TAP = 1
# Hold is released at 80 ns. The pump's internal nodes start at zero and drag ctl to about 1 mV by
# 14 ns, and at 24 ns it was still 15 mV above its level in lock at tt. By 80 ns it is within 0.2 mV,
# so ctl's range over the pull-in comes from the pump's pulses. The loop bench's settling run waits
# until 120 ns, which ss_cold needs.
RELEASE_AFTER = 80e-9
TAIL_CYCLES = loop_bench.TAIL_CYCLES
FLAG_CYCLES = lock.FLAG_CYCLES
# first verdict after 96 cycles from the release, then one a block of 32, up to 640 cycles (1.6 us)
FIRST_CYCLES = 96
BLOCK_CYCLES = 32
MAX_CYCLES = 640
# Each stop lies a quarter period past a whole cycle, so the last reference edge and its flag sample
# are inside the record.
STOP_LEAD = 0.25
JOBS = 3
# CPU seconds of the whole target at tt (Python, Icarus and ngspice), about 1.5 times the landed pump's run
CPU_BUDGET = 900
OUT = "build/pull_in"
DOCUMENT = "doc/pull_in.md"
READ = ["spice", "benches", "model", "logic", "legpll", "signoff", "scripts/pull_in.py"]
HEADER = ("corner", "tree", "band", "trim", "start (V)", "lock point (V)", "transistors", "model", "ratio",
          "32 quiet, transistors", "32 quiet, model", "ctl at release (V)", "ctl range (V)", "CPU (s)", "result")
TITLE = "# Pull-in from the 0.35 V tap"


class PullInError(RuntimeError):
    """A pull-in run or record that gave no count."""


def progress(text):
    print(text, flush=True)


@dataclass
class Verdict:
    """Cycles from the release to lock by the loop bench's rule, and to 32 quiet cycles running."""

    cycles: int = 0
    locked: int | None = None
    quiet: int | None = None
    tail: lock.Tail | None = None
    scanned: int = TAIL_CYCLES
    slips: int = 0
    notes: list = field(default_factory=list)


def slipped_cycles(ref_edges, fb_edges):
    """Whether each reference edge lacks exactly one divider edge within half a period."""
    return np.array([lock.slips(ref_edges[index:index + 1], fb_edges, T_REF) > 0
                     for index in range(len(ref_edges))], dtype=bool)


def raised_cycles(time, early, late, ref_edges, vdd):
    """Whether either lock-detector flag is up (20 % of vdd or more) half a period after each reference edge."""
    samples = np.asarray(ref_edges, dtype=float) + T_REF / 2
    levels = [lockdet_measure.held_levels(time, wave, samples) for wave in (early, late)]
    return (levels[0] >= 0.2 * vdd) | (levels[1] >= 0.2 * vdd)


def quiet_count(raised):
    """The first cycle, counted from one, that ends FLAG_CYCLES quiet cycles running, or None."""
    running = 0
    for index, up in enumerate(raised):
        running = 0 if up else running + 1
        if running == FLAG_CYCLES:
            return index + 1
    return None


def scan(verdict, times, errors, slipped, raised):
    """Judge every cycle not yet judged; the loop is locked at cycle k when the last TAIL_CYCLES
    cycles up to k hold no slip, the last FLAG_CYCLES hold no raised flag, and a tail fitted to the
    last TAIL_CYCLES errors has less than 1 ps to go."""
    count = len(times)
    if not (len(errors) == len(slipped) == len(raised) == count):
        raise PullInError("edge times, errors, slips and flags must be paired")
    verdict.cycles = count
    verdict.slips = int(np.count_nonzero(slipped))
    verdict.quiet = quiet_count(raised)
    for end in range(max(verdict.scanned, TAIL_CYCLES), count + 1):
        verdict.scanned = end + 1
        window = slice(end - TAIL_CYCLES, end)
        if slipped[window].any() or raised[end - FLAG_CYCLES:end].any():
            continue
        if not np.all(np.isfinite(errors[window])):
            continue
        verdict.tail = lock.fit_tail(times[window], errors[window])
        if verdict.tail.settled:
            verdict.locked = end
            return verdict
    return verdict


# transistors
def transistor_record(corner, release):
    """Edges, errors, slips and flags of the settling deck's record, the cycles after the release."""
    time, ref, fb, vctrl, _, early, late, ctl = sim.read_columns(corner.folder / "settle.dat")
    half = corner.vdd / 2
    ref_edges, fb_edges = measure.crossings(time, ref, half), measure.crossings(time, fb, half)
    ref_edges = ref_edges[(ref_edges > release) & (ref_edges < time[-1] - T_REF / 2)]
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise PullInError("the pull-in run shows no reference or divider edge after the release")
    errors = measure.edge_offsets(ref_edges, fb_edges)
    slipped = slipped_cycles(ref_edges, fb_edges)
    raised = raised_cycles(time, early, late, ref_edges, corner.vdd)
    return {"time": time, "ctl": ctl, "vctrl": vctrl, "ref_edges": ref_edges, "errors": errors,
            "slipped": slipped, "raised": raised}


def transistor_pull_in(loop, calibration, delay, chain, stage, start):
    """The loop bench's settling deck from the tap, hold released and no phase step, run by blocks
    until locked or MAX_CYCLES."""
    corner = loop.corner
    timing = loop_bench.settle_timing(delay, chain, stage, RELEASE_AFTER, RELEASE_AFTER)
    release = timing[1]
    ends = list(range(FIRST_CYCLES, MAX_CYCLES + 1, BLOCK_CYCLES))
    stops = [release + (cycles + STOP_LEAD) * T_REF for cycles in ends]
    params = loop_bench.settle_params(calibration, delay, timing, stops[-1], vctrl0=start, phase_step=0.0)
    verdict = Verdict()
    record = {}

    def judge(last):
        record.clear()
        record.update(transistor_record(corner, release))
        scan(verdict, record["ref_edges"], record["errors"], record["slipped"], record["raised"])
        tail = verdict.tail
        progress(f"transistors: {verdict.cycles} cycles, slips {verdict.slips}, 32 quiet "
                 f"{verdict.quiet or 'not yet'}, locked {verdict.locked or 'not yet'}"
                 + (f", last tail {tail.remainder * 1e12:.2f} ps to go ({tail.reason})" if tail else ""))
        return verdict.locked is not None or last

    progress(f"transistors: from {start:.4f} V, release at {release * 1e9:.2f} ns, up to {MAX_CYCLES} cycles")
    loop.run_in_blocks("benches/loop_settle.sp", "pull_in", params, stops, judge, lambda node: node == "xcp.ctl")

    # take ctl from the release to the lock edge, or to the record's end
    end = record["ref_edges"][verdict.locked - 1] if verdict.locked else record["time"][-1]
    inside = (record["time"] >= release) & (record["time"] <= end)
    ctl = record["ctl"][inside]
    return verdict, record, (float(ctl.min()), float(ctl.max()), float(np.interp(release, record["time"],
                                                                                  record["ctl"])))


# model
def model_pull_in(params, band, trim, start, error0, cycles=MAX_CYCLES):
    """The model from the tap with hold released at its first edge and the divider edge error0 after the
    second, the first that the detector sees."""
    side = model_loop.locked_side(params, band, N, start, error0)
    side.keep_edges = True
    pins = model_loop.pins_for(band, trim, N)
    side.cycle(pins)
    rows = [side.cycle(pins) for _ in range(cycles)]
    times = np.array([row["time_s"] for row in rows])
    errors = np.array([row["phase_error_s"] for row in rows])
    raised = np.array([bool(row["early"] or row["late"]) for row in rows])
    if not side.fb_edges:
        raise PullInError("the model's run gave no divider edge")
    slipped = slipped_cycles(times, np.array(side.fb_edges))
    return scan(Verdict(), times, errors, slipped, raised), np.array([row["vctrl"] for row in rows])


# document
def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def count_cell(verdict):
    if verdict is None:
        return "not run"
    return str(verdict.locked) if verdict.locked else f"none in {verdict.cycles}"


def quiet_cell(verdict):
    if verdict is None:
        return "not run"
    return str(verdict.quiet) if verdict.quiet else f"none in {verdict.cycles}"


def volts(value):
    return "" if value is None else f"{value:.4f}"


def result_row(corner, tree, codes, start, lock_point, transistors, model, ctl, cpu, failure):
    band, trim = codes if codes else ("", "")
    ratio = ""
    if transistors and model and transistors.locked and model.locked:
        ratio = f"{transistors.locked / model.locked:.2f}"
    result = "locked in both" if not failure else f"failed: {one_line(failure)}"
    if cpu > CPU_BUDGET:
        result += f"; over the {CPU_BUDGET} s CPU budget"
    return (corner, tree, str(band), str(trim), volts(start), volts(lock_point), count_cell(transistors),
            count_cell(model), ratio, quiet_cell(transistors), quiet_cell(model), volts(ctl[2]) if ctl else "",
            f"{ctl[0]:.4f} to {ctl[1]:.4f}" if ctl else "", f"{cpu:.0f}", result)


def one_line(text, length=160):
    text = " ".join(str(text).split()).replace("|", "/")
    return text if len(text) <= length else text[:length - 3] + "..."


def table_rows(text):
    return doctable.table_rows(text, HEADER, DOCUMENT, PullInError)


def merged(rows, new):
    """The rows with new in place of the row of the same corner and tree, or after the others."""
    return doctable.merged(rows, new, 2)


def render(rows):
    lines = [
        TITLE, "",
        "Generated by scripts/pull_in.py, which `make pull-in CORNER=NAME` runs at one corner. Each run "
        "replaces the row of its own corner and tree and keeps the others.", "",
        "The loop is released from the 0.35 V preset tap with no phase step, and the count is the number of "
        "reference cycles from the release to lock. Both plates of the filter start at the tap voltage that "
        "the fit measured, and the band and trim are those that the logic picks around the fitted model at "
        f"N = {N}. The transistor count comes from the schematic: the loop bench's settling deck "
        "(benches/loop_settle.sp) with the transistor detector, pump and its amplifier, filter, preset, bias "
        "and lock detector around the behavioural oscillator and divider fitted at the corner, built by the "
        "loop bench's own functions. The model count comes from the edge-by-edge model, fitted at the same "
        "corner from the same block runs, the lock detector's window included, and started with the "
        "transistor run's phase error at the first reference edge after the release.", "",
        f"Hold is released at the first reference edge after {RELEASE_AFTER * 1e9:.0f} ns, because the pump "
        "amplifier's ctl is pulled near 0 V during power-up and needs that long to come back to its level in "
        "lock at tt. The lock point is the control voltage at which the "
        "oscillator runs at the target, as the loop bench presets it, so the distance from the start to the "
        "lock point is the size of the pull-in.", "",
        "The loop counts as locked at cycle k by the loop bench's rule. The 64 cycles up to k hold no slip "
        f"(a reference edge without exactly one divider edge within half a period), the lock detector's flags "
        f"are low at every one of the last {FLAG_CYCLES} cycles, and a decaying tail fitted to the phase "
        f"error over the last {TAIL_CYCLES} cycles has less than 1 ps to go. The logic's own rule (LOCKED after "
        f"{FLAG_CYCLES} in-window cycles running) is given beside it as the cycle that ends the first "
        f"{FLAG_CYCLES} quiet cycles. The transistor run is judged after {FIRST_CYCLES} cycles and then every "
        f"{BLOCK_CYCLES}, and stops at the first block that holds lock or at {MAX_CYCLES} cycles. No lock "
        "within that count is a failure.", "",
        "The ratio is the transistor count over the model's. The ctl columns give the pump amplifier's "
        "output at the release and its range over the transistor run from the release to lock. CPU is the whole target's (Python, Icarus "
        f"and ngspice), budgeted at {CPU_BUDGET} s at tt. The tree is the commit at HEAD, with the files that "
        "differed from it.", "",
        *doctable.table_lines(HEADER, rows)]
    return "\n".join(lines) + "\n"


def write(row):
    path = sim.ROOT / DOCUMENT
    rows = table_rows(path.read_text()) if path.is_file() else []
    path.write_text(render(merged(rows, row)))
    progress(f"wrote {DOCUMENT}")


def tree_cell(commit, changed):
    return commit + (f" with {', '.join(changed)} changed" if changed else "")


def measure_pull_in(corner, found):
    """Fit, calibration, the transistor run and the model run; found collects what each step gave."""
    loop = loop_bench.Loop(corner)

    # fit the model and take band and trim from the logic around it
    progress(f"fit at {corner}, and the logic around it for band and trim, N = {N}")
    params, band, trim = fit.fit_for_codes(corner, f"pull-in (scripts/pull_in.py) at {corner.name}, wl {corner.wl:g}",
                                           N, corner.folder / "coldstart", lock_detector=True, divider="delay")
    params.to_json(corner.folder / "model_params.json")
    start = params.tap_volts[TAP]
    found |= {"codes": (band, trim), "start": start}

    # find the lock point on the oscillator and the reference chain's delay
    progress(f"band {band}, trim {trim}; oscillator and reference chain")
    calibration = loop_bench.calibrate(loop, params, band, trim, N * loop_bench.F_REF)
    found["lock_point"] = calibration.vctrl
    chain, stage = loop_bench.chain_run(loop)

    # pull in on transistors
    transistors, record, ctl = transistor_pull_in(loop, calibration, params.divider_delay_s, chain, stage, start)
    found |= {"transistors": transistors, "ctl": ctl}
    progress(f"transistors: ctl {ctl[2]:.4f} V at the release, {ctl[0]:.4f} to {ctl[1]:.4f} V over the pull-in")

    # pull in on the model from the transistor run's first error
    progress("model from the same start")
    model, _ = model_pull_in(params, band, trim, start, float(record["errors"][0]))
    found["model"] = model
    progress(f"model: slips {model.slips}, 32 quiet {model.quiet or 'none'}, locked {model.locked or 'none'}")

    if not transistors.locked:
        raise PullInError(f"the transistor run did not lock within {transistors.cycles} cycles")
    if not model.locked:
        raise PullInError(f"the model did not lock within {model.cycles} cycles")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    arguments = parser.parse_args()
    began = clock.time()
    sim.SLOTS = max(1, min(sim.SLOTS, arguments.jobs))
    commit, changed = sim.tree_state(READ)
    tree = tree_cell(commit, changed)
    found, failure = {}, None

    # run, and keep whatever a failed run gave
    try:
        corner = sim.local_corner(arguments.corner, sim.ROOT / OUT / arguments.corner,
                                  cells=sim.bench_setup("loop")[1])
        measure_pull_in(corner, found)
    except (sim.SimError, measure.MeasureError, model_loop.ModelError, PullInError, ValueError) as problem:
        failure = str(problem)
        progress(f"pull-in failed: {failure}")

    # report, then record the run, failed or not
    cpu = cpu_seconds()
    row = result_row(arguments.corner, tree, found.get("codes"), found.get("start"), found.get("lock_point"),
                     found.get("transistors"), found.get("model"), found.get("ctl"), cpu, failure)
    transistors, model = found.get("transistors"), found.get("model")
    progress(f"cycles to lock: transistors {count_cell(transistors)}, model {count_cell(model)}"
             + (f", ratio {row[8]}" if row[8] else ""))
    if found.get("ctl"):
        progress(f"ctl over the pull-in on transistors: {found['ctl'][0]:.4f} to {found['ctl'][1]:.4f} V")
    progress(f"CPU {cpu:.0f} s ({sim.cpu_total:.0f} s of it in ngspice), budget {CPU_BUDGET} s, "
             f"{clock.time() - began:.0f} s wall")
    write(row)
    if failure:
        sys.exit(1)


if __name__ == "__main__":
    main()
