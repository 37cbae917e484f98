"""Calibration counter bench"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from legpll import div_measure, sim

# The two 2.0 GHz runs count a burst and then stop the tap, low in one and high in the other, for
# the rest of the 240 ns window, so every bit holds its level unclocked for at least 150 ns before
# it is read. Bits 0 to 7 hold a 1 in one run and a 0 in the other, bits 8 to 10 hold a 0 in both,
# and neighbouring bits differ, so a bit that flips either way changes the count. The 5.5 GHz run
# counts through a shortened window, which clocks the first stages some 110 times.
RUNS = (
    # figure, tap frequency, count, tap level once stopped, window
    ("count_hold_low", 2.0e9, 0b00010101010, 0, 240e-9),
    ("count_hold_high", 2.0e9, 0b00001010101, 1, 240e-9),
    ("count_hi", 5.5e9, None, 0, 20e-9),
)
# first rising tap edge; en rises 175 ps after one edge and 325 ps before the next at 2.0 GHz
START = 1.7e-9
# En stays low for 1 ns between the first window and the counted one, so that few tap pulses run
# idle. The clear pulse on its rise lasts about 0.1 ns.
RISE = 4.5e-9
READ_DELAY = 5e-9
# The gate opens and closes about 0.1 ns after en does, and the oscillator is not locked to en,
# so an edge this close to either end of the window may count either way.
GUARD = 150e-12
# the tap runs on past the window unless it is stopped
RUNNING = 100000
# The deck's chgtol of 1e-15 takes half the CPU of 1e-16, and with steps over 20 ps it stalls on the
# supply ramp at the cold corners. A stalled run is repeated at 1e-16 before the runner's costlier
# trtol=1.
MAX_STEP = 20e-12
RETRIES = ("", ".options chgtol=1e-16", ".options trtol=1 chgtol=1e-16")
# The counter deck loosens chgtol to 3e-15 while the tap alone switches, from LOOSEN_LAG after en
# rises to FALL_LEAD before it falls or to the end of the burst's last source period. There it takes
# about 0.7 times the iterations of 1e-15. 3e-15 stalls on the en edges at tt, and 5e-15 on the tap
# edges at ss_cold. A stalled run is repeated at 1e-15 throughout, then as with RETRIES.
LOOSEN_LAG = 1e-9
STEP_CONTROLS = ("tight=1e-15 loose=3e-15", "tight=1e-15 loose=1e-15", "tight=1e-16 loose=1e-16",
                 "tight=1e-16 loose=1e-16 trtol=1")
# A stopped tap leaves the counter static, so the hold between the burst and the window's close is
# run on its own with a longer step, started from the node voltages that the burst left and handing
# its own on to a run at the fine step from FALL_LEAD before en falls. The burst's run goes on
# BURST_TAIL past the last source pulse, so the count has rippled through before the hold.
HOLD_STEP = 1e-9
BURST_TAIL = 2e-9
FALL_LEAD = 1e-9
# nodes that a deck's own sources drive, given no .ic
SOURCE_NODES = ("vdd", "source", "ensource")


def measured(log, name):
    """One measurement from a run's log."""
    match = re.search(rf"(?im)^\s*{name}\s*=\s*([-+0-9.e]+)", log)
    if not match:
        raise sim.SimError(f"{name} was not measured")
    return float(match[1])


def source_start(freq, idle):
    """When the source's first pulse begins, so that its first rising edge falls at START.

    A tap that rests high begins each pulse with a falling edge, half a period ahead of the rise.
    """
    return START - idle * 0.5 / freq


def pulses_for(count, freq, rise=RISE):
    """Source pulses that put count rising tap edges inside a window opened at rise."""
    return max(0, math.ceil((rise - START) * freq)) + count


def tap_edges(third, fourth, last, freq):
    """Rising tap edges from the third to the last, a source period apart.

    The third and fourth edges only check the frequency. A period taken from them is off by a few
    tenths of a picosecond where the crossings are interpolated, which adds up over a long burst.
    """
    period = 1 / freq
    if abs((fourth - third) * freq - 1) > 0.01:
        raise sim.SimError(f"the tap period is {(fourth - third) * 1e12:.1f} ps, not {period * 1e12:.1f} ps")
    spans = (last - third) / period
    if spans < 0 or abs(spans - round(spans)) > 0.05:
        raise sim.SimError(f"the last tap edge lies {spans:.2f} periods after the third")
    return third + period * np.arange(round(spans) + 1)


def edge_lines(vdd, start):
    """Control-mode measurements of the tap's third, fourth and last rises after start, and of en's second rise."""
    lines = [f"meas tran tap_first when v(tap)={0.5 * vdd:.6g} rise=3 td={start:.6g}",
             f"meas tran tap_next when v(tap)={0.5 * vdd:.6g} rise=4 td={start:.6g}",
             f"meas tran tap_last when v(tap)={0.5 * vdd:.6g} rise=last td={start:.6g}",
             f"meas tran en_on when v(en)={0.5 * vdd:.6g} rise=2"]
    return "\n".join(lines)


def read_lines(vdd, read, command=".meas"):
    """Measurements of the window's close and of the bits' levels at read, as .meas lines or with another command."""
    lines = [f"{command} tran en_off when v(en)={0.5 * vdd:.6g} fall=last"]
    lines += [f"{command} tran level{bit} find v(q{bit}) at={read:.6g}" for bit in range(10, -1, -1)]
    return "\n".join(lines)


def step_params(controls):
    """The counter deck's .param values for one entry of STEP_CONTROLS."""
    params = {}
    for item in controls.split():
        name, _, value = item.partition("=")
        if not name or not value:
            raise sim.SimError(f"step control '{item}' is not name=value")
        params[name] = value
    return params


def run_counter(corner, name, params, measurements):
    """The counter deck with its tolerance schedule, repeated with each entry of STEP_CONTROLS while it stalls.

    measurements go into a control block of their own after the run.
    """
    loosen, tighten, stop = (float(params[key]) for key in ("loosen", "tighten", "stop"))
    if not loosen < tighten < stop:
        raise sim.SimError(f"{name}: chgtol is loosened at {loosen * 1e9:.2f} ns and tightened at "
                           f"{tighten * 1e9:.2f} ns, which must come in that order before the run stops at "
                           f"{stop * 1e9:.2f} ns")
    block = "\n".join([".control", measurements, ".endc"])

    def attempt(controls):
        return sim.run(corner, "benches/cal.sp", name, params=params | step_params(controls),
                       outputs=["cal.dat", "cal.ic"], extra=block, retries=("",))

    return sim.with_retries(name, attempt, STEP_CONTROLS)


def held_state(path):
    """.ic lines from a run's wrnodev file, without internal device nodes and the nodes that sources drive."""
    lines = [f".ic v({node})={value}" for node, value in sim.read_node_voltages(path)
             if "#" not in node and node.lower() not in SOURCE_NODES]
    if not any(line.startswith(".ic v(xcount.") for line in lines):
        raise sim.SimError(f"{path} holds no node of the counter")
    return "\n".join(lines)


def count_at(corner, figure, freq, count, idle, window):
    """The count read after a window, and how far it lies outside the range the window allows."""
    fall = RISE + window
    read = fall + READ_DELAY
    pulses = RUNNING if count is None else pulses_for(count, freq)
    stopped = "runs on" if count is None else f"stops {'high' if idle else 'low'} after {pulses} pulses"
    print(f"{figure}: {freq / 1e9:.1f} GHz over {window * 1e9:.0f} ns, the tap {stopped}", file=sys.stderr)
    fine = f"{min(0.1 / freq, MAX_STEP):.3g}"
    params = {"freq": f"{freq:.6g}", "start": f"{source_start(freq, idle):.6g}", "pulses": pulses, "idle": idle,
              "rise": f"{RISE:.6g}", "fall": f"{fall:.6g}", "tmax": fine, "loosen": f"{RISE + LOOSEN_LAG:.6g}"}

    # the whole window in one run while the tap runs on; a burst, the hold and the close otherwise
    if count is None:
        whole = {"stop": f"{read + 100e-12:.6g}", "tighten": f"{fall - FALL_LEAD:.6g}"}
        measurements = edge_lines(corner.vdd, source_start(freq, idle)) + "\n" + read_lines(corner.vdd, read, "meas")
        log = run_counter(corner, figure, params | whole, measurements)
        closed, shift = log, 0.0
    else:
        log, closed, shift = held_count(corner, figure, freq, pulses, idle, params, fall, read)

    # count the tap edges inside the window
    edges = tap_edges(measured(log, "tap_first"), measured(log, "tap_next"), measured(log, "tap_last"), freq)
    if count is not None and len(edges) + 2 != pulses:
        raise sim.SimError(f"{figure}: the tap rose {len(edges) + 2} times from {pulses} pulses")
    on, off = measured(log, "en_on"), shift + measured(closed, "en_off")
    fewest, most = div_measure.window_count(edges, on, off, GUARD)
    if count is not None and not fewest <= count <= most:
        raise sim.SimError(f"{figure}: the window holds {fewest} to {most} edges, not the {count} chosen")

    # read the bits
    levels = [measured(closed, f"level{bit}") for bit in range(10, -1, -1)]
    code = div_measure.read_code(levels, corner.vdd)
    error = div_measure.count_error(code, fewest, most)
    print(f"{figure}: read {code} ({code:011b}), window allows {fewest} to {most}, error {error}",
          file=sys.stderr)
    return code, error


def held_count(corner, figure, freq, pulses, idle, params, fall, read):
    """A stopped-tap window in three runs: the burst, the hold at HOLD_STEP, and the close at the fine step.

    Each run starts from the node voltages that the one before left. Returns the burst's log, the
    close's log and the close's start, which its times are counted from.
    """
    burst_end = source_start(freq, idle) + pulses / freq + BURST_TAIL
    close = fall - FALL_LEAD
    if not burst_end + HOLD_STEP < close:
        raise sim.SimError(f"{figure}: the tap stops at {burst_end * 1e9:.1f} ns, too late for a hold before "
                           f"{close * 1e9:.1f} ns")
    tail = {"stop": f"{burst_end:.6g}", "tighten": f"{burst_end - BURST_TAIL:.6g}"}
    burst = run_counter(corner, f"{figure}_burst", params | tail, edge_lines(corner.vdd, source_start(freq, idle)))
    hold = {"idle": idle, "stop": f"{close - burst_end:.6g}", "fall": f"{close - burst_end + 1e-9:.6g}",
            "tmax": f"{HOLD_STEP:.3g}"}
    sim.run(corner, "benches/cal_hold.sp", f"{figure}_hold", outputs=["cal.dat", "cal.ic"], retries=RETRIES,
            params=hold, extra=held_state(corner.folder / "cal.ic"))
    shut = {"idle": idle, "stop": f"{read - close + 100e-12:.6g}", "fall": f"{fall - close:.6g}",
            "tmax": params["tmax"]}
    closed = sim.run(corner, "benches/cal_hold.sp", f"{figure}_close", outputs=["cal.dat", "cal.ic"],
                     retries=RETRIES, params=shut,
                     extra=held_state(corner.folder / "cal.ic") + "\n" + read_lines(corner.vdd, read - close))
    return burst, closed, close


def measure_bench(corner):
    figures = {}
    worst = 0
    failed = []

    # every window runs, side by side and each in a folder of its own, even after a failure, so the
    # log shows all of them
    with ThreadPoolExecutor(len(RUNS)) as pool:
        runs = [pool.submit(count_at, corner.part(figure), figure, freq, count, idle, window)
                for figure, freq, count, idle, window in RUNS]
    for (figure, *_), run in zip(RUNS, runs):
        try:
            code, error = run.result()
        except sim.SimError as problem:
            print(f"{figure}: {problem}", file=sys.stderr)
            failed.append(figure)
            continue
        figures[figure] = code
        worst = max(worst, error)
    if failed:
        raise sim.SimError(f"{', '.join(failed)} failed")
    figures["count_error"] = worst
    figures["count_window_hi_ns"] = RUNS[-1][4] * 1e9
    return figures


if __name__ == "__main__":
    sim.main(measure_bench)
