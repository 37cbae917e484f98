"""Power by block at 3.2 GHz"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from legpll import measure, mismatch, power, sim

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "power"
DOCUMENT = ROOT / "doc" / "power.md"
LOOP_RUNS = [ROOT / "build/signoff/legpll/spec/loop/tt", ROOT / "build/signoff/legpll.sim.loop/spec/loop/tt"]
WHOLE_LOOP = "benches/loop.sp"
CORNER = "tt"
F_REF = 400e6
T_REF = 1 / F_REF
N = 8

# The loop bench aligns its reference on fb for a release of hold at 6 ns, and the phase holds for a release
# whole periods later. Hold stays high until 23.5 ns, because the devices' internal nodes start at zero and
# pull the pump amplifier's ctl to ground for about 15 ns. A release at 6 ns let the pump kick fb 85 ps
# late. The window opens at the second reference edge after the release and holds four cycles, 38.3 ns
# of the whole loop in all.
RELEASE = 6e-9 + 7 * T_REF
SETTLE_EDGES = 2
WINDOW_CYCLES = 4
END_MARGIN = 0.2e-9

# the sum of the blocks must match the run's own supply current this closely
SUM_TOLERANCE = 1e-3

PLL_METERS = [(name, "vdd") for name in ("xbias", "xpfd", "xcp", "xlpf", "xpre", "xvco", "xdiv", "xcal", "xld")]
STAGES = [f"Xstage{index}" for index in range(1, 5)]
BANKS = [f"Xbank{index}{side}" for index in range(1, 5) for side in "pn"]
OUTPUTS = ["Xbuf0", "Xbuf90", "Xbuf180", "Xbuf270"]
DUMMIES = ["Xdummy2n", "Xdummy4p", "Xdummy4n"]
VCO_METERS = ([(name, "vdd") for name in ["Xvi"] + STAGES + BANKS + OUTPUTS + ["Xbuftap"] + DUMMIES]
              + [(name, "vtail") for name in STAGES])


def pll_meter(instance, node="vdd"):
    return f"v.xpll.{power.meter_name(instance, node)}"


def vco_meter(instance, node="vdd"):
    return f"v.xpll.xvco.{power.meter_name(instance, node)}"


# Blocks are sums of meters. The ring's tail current is moved from the V-I stage, which carries it.
TAILS = [(vco_meter(stage, "vtail"), 1) for stage in STAGES]
BLOCKS = {
    "bias": [(pll_meter("xbias"), 1)],
    "phase detector": [(pll_meter("xpfd"), 1)],
    "charge pump and its amplifier": [(pll_meter("xcp"), 1)],
    "loop filter and preset": [(pll_meter("xlpf"), 1), (pll_meter("xpre"), 1)],
    "oscillator V-I stage, less the ring's tail current": [(vco_meter("Xvi"), 1)] + [(meter, -1) for meter, _ in TAILS],
    "ring with its band banks": TAILS + [(vco_meter(name), 1) for name in STAGES + BANKS],
    "four output buffers with their 20 fF stubs": [(vco_meter(name), 1) for name in OUTPUTS],
    "tap buffer": [(vco_meter("Xbuftap"), 1)],
    "three dummy buffers": [(vco_meter(name), 1) for name in DUMMIES],
    "divider": [(pll_meter("xdiv"), 1)],
    "calibration counter": [(pll_meter("xcal"), 1)],
    "lock detector": [(pll_meter("xld"), 1)],
}
VCO_PARTS = [vco_meter(name) for name, node in VCO_METERS if node == "vdd"]

# loop bench figures and ten-cycle deck entries that the start takes
LOOP_FIGURES = ("power_mw", "band", "trim", "locked", "vctrl_transistor_preset_v")
DECK_PARAMS = ("band3", "band2", "band1", "band0", "trim3", "trim2", "trim1", "trim0", "ldsel1", "ldsel0",
               "vctrl0", "t_align", "t_release")
REQUIRED_STARTS = ("xvco.xvi.ptatgate", "xvco.xvi.fixedgate", "xcp.ctl", "xcp.rep", "icp_ref")
# A resumed ten-cycle deck starts from the end of the loop bench's alignment run, on that run's clock
# less its length, and saves every node at its supply level. This run starts from zero, so it takes the
# gate filters from the alignment deck, which starts them from zero too, and the pump and bias alone
# from the ten-cycle deck.
SLOW_STARTS = ("xcp.", "xbias.", "icp_ref")
GATE_STARTS = ("xvco.xvi.ptatgate", "xvco.xvi.fixedgate")


class PowerRunError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def loop_folder(given):
    if given:
        folder = Path(given)
        if not (folder / "command.log").is_file():
            raise PowerRunError(f"{folder} holds no command.log of the loop bench")
        return folder
    for folder in LOOP_RUNS:
        if (folder / "command.log").is_file():
            return folder
    raise PowerRunError("no tt run of the loop bench: run 'make loop' or 'make signoff' first")


def loop_figures(folder):
    """The loop bench's figures from its command log; a missing one fails."""
    found = sim.read_figures(folder / "command.log")
    missing = [name for name in LOOP_FIGURES if name not in found]
    if missing:
        raise PowerRunError(f"{folder / 'command.log'} gives no {', '.join(missing)}")
    if found["locked"] != 1:
        raise PowerRunError(f"the loop bench in {folder} did not lock, so its start is not a locked state")
    return found


def ten_cycle_deck(folder):
    decks = sorted(folder.glob("ten_*/loop_ten_*.sp"))
    if len(decks) != 1:
        raise PowerRunError(f"{folder} holds {len(decks)} ten-cycle decks, not one")
    return decks[0]


def deck_params(text):
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            params |= {match[1].lower(): match[2] for match in re.finditer(r"(\w+)\s*=\s*(\S+)", line)}
    return params


def deck_ics(path, text):
    starts = {}
    for match in re.finditer(r"(?m)^\.ic v\(xpll\.([^)]+)\)=(\S+)$", text):
        try:
            starts[match[1]] = float(match[2])
        except ValueError:
            raise PowerRunError(f"{path}: .ic of {match[1]} is not a number") from None
    return starts


def from_alignment(path, params, starts):
    """A resumed ten-cycle deck's reference phase and starts, moved back onto a start from zero with the
    gate filters of the alignment deck that has the same preset."""
    for deck in sorted(path.parent.parent.glob("loop_align_*.sp")):
        text = deck.read_text()
        aligned = deck_params(text)
        if aligned.get("vctrl0") != params["vctrl0"]:
            continue
        if "t_stop" not in aligned:
            raise PowerRunError(f"{deck} sets no t_stop")
        gates = {node: value for node, value in deck_ics(deck, text).items() if node in GATE_STARTS}
        params = params | {"t_align": f"{(float(params['t_align']) + float(aligned['t_stop'])) % T_REF:.6g}"}
        slow = {node: value for node, value in starts.items() if node.startswith(SLOW_STARTS)}
        return params, slow | gates
    raise PowerRunError(f"{path.parent.parent} holds no alignment deck with the preset {params['vctrl0']} V "
                        f"that {path.name} resumes")


def deck_start(path, figures):
    """Parameters and slow-node starts of the loop bench's ten-cycle deck, checked against its figures."""
    text = path.read_text()
    params = deck_params(text)
    missing = [name for name in DECK_PARAMS if name not in params]
    if missing:
        raise PowerRunError(f"{path} sets no {', '.join(missing)}")
    band = sum(int(params[f"band{bit}"]) << bit for bit in range(4))
    trim = sum(int(params[f"trim{bit}"]) << bit for bit in range(4))
    if band != figures["band"] or trim != figures["trim"]:
        raise PowerRunError(f"{path} holds band {band} and trim {trim}, the loop bench's figures "
                            f"{figures['band']:g} and {figures['trim']:g}")
    if abs(float(params["vctrl0"]) - figures["vctrl_transistor_preset_v"]) > 1e-6:
        raise PowerRunError(f"{path} presets {params['vctrl0']} V, not the loop bench's transistor preset")
    starts = deck_ics(path, text)
    if params.get("resume", "0") != "0":
        params, starts = from_alignment(path, params, starts)
    absent = [node for node in REQUIRED_STARTS if node not in starts]
    if absent:
        raise PowerRunError(f"{path} starts no {', '.join(absent)}")
    return {name: params[name] for name in DECK_PARAMS}, starts


def normalised(text):
    """Netlist lines without comments, blank lines or spacing, for comparing a cell with a run's copy."""
    lines = []
    for line in text.splitlines():
        code = line.split("$", 1)[0].strip()
        if code and not code.startswith("*"):
            lines.append(" ".join(code.split()).lower())
    return lines


def same_cells(run_cells, cells):
    """The leaf cells of spice/ whose subcircuits differ from their copies in a run's cells.spice.

    Lines are compared as sorted lists, since the copy moves dot lines such as .nodeset to the top.
    """
    copied = {name: sorted(normalised(body)) for name, body in mismatch.subckts(run_cells).items()}
    changed = []
    for cell in cells:
        own = mismatch.subckts((ROOT / "spice" / f"{cell}.sp").read_text())
        if any(copied.get(name) != sorted(normalised(body)) for name, body in own.items()):
            changed.append(cell)
    return changed


def metered_deck(folder):
    """The whole-loop deck with the metered pll and vco levels in its run folder, and its record line."""
    (folder / "pll_metered.sp").write_text(power.meter_supplies((ROOT / "spice/pll.sp").read_text(), "pll",
                                                                PLL_METERS))
    (folder / "vco_metered.sp").write_text(power.meter_supplies((ROOT / "spice/vco.sp").read_text(), "vco",
                                                                VCO_METERS))
    text = (ROOT / WHOLE_LOOP).read_text()
    for level in ("pll", "vco"):
        include = f".include spice/{level}.sp\n"
        if include not in text:
            raise PowerRunError(f"{WHOLE_LOOP} does not include spice/{level}.sp")
        text = text.replace(include, f".include {level}_metered.sp\n")
    meters = [meter for meter, _ in sum(BLOCKS.values(), [])] + [pll_meter("xvco")] + VCO_PARTS
    meters = list(dict.fromkeys(meters))
    vectors = ["v(ref)", "v(fb)", "v(xpll.tap)", "v(xpll.xcp.ctl)", "v(xpll.xvco.vtail)", "i(vdd)"]
    vectors += [f"i({meter})" for meter in meters]
    control = ".control\nrun\nwrdata power.dat " + " ".join(vectors) + "\n.endc\n"
    text, count = re.subn(r"(?ims)^\.control\s*$.*?^\.endc\s*$\n?", control, text)
    if count != 1:
        raise PowerRunError(f"{WHOLE_LOOP} has no single .control block")
    return "legpll power by block\n" + text.split("\n", 1)[1], meters


def lock_check(time, ref, fb, tap, vdd, start, stop):
    """Oscillator cycles in each fb period and fb minus ref at each reference edge, inside the window."""
    ref_edges, fb_edges, tap_edges = (measure.crossings(time, wave, vdd / 2) for wave in (ref, fb, tap))
    fb_inside = fb_edges[(fb_edges >= start - T_REF / 2) & (fb_edges < stop + T_REF / 2)]
    ref_inside = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    if fb_inside.size < 2 or ref_inside.size < 2:
        raise PowerRunError("the window holds too few reference or divider edges")
    counts = [int(np.count_nonzero((tap_edges > begin) & (tap_edges <= end)))
              for begin, end in zip(fb_inside[:-1], fb_inside[1:])]
    offsets = measure.edge_offsets(ref_inside, fb_edges)
    return counts, offsets, float(N / np.mean(np.diff(fb_inside)))


def run(loop, corner):
    """The metered whole loop from the loop bench's locked start; returns the record of the run."""
    figures = loop_figures(loop)
    ten = ten_cycle_deck(loop)
    params, starts = deck_start(ten, figures)
    progress(f"start from {ten.relative_to(ROOT) if ten.is_relative_to(ROOT) else ten}: band {figures['band']:g}, "
             f"trim {figures['trim']:g}, vctrl {params['vctrl0']} V, reference aligned at {params['t_align']} s, "
             f"{len(starts)} slow nodes")

    # check that the loop run simulated these cells
    _, cells = sim.bench_setup("loop")
    changed = same_cells((loop / "cells.spice").read_text(), cells)
    if changed:
        raise PowerRunError(f"the loop run's cells differ from spice/ in {', '.join(changed)}; run the loop bench again")

    # deck and timing
    align = float(params["t_align"])
    window_start = align + (np.ceil((RELEASE - align) / T_REF) + SETTLE_EDGES - 1) * T_REF
    window_stop = window_start + WINDOW_CYCLES * T_REF
    deck, meters = metered_deck(corner.folder)
    settings = {name: params[name] for name in DECK_PARAMS if name != "t_release"} | {
        "s1": 0, "s0": 0, "hold": 0, "t_release": f"{RELEASE:.6g}", "t_step": "1u", "phase_step": 0,
        "t_stop": f"{window_stop + END_MARGIN:.6g}"}
    extra = "\n".join(f".ic v(xpll.{node})={value:.6g}" for node, value in starts.items())
    progress(f"whole loop, hold released at {RELEASE * 1e9:.2f} ns, averaged over {WINDOW_CYCLES} reference cycles "
             f"from {window_start * 1e9:.3f} ns, {len(meters)} meters")
    sim.run(corner, deck, "power", settings, ["power.dat"], extra)
    cpu = sim.last_cpu()

    # average every meter over the window, and each cycle alone
    time, ref, fb, tap, ctl, vtail, supply, *currents = sim.read_columns(corner.folder / "power.dat")
    if len(currents) != len(meters):
        raise PowerRunError(f"power.dat holds {len(currents)} meter columns, not {len(meters)}")
    means = power.cycle_average(time, [-supply, vtail] + currents, window_start, T_REF, WINDOW_CYCLES)
    total, vtail_mean, metered = means[0], means[1], dict(zip(meters, means[2:]))
    cycles, cycle_blocks = [], []
    for index in range(WINDOW_CYCLES):
        one = power.cycle_average(time, [-supply] + currents, window_start + index * T_REF, T_REF, 1)
        cycles.append(one[0])
        cycle_blocks.append(power.block_powers(dict(zip(meters, one[1:])), corner.vdd, BLOCKS))
    blocks = power.block_powers(metered, corner.vdd, BLOCKS)

    # the meters must add up to the supply
    block_sum = sum(blocks.values()) / corner.vdd
    vco_sum = sum(metered[meter] for meter in VCO_PARTS)
    for label, part, whole in (("blocks", block_sum, total), ("oscillator's parts", vco_sum, metered[pll_meter("xvco")])):
        if abs(part / whole - 1) > SUM_TOLERANCE:
            raise PowerRunError(f"the {label} draw {part * 1e3:.4f} mA against {whole * 1e3:.4f} mA metered as a whole")

    counts, offsets, frequency = lock_check(time, ref, fb, tap, corner.vdd, window_start, window_stop)
    if len(counts) != WINDOW_CYCLES or any(count != N for count in counts):
        raise PowerRunError(f"the divider counted {counts} oscillator cycles in the window, not {N} each")
    tail = sum(metered[meter] for meter, _ in TAILS)
    progress(f"total {total * corner.vdd * 1e3:.4f} mW, blocks {block_sum * corner.vdd * 1e3:.4f} mW, fb - ref "
             f"{offsets.min() * 1e12:+.1f} to {offsets.max() * 1e12:+.1f} ps, {frequency / 1e9:.5f} GHz")
    commit, changed_files = sim.tree_state(["spice", "benches", "legpll", "scripts/power_table.py", "signoff"])
    return {
        "generator": "scripts/power_table.py",
        "commit": commit,
        "changed": changed_files,
        "corner": corner.name,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "wl": corner.wl,
        "n": N,
        "band": int(figures["band"]),
        "trim": int(figures["trim"]),
        "vctrl_preset_v": float(params["vctrl0"]),
        "release_ns": RELEASE * 1e9,
        "ctl_release_v": float(np.interp(RELEASE, time, ctl)),
        "ctl_window_v": [float(np.interp(window_start, time, ctl)), float(np.interp(window_stop, time, ctl))],
        "window_start_ns": window_start * 1e9,
        "window_cycles": WINDOW_CYCLES,
        "blocks_mw": {name: value * 1e3 for name, value in blocks.items()},
        "total_mw": total * corner.vdd * 1e3,
        "cycle_totals_mw": [value * corner.vdd * 1e3 for value in cycles],
        "cycle_blocks_mw": {name: [one[name] * 1e3 for one in cycle_blocks] for name in BLOCKS},
        "tail_ma": tail * 1e3,
        "vtail_v": float(vtail_mean),
        "frequency_ghz": frequency / 1e9,
        "counts": counts,
        "offset_ps": [float(offsets.min() * 1e12), float(offsets.max() * 1e12)],
        "loop_total_mw": figures["power_mw"],
        "loop_run": str(loop.relative_to(ROOT) if loop.is_relative_to(ROOT) else loop),
        "cpu_seconds": cpu,
    }


def percent(part, whole):
    return 100 * part / whole


RECORD_KEYS = ("commit", "corner", "vdd", "temp", "wl", "n", "band", "trim", "vctrl_preset_v", "release_ns",
               "ctl_release_v", "ctl_window_v", "window_start_ns", "window_cycles", "total_mw", "cycle_totals_mw",
               "cycle_blocks_mw", "tail_ma", "vtail_v", "frequency_ghz", "counts", "offset_ps", "loop_total_mw",
               "loop_run", "cpu_seconds")
# the sum of the blocks may differ from the loop bench's figure by this much before the table says it must be explained
LOOP_AGREEMENT_PCT = 3.0
# phase error at which the lock detector's default window must stay quiet
QUIET_PS = 15


def document(record):
    """doc/power.md from a run's record; a record that lacks a block or a figure fails."""
    blocks = record.get("blocks_mw", {})
    missing = [name for name in BLOCKS if name not in blocks]
    extra = [name for name in blocks if name not in BLOCKS]
    if missing or extra:
        raise PowerRunError(f"the record's blocks differ from the table's: missing {missing}, not known {extra}")
    absent = [key for key in RECORD_KEYS if key not in record]
    if absent:
        raise PowerRunError(f"the record has no {', '.join(absent)}")
    block_sum = sum(blocks.values())
    if block_sum <= 0 or record["loop_total_mw"] <= 0 or record["total_mw"] <= 0:
        raise PowerRunError("the record's power is not positive")
    if abs(block_sum / record["total_mw"] - 1) > SUM_TOLERANCE:
        raise PowerRunError(f"the blocks add up to {block_sum:.4f} mW, not the run's {record['total_mw']:.4f} mW")
    if any(count != record["n"] for count in record["counts"]):
        raise PowerRunError(f"the divider counted {record['counts']} cycles in the window, not {record['n']} each")
    moves = {}
    for name, values in record["cycle_blocks_mw"].items():
        if len(values) != record["window_cycles"]:
            raise PowerRunError(f"the record holds {len(values)} cycles of {name}, not {record['window_cycles']}")
        moves[name] = values[-1] - values[0]

    ordered = sorted(blocks.items(), key=lambda item: item[1], reverse=True)
    top, top_mw = ordered[0]
    oscillator = blocks["ring with its band banks"] + blocks["oscillator V-I stage, less the ring's tail current"]
    mover = max(moves, key=lambda name: abs(moves[name]))
    first = record["cycle_blocks_mw"][mover][0]
    loop_difference = percent(block_sum - record["loop_total_mw"], record["loop_total_mw"])
    tree = f"commit {record['commit']}"
    if record.get("changed"):
        tree += " with uncommitted changes to " + ", ".join(record["changed"])
    headroom = (record["vdd"] - record["vtail_v"]) * record["tail_ma"]
    cycles = record["cycle_totals_mw"]
    if abs(loop_difference) <= LOOP_AGREEMENT_PCT:
        agreement = (f"The sum of the blocks is {loop_difference:+.2f} % off the loop bench's figure, which is taken "
                     "over the last five reference cycles of its ten-cycle run, after a 50 ps reference step.")
    else:
        agreement = (f"The sum of the blocks is {loop_difference:+.2f} % off the loop bench's figure, more than "
                     f"{LOOP_AGREEMENT_PCT:g} %, so the two runs do not show the same state and the difference "
                     "must be traced before the table is used.")

    if max(abs(value) for value in record["offset_ps"]) < QUIET_PS:
        quiet = f"inside the {QUIET_PS:g} ps at which the lock detector stays quiet."
    else:
        quiet = f"beyond the {QUIET_PS:g} ps at which the lock detector stays quiet, so the loop is not settled."

    lines = [
        f"Generated by {record.get('generator', 'scripts/power_table.py')} (make power) from one run on the "
        "schematic. Do not edit it by hand.",
        "",
        "# Power by block at 3.2 GHz",
        "",
        f"The table gives the supply power of each analog block of legpll in lock at 3.2 GHz ({record['corner']}, "
        f"{record['vdd']:g} V, {record['temp']:g} C, wl = {record['wl']:g}, N = {record['n']}, band {record['band']}, "
        f"trim {record['trim']}), with the four outputs loaded by their 20 fF stubs. The figures come from the "
        f"schematic, in one run of the whole loop on transistors on {tree}. The logic is not included.",
        "",
        "| block | power (mW) | share of the sum (%) |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {value:.4f} | {percent(value, block_sum):.1f} |" for name, value in ordered]
    lines += [
        f"| sum of the blocks | {block_sum:.4f} | 100.0 |",
        f"| the run's whole supply | {record['total_mw']:.4f} | |",
        f"| the loop bench's figure (`power_mw`) | {record['loop_total_mw']:.4f} | |",
        "",
        f"The {top} takes {percent(top_mw, block_sum):.0f} % of the power, and with the V-I stage that feeds it "
        f"the oscillator takes {percent(oscillator, block_sum):.0f} %. {agreement} That figure comes from the loop "
        f"bench's run at {record['corner']} in `{record['loop_run']}`. The loop bench records no commit, so its "
        "leaf cells were checked against those of this run's tree.",
        "",
        "## How the figures are taken",
        "",
        "Each block instance of `pll` and of the oscillator level draws its supply through a zero-volt source "
        "of its own, in a copy of those two netlists that the script makes for the run. The ring's stages also "
        "draw `vtail` through sources of their own. Each source's current is averaged over "
        f"{record['window_cycles']} whole reference cycles and multiplied by the supply. The meters must add up "
        "to the run's whole supply current within 0.1 %.",
        "",
        "The ring's current reaches it from the supply through the V-I stage's output mirrors, so its row "
        f"holds the supply power of that tail current ({record['tail_ma']:.4f} mA). Of it, {headroom:.4f} mW "
        f"drops across the mirrors, since `vtail` sits at {record['vtail_v']:.4f} V. The V-I stage's row holds its "
        "own branches alone. The filter draws no supply current, so its row is the preset's leakage with `pre` "
        f"low ({blocks['loop filter and preset'] * 1e6:.1f} nW).",
        "",
        "## How the run reaches lock",
        "",
        "The run starts where the loop bench's ten-cycle run starts, and needs no lock acquisition. It takes "
        "from that run's deck the band and trim that the logic chose around the model, the control voltage "
        f"that the bench's alignment runs found for 3.2 GHz on transistors ({record['vctrl_preset_v']:.6f} V), the "
        "reference phase that they aligned on the divider, and the levels of the pump, its amplifier and the "
        "bias from the bench's settling run. The oscillator's gate filters start settled. The supplies ramp "
        "from zero with `hold` high. The devices' internal nodes start at zero too, which pulls the pump "
        "amplifier's `ctl` to ground for about 15 ns, so `hold` stays high until "
        f"{record['release_ns']:.1f} ns (`ctl` {record['ctl_release_v']:.4f} V). The window opens at "
        f"{record['window_start_ns']:.3f} ns.",
        "",
        f"In the window the divider counted {record['n']} oscillator cycles in every period, the oscillator ran "
        f"at {record['frequency_ghz']:.5f} GHz, and each fb edge came {record['offset_ps'][0]:+.1f} to "
        f"{record['offset_ps'][1]:+.1f} ps after its ref edge, {quiet} `ctl` was still "
        f"settling, from {record['ctl_window_v'][0]:.4f} to {record['ctl_window_v'][1]:.4f} V. The {mover} moved "
        f"most, by {percent(moves[mover], first):+.1f} % from the first cycle to the last, and the whole supply "
        f"stayed between {min(cycles):.4f} and {max(cycles):.4f} mW a cycle. ngspice took "
        f"{record['cpu_seconds']:.0f} CPU seconds on one thread.",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", help="the loop bench's tt run folder (default: the last one under build/)")
    parser.add_argument("--record", type=Path, help="write doc/power.md from this record, without a run")
    arguments = parser.parse_args()
    try:
        if arguments.record:
            record = json.loads(arguments.record.read_text())
        else:
            loop = loop_folder(arguments.loop)
            corner = sim.local_corner(CORNER, OUT, cells=sim.bench_setup("loop")[1])
            progress(f"power by block at {corner}, wl {corner.wl:g}, from the loop run in {loop}")
            record = run(loop, corner)
            (OUT / "power.json").write_text(json.dumps(record, indent=1) + "\n")
            progress(f"record in {OUT / 'power.json'}")
        DOCUMENT.write_text(document(record))
        progress(f"wrote {DOCUMENT}")
    except (PowerRunError, power.PowerError, sim.SimError, measure.MeasureError, OSError, ValueError) as problem:
        print(f"power table failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
