"""Bias and oscillator settling after power-up"""

import argparse
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from legpll import measure, sim

DECK = "benches/bias_settle.sp"
CELLS = ("bias", "vco_vi", "vco_cell", "vco_bank", "outbuf", "prescaler", "cp_pump", "cp_amp")
# the circuit files that the runs read, named when they differ from the commit
READ = ["benches/bias_settle.sp", "benches/drivers.sp", "spice/vco.sp", "spice/cp.sp"] + [f"spice/{cell}.sp" for cell in CELLS]
OUT = "build/bias_settle"
DOCUMENT = "doc/bias_settle.md"

# run, and the calibration's timing that it is set against
RAMP = 10e-9
STOP = 600e-9
BAND = 8
BIAS_STATE = 250e-9
FIRST_COUNT = 470e-9
# the pump's own bias nodes, at trim code 0, and its amplifier's output
PUMP_NODES = ("vbp", "vcp", "vbn", "vcn", "ctl")

# windows of whole ring cycles, the final value over the end of the run, and the bands
WINDOW = 10e-9
FINAL = 50e-9
TOLERANCES = (1e-3, 1e-4)


def progress(text):
    print(text, flush=True)


# measurements
def cycle_windows(time, tap, current, level, span):
    """Windows of whole tap cycles that end at each rising edge, each the shortest run of cycles at least
    `span` long.

    Returns each window's end time, its frequency and the current's mean over it.
    """
    time, tap = measure.record(time, tap)
    _, current = measure.record(time, current)
    if span <= 0:
        raise measure.MeasureError("the window must be longer than zero")
    edges = measure.crossings(time, tap, level)
    ends = np.nonzero(edges >= edges[0] + span)[0] if edges.size else np.array([], dtype=int)
    if ends.size < 2:
        raise measure.MeasureError(f"the tap gives {ends.size} windows of {span * 1e9:g} ns, two or more needed")
    starts = np.searchsorted(edges, edges[ends] - span, side="right") - 1
    lengths = edges[ends] - edges[starts]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    moved = np.interp(edges[ends], time, charge) - np.interp(edges[starts], time, charge)
    return edges[ends], (ends - starts) / lengths, moved / lengths


def final_value(times, values, since):
    """Mean of the windows that end after `since`."""
    times, values = measure.record(times, values)
    chosen = values[times > since]
    if chosen.size < 2:
        raise measure.MeasureError(f"{chosen.size} windows end after {since * 1e9:g} ns, two or more needed")
    return float(np.mean(chosen))


def settle_time(times, values, final, tolerance):
    """End of the last window outside final +- tolerance (a fraction), or the start of the record when every
    window lies inside."""
    times, values = measure.record(times, values)
    if not np.isfinite(final) or final <= 0 or tolerance <= 0:
        raise measure.MeasureError("the final value and the tolerance must be positive")
    outside = np.nonzero(np.abs(values / final - 1) > tolerance)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == values.size - 1:
        raise measure.MeasureError(f"the last window lies outside {tolerance:.2%} of the final value")
    return float(times[outside[-1]])


# runs
def run_corner(name):
    """One run from the supply ramp at a corner, and its figures."""
    corner = sim.local_corner(name, sim.ROOT / OUT / name, cells=CELLS)
    progress(f"{name}: {STOP * 1e9:g} ns from the supply ramp, band {BAND}, hold high")
    params = {f"band{bit}": (BAND >> bit) & 1 for bit in range(4)} | {
        "t_ramp": f"{RAMP:g}", "t_stop": f"{STOP:g}"}
    sim.run(corner, DECK, "bias_settle", params, ["bias_settle.dat"])
    figures = analyse(corner) | {"cpu": sim.last_cpu()}
    progress(f"{name}: ring {figures['current']['final'] * 1e3:.4f} mA within 0.1 % "
             f"{figures['current']['settle'][0] * 1e9:.0f} ns after the ramp, "
             f"{figures['frequency']['final'] / 1e9:.4f} GHz within 0.1 % after "
             f"{figures['frequency']['settle'][0] * 1e9:.0f} ns; {figures['cpu']:.0f} s of CPU")
    return figures


def analyse(corner):
    """Final values and settling times of the ring current and frequency and of the bias's outputs."""
    time, tap, ring, ivco, icp, *pump = sim.read_columns(corner.folder / "bias_settle.dat")
    if len(pump) != len(PUMP_NODES):
        raise measure.MeasureError(f"bias_settle.dat holds {len(pump)} pump nodes, not {len(PUMP_NODES)}")
    figures = {"corner": corner.name}
    for label, current in (("current", ring), ("ivco_ref", ivco), ("icp_ref", icp), *zip(PUMP_NODES, pump)):
        ends, frequency, values = cycle_windows(time, tap, current, corner.vdd / 2, WINDOW)
        figures[label] = settling(ends, values)
    figures["frequency"] = settling(ends, frequency)
    figures["first"] = float(ends[0]) - RAMP
    figures["windows"] = int(ends.size)
    return figures


def settling(ends, values):
    """Final value, its spread and drift, and the settling times of one quantity's windows, counted from the
    end of the supply ramp."""
    final = final_value(ends, values, STOP - FINAL)
    tail = values[ends > STOP - FINAL]
    before = values[(ends > STOP - 2 * FINAL) & (ends <= STOP - FINAL)]
    if before.size == 0:
        raise measure.MeasureError(f"no window ends between {(STOP - 2 * FINAL) * 1e9:g} and "
                                   f"{(STOP - FINAL) * 1e9:g} ns")
    return {"final": final, "spread": float(np.std(tail) / abs(final)), "drift": float(final / np.mean(before) - 1),
            "settle": [settle_time(ends, values, final, tolerance) - RAMP for tolerance in TOLERANCES]}


# the document
def tree():
    """HEAD, and which of the files that the runs read differ from it."""
    commit, changed = sim.tree_state(READ)
    if not changed:
        return f"commit {commit}"
    verb = " differs" if len(changed) == 1 else " differ"
    return f"the working tree on commit {commit}, in which " + listed([f"`{name}`" for name in changed]) + verb + \
        " from it"


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def times(figures, label):
    """A quantity's settling times as table cells; a time at the first window's end can be earlier."""
    first = figures["first"]
    return " | ".join(("by " if value <= first else "") + f"{value * 1e9:.0f} ns"
                      for value in figures[label]["settle"])


def against_bias(figures):
    """A sentence that sets a corner's settling times against BIAS and the first band count."""
    late = [f"the ring {label} within {100 * tolerance:g} % ({figures[label]['settle'][index] * 1e9:.0f} ns)"
            for label in ("current", "frequency") for index, tolerance in enumerate(TOLERANCES)
            if figures[label]["settle"][index] > BIAS_STATE]
    latest = max(figures[label]["settle"][-1] for label in ("current", "frequency"))
    count = "before" if latest < FIRST_COUNT else "after"
    if not late:
        return (f"At {figures['corner']} the ring current and frequency are within every band before BIAS ends, "
                f"{(BIAS_STATE - latest) * 1e9:.0f} ns early at the latest.")
    return (f"At {figures['corner']} " + listed(late) + " come" + ("s" if len(late) == 1 else "")
            + f" after BIAS ends, and {count} the first band count.")


def pump_against_bias(figures):
    """A sentence that sets the pump's latest bias node against BIAS."""
    node = max(PUMP_NODES, key=lambda name: figures[name]["settle"][-1])
    latest = figures[node]["settle"][-1]
    return (f"At {figures['corner']} the pump's last node within 0.01 % is `{node}` at {latest * 1e9:.0f} ns, "
            + (f"{(BIAS_STATE - latest) * 1e9:.0f} ns before BIAS ends." if latest < BIAS_STATE
               else f"{(latest - BIAS_STATE) * 1e9:.0f} ns after BIAS ends."))


def write_document(path, results, failures, commit):
    tolerances = " and ".join(f"{100 * tolerance:g} %" for tolerance in TOLERANCES)
    lines = [
        "# Bias settling after power-up", "",
        "Generated by scripts/bias_settle.py (`make bias-settle`); do not edit it by hand. The runs were made on "
        f"{commit}. Every figure comes from the schematic.", "",
        f"The bias, the oscillator's V-I stage and its ring start from zero with a {RAMP * 1e9:g} ns supply ramp "
        f"(`{DECK}`). `pd` is low and `hold` is high from the start, as in the BIAS state, so the V-I stage's "
        "gate filters are bypassed. The oscillator runs in band "
        f"{BAND} with its control at the 0.35 V tap, held at half the supply through the ramp, and it carries the "
        "loads of the model fit's oscillator deck: the prescaler on the tap, 20 fF stubs and the wire loads. The "
        "pump with its amplifier takes `icp_ref`, at trim code 0, idle with `up` and `dn` low and its output at "
        f"the tap. Each run goes to {STOP * 1e9:g} ns at a 3 ps step.", "",
        "The ring current is the drain current of the V-I stage's three output devices into `vtail`, and the ring "
        "frequency is read from the tap's rising crossings at half the supply. Both are taken over windows of "
        f"whole ring cycles at least {WINDOW * 1e9:g} ns long, one ending at each rising edge. The final value "
        f"is the mean of the windows that end in the last {FINAL * 1e9:g} ns, and a settling time is the end of "
        f"the last window outside {tolerances} of it, counted from the end of the ramp, when the supply is up. "
        "On a steady approach a window's mean enters the band after the signal does, so each time is late by up "
        f"to one window. BIAS ends {BIAS_STATE * 1e9:g} ns after the supply is up if the logic leaves reset as "
        f"the supply comes up, and the first band count starts about {FIRST_COUNT * 1e9:g} ns after it.", "",
        "| corner | ring current | within 0.1 % | within 0.01 % | ring frequency | within 0.1 % | within 0.01 % "
        "| ngspice CPU |", "|---|---|---|---|---|---|---|---|"]
    for figures in results:
        current, frequency = figures["current"], figures["frequency"]
        lines.append(
            f"| {figures['corner']} | {current['final'] * 1e3:.4f} mA | {times(figures, 'current')} | "
            f"{frequency['final'] / 1e9:.4f} GHz | {times(figures, 'frequency')} | {figures['cpu']:.0f} s |")
    lines += [""] + [against_bias(figures) for figures in results]
    lines += [
        "", f"The windows' standard deviation over the last {FINAL * 1e9:g} ns and the change of their mean from "
        f"the {FINAL * 1e9:g} ns before, both as fractions of the final value, show how far the final values "
        "can be trusted at the tighter band.", "",
        "| corner | windows | current spread | current change | frequency spread | frequency change |",
        "|---|---|---|---|---|---|"]
    for figures in results:
        current, frequency = figures["current"], figures["frequency"]
        lines.append(f"| {figures['corner']} | {figures['windows']} | {current['spread']:.1e} | "
                     f"{current['drift']:+.1e} | {frequency['spread']:.1e} | {frequency['drift']:+.1e} |")
    lines += [
        "", "The bias's own outputs, over the same windows, settle as below. `ivco_ref` is the drain current of "
        "the bias's output device and `icp_ref` that of the pump's reference diode. A time marked \"by\" is the "
        "end of the first window, so the output was inside the band from then or earlier.", "",
        "| corner | `ivco_ref` | within 0.1 % | within 0.01 % | `icp_ref` | within 0.1 % | within 0.01 % |",
        "|---|---|---|---|---|---|---|"]
    for figures in results:
        lines.append(f"| {figures['corner']} | {figures['ivco_ref']['final'] * 1e6:.3f} uA | "
                     f"{times(figures, 'ivco_ref')} | {figures['icp_ref']['final'] * 1e6:.3f} uA | "
                     f"{times(figures, 'icp_ref')} |")
    lines += [
        "", "The pump's own biases, over the same windows: `vbp` on its up sources, `vcp` and `vcn` on the cascode "
        "gates (each with its 0.4 pF to the rail), `vbn` on the fixed half of its down current, and `ctl`, the "
        "amplifier's output on the stealing and injecting pair.", "",
        "| corner | " + " | ".join(f"`{node}` | within 0.1 % | within 0.01 %" for node in PUMP_NODES) + " |",
        "|---|" + "---|---|---|" * len(PUMP_NODES)]
    for figures in results:
        lines.append(f"| {figures['corner']} | " + " | ".join(
            f"{figures[node]['final']:.4f} V | {times(figures, node)}" for node in PUMP_NODES) + " |")
    lines += [""] + [pump_against_bias(figures) for figures in results]
    if failures:
        lines += ["", "Runs that failed:", ""] + [f"- {name}: {problem}" for name, problem in failures.items()]
    (sim.ROOT / path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--compare", default="tt", help="a second corner run beside it, or none")
    args = parser.parse_args()
    corners = [args.corner] + [args.compare] * (args.compare not in ("none", args.corner))

    began = clock.time()
    try:
        commit = tree()
    except sim.SimError as problem:
        print(f"bias settling failed: {problem}", file=sys.stderr)
        return 1

    # the corners side by side
    def attempt(name):
        try:
            return name, run_corner(name), None
        except (sim.SimError, measure.MeasureError) as problem:
            progress(f"{name}: failed: {problem}")
            return name, None, str(problem)

    with ThreadPoolExecutor(len(corners)) as pool:
        done = list(pool.map(attempt, corners))
    results = [figures for _, figures, _ in done if figures]
    failures = {name: problem for name, _, problem in done if problem}
    write_document(DOCUMENT, results, failures, commit)
    progress(f"wrote {DOCUMENT}; {sim.cpu_total:.0f} CPU seconds, {clock.time() - began:.0f} s wall")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
