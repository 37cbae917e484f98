"""Lock point over temperature and supply"""

import argparse
import contextlib
import dataclasses
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from legpll import sim  # noqa: E402
from model.analog import Oscillator  # noqa: E402
from model.loop import LOCK_RANGE, MODULI  # noqa: E402
from model.params import Params  # noqa: E402

# process, sign-off corner it starts from, passive scale, supply (V)
SWEEPS = (("ss", "ss_cold", 1.2, 0.665), ("ff", "ff_hot", 0.8, 0.735))
TEMPERATURES = (-40, -20, 0, 20, 40, 60, 80, 105)
BAND_WINDOW = 32
# psel of the preset tap at 0.25 V x vdd / 0.7, where the band search counts
LOW_TAP = 0
LOGIC_TOP = "logic/legpll_logic.sv"
MARGIN = re.compile(r"\bparameter\s+int\s+BAND_MARGIN_PERMILLE\s*=\s*(\d+)")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
COLD_START = re.compile(r"^cold start N (\d+): (locked|no lock) after (\S+) us, band (\d+), trim (\d+), "
                        r"vctrl (\S+) V, cal_fail ([01])$")
# the logged lock points carry four decimals
LOG_RESOLUTION = 0.6e-4


@dataclasses.dataclass
class Point:
    """One temperature and supply of one process, and what its run of the model bench gave."""

    process: str
    base: str
    scale: float
    temp: float
    vdd: float
    folder: Path
    exit_code: int = None
    cpu: float = 0.0
    figures: dict = dataclasses.field(default_factory=dict)
    starts: dict = dataclasses.field(default_factory=dict)
    counts: dict = dataclasses.field(default_factory=dict)
    tap_volts: float = None
    problems: list = dataclasses.field(default_factory=list)

    @property
    def name(self):
        return point_name(self.process, self.temp)

    @property
    def lowest(self):
        return self.figures.get("lock_vctrl_min_v")

    @property
    def highest(self):
        return self.figures.get("lock_vctrl_max_v")

    def verdict(self):
        if self.problems:
            return "failed"
        misses = []
        if self.lowest < LOCK_RANGE[0]:
            misses.append(f"below {LOCK_RANGE[0]:g} V")
        if self.highest > LOCK_RANGE[1]:
            misses.append(f"above {LOCK_RANGE[1]:g} V")
        return "missed, " + " and ".join(misses) if misses else "met"


def point_name(process, temp):
    return f"{process}_{'m' if temp < 0 else ''}{abs(temp):g}c"


# limits of the band search
def band_margin(text):
    """BAND_MARGIN_PERMILLE, the default of the logic's top parameter, which the cold starts build."""
    found = MARGIN.search(text)
    if not found:
        raise ValueError(f"{LOGIC_TOP} sets no BAND_MARGIN_PERMILLE")
    return int(found[1])


def band_limit(n, margin):
    """The highest count at the low tap that keeps a band at N = n, as the logic rounds it."""
    target = BAND_WINDOW * n
    return target - (target * margin + 500) // 1000


# readers of one point's run
def read_figures(text):
    """The figures that the bench printed, one 'name = number' a line."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = FIGURE.match(line.strip())
        if not found:
            raise ValueError(f"unparsed figure line: {line.strip()[:80]}")
        try:
            figures[found[1]] = float(found[2])
        except ValueError:
            raise ValueError(f"figure {found[1]} is not a number: {found[2]}") from None
    return figures


def read_cold_starts(log):
    """Band, lock point and outcome of the cold start at each N, from the bench's log lines."""
    starts = {}
    for line in log.splitlines():
        if not line.startswith("cold start N "):
            continue
        found = COLD_START.match(line.strip())
        if not found:
            if re.match(r"cold start N \d+:", line):
                raise ValueError(f"unparsed cold-start line: {line.strip()[:100]}")
            continue
        n = int(found[1])
        if n in starts:
            raise ValueError(f"two cold-start lines for N = {n}")
        starts[n] = {"locked": found[2] == "locked", "band": int(found[4]), "trim": int(found[5]),
                     "vctrl": float(found[6]), "cal_fail": found[7] == "1"}
    return starts


def read_band_windows(folder):
    """The chosen band and the count windows of the cold start at each N, from the harness's own results.

    The cold starts with a band override are left out. Every run folder's jobs are matched to its
    results in order, as model.coldstart writes them.
    """
    runs = sorted(Path(folder).glob("run*/jobs.json"))
    if not runs:
        raise ValueError(f"no cold-start jobs under {folder}")
    found = {}
    for jobs_file in runs:
        results_file = jobs_file.with_suffix(".results.json")
        try:
            jobs = json.loads(jobs_file.read_text())
            results = json.loads(results_file.read_text())
        except (OSError, json.JSONDecodeError) as problem:
            raise ValueError(f"{results_file} can't be read: {problem}") from None
        if len(jobs) != len(results):
            raise ValueError(f"{results_file} holds {len(results)} results for {len(jobs)} jobs")
        for job, result in zip(jobs, results):
            if job.get("band_override") is not None:
                continue
            try:
                n, band, windows = int(result["n"]), int(result["band"]), list(result["counts"]["windows"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{results_file} holds a result without n, band or count windows") from None
            if n != job.get("n") or n in found:
                raise ValueError(f"{results_file}: the cold start at N = {n} does not match its job or repeats")
            found[n] = (band, windows)
    return found


def tap_count(windows, band):
    """The band search's count of the band at the low tap, or None where the search never counted it."""
    counts = [window["count"] for window in windows
              if window["length"] == BAND_WINDOW and window["tap"] == LOW_TAP and window["band"] == band]
    return int(counts[-1]) if counts else None


def table_count(params, band):
    """The band table's count over the band window at the fitted low tap, unrounded."""
    frequency = Oscillator(params.band_control, params.band_table).frequency(band, params.tap_volts[LOW_TAP])
    return frequency * BAND_WINDOW / params.fref


def evaluate(point, margin):
    """Fill a point's figures, cold starts and band counts from its folder, and list every problem found.

    A bench that failed keeps whatever its log and results still hold.
    """
    folder = point.folder
    ran = point.exit_code == 0
    log = (folder / "point.log").read_text(errors="replace") if (folder / "point.log").is_file() else ""
    if not ran:
        reasons = [line for line in log.splitlines() if line.startswith("bench failed:")]
        tail = [line for line in log.splitlines() if line.strip()][-1:]
        point.problems.append(f"the bench exited with {point.exit_code}, " + (reasons or tail or ["no log"])[-1])

    # read the figures and the cold starts' log lines
    try:
        point.figures = read_figures((folder / "figures.txt").read_text())
    except (OSError, ValueError) as problem:
        point.problems.append(str(problem))
    missing = [name for name in ("lock_vctrl_min_v", "lock_vctrl_max_v") if name not in point.figures]
    if ran and missing:
        point.problems.append(f"the bench printed no {', '.join(missing)}")
    try:
        point.starts = read_cold_starts(log)
    except ValueError as problem:
        point.problems.append(str(problem))
    for n in MODULI:
        start = point.starts.get(n)
        if start is None:
            if ran:
                point.problems.append(f"the log holds no cold start at N = {n}")
        elif not start["locked"] or start["cal_fail"]:
            point.problems.append(f"the cold start at N = {n} did not lock" + (", CAL_FAIL" if start["cal_fail"] else ""))
    if not missing and set(MODULI) <= set(point.starts):
        logged = [point.starts[n]["vctrl"] for n in MODULI]
        if abs(min(logged) - point.lowest) > LOG_RESOLUTION or abs(max(logged) - point.highest) > LOG_RESOLUTION:
            point.problems.append(f"the figures ({point.lowest:.4f}, {point.highest:.4f} V) are not the logged "
                                  f"lock points ({min(logged):.4f}, {max(logged):.4f} V)")

    # find the kept band's count at the low tap
    try:
        params = Params.from_json(folder / "model_params.json")
        point.tap_volts = params.tap_volts[LOW_TAP]
        windows = read_band_windows(folder / "coldstart")
    except ValueError as problem:
        if ran:
            point.problems.append(str(problem))
        return point
    for n in MODULI:
        if n not in windows:
            if ran:
                point.problems.append(f"the cold-start results hold no N = {n}")
            continue
        band, found = windows[n]
        if n in point.starts and band != point.starts[n]["band"]:
            point.problems.append(f"N = {n}: the results give band {band}, the log band {point.starts[n]['band']}")
        count = tap_count(found, band)
        source = "search"
        if count is None:
            count, source = table_count(params, band), "table"
        point.counts[n] = (count, band_limit(n, margin), source)
    return point


def worst(points):
    """The lowest and the highest lock point over the points that gave both figures, each with its point."""
    measured = [point for point in points if point.lowest is not None and point.highest is not None]
    if not measured:
        return None, None
    return min(measured, key=lambda point: point.lowest), max(measured, key=lambda point: point.highest)


def closest_count(points):
    """(limit less count, N, point) of the band count nearest its limit over the points' searches."""
    found = [(limit - count, n, point) for point in points for n, (count, limit, _) in sorted(point.counts.items())]
    return min(found, key=lambda item: item[0]) if found else None


# runs
def run_point(args):
    """The model bench at one point, in this process, printing its figures as signoff reads them."""
    base, temp, vdd = args.point
    corner = sim.local_corner(base, args.folder, wl=args.wl, config=args.config, cells=sim.bench_setup("model", args.config)[1],
                              temp=temp, vdd=vdd)

    # point the cold starts at this point's folder, as a sign-off run does
    os.environ["SIGNOFF_DIR"] = str(corner.folder)
    from benches import model as model_bench

    # send the blocks' progress lines to the log, so that stdout holds the figures alone
    print(f"bench at {corner}, passives {corner.rscale:g}", file=sys.stderr, flush=True)
    try:
        with contextlib.redirect_stdout(sys.stderr):
            figures = dict(model_bench.measure_bench(corner))
        figures.pop("cpu_seconds", None)
        figures["cpu_seconds"] = sim.cpu_total
        sim.report(figures)
    except (sim.SimError, ValueError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr, flush=True)
        return 1
    return 0


def launch(point, args, wl, margin):
    """One point in a process and folder of its own; its CPU time counts every process under it."""
    shutil.rmtree(point.folder, ignore_errors=True)
    point.folder.mkdir(parents=True)
    command = [sys.executable, str(Path(__file__).resolve()), "--point", point.base, f"{point.temp:g}",
               f"{point.vdd:g}", "--folder", str(point.folder), "--wl", str(wl), "--config", args.config]
    environment = os.environ | {"PYTHONPATH": str(ROOT), "OPENBLAS_NUM_THREADS": "1"}
    print(f"start {point.name} ({point.vdd:g} V, {point.temp:g} C)", flush=True)
    with open(point.folder / "figures.txt", "w") as out, open(point.folder / "point.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=out, stderr=log, env=environment)
        point.cpu = sim.reap(process)
    point.exit_code = process.returncode
    evaluate(point, margin)
    bands = ", ".join(f"N {n} band {start['band']} at {start['vctrl']:.4f} V" for n, start in sorted(point.starts.items()))
    print(f"done  {point.name}: {point.verdict()}, {bands or 'no cold starts'}, {point.cpu:.0f} s CPU"
          + (f", {point.problems[0]}" if point.problems else ""), flush=True)
    return point


# the generated document
def one_line(text, length=160):
    return " ".join(str(text).split()).replace("|", "/")[:length]


def millivolts(value):
    return f"{1e3 * value:+.1f}"


def point_row(point):
    cells = [f"{point.temp:g}", f"{point.vdd:g}", "" if point.tap_volts is None else f"{point.tap_volts:.4f}"]
    for n in MODULI:
        start = point.starts.get(n)
        count = point.counts.get(n)
        cells.append("" if start is None else str(start["band"]))
        if count is None:
            cells.append("")
        elif count[2] == "table":
            cells.append(f"{count[0]:.1f} / {count[1]} (table)")
        else:
            cells.append(f"{count[0]} / {count[1]}")
        cells.append("" if start is None else f"{start['vctrl']:.4f}" + ("" if start["locked"] else " (no lock)"))
    if point.lowest is not None and point.highest is not None:
        cells += [f"{point.lowest:.4f}", millivolts(point.lowest - LOCK_RANGE[0]),
                  f"{point.highest:.4f}", millivolts(LOCK_RANGE[1] - point.highest)]
    else:
        cells += ["", "", "", ""]
    result = point.verdict()
    if point.problems:
        result += ": " + one_line("; ".join(point.problems))
    cells += [result, f"{point.cpu:.0f}"]
    return "| " + " | ".join(cells) + " |"


def summary(points):
    low, high = worst(points)
    nearest = closest_count(points)
    failed = [point for point in points if point.problems]
    lines = []
    if low is not None:
        lines.append(f"The lowest lock point is {low.lowest:.4f} V at {low.temp:g} C, "
                     f"{millivolts(low.lowest - LOCK_RANGE[0])} mV from {LOCK_RANGE[0]:g} V, and the highest is "
                     f"{high.highest:.4f} V at {high.temp:g} C, {millivolts(LOCK_RANGE[1] - high.highest)} mV from "
                     f"{LOCK_RANGE[1]:g} V.")
    if nearest is not None:
        gap, n, point = nearest
        count, limit, source = point.counts[n]
        lines.append(f"The count nearest its limit is band {point.starts[n]['band']} at N = {n} and {point.temp:g} C, "
                     + (f"{count:.1f}" if source == "table" else f"{count}") + f" against {limit}.")
    if failed:
        lines.append(f"{len(failed)} of {len(points)} points failed: "
                     + ", ".join(f"{point.temp:g} C" for point in failed) + ".")
    return " ".join(lines) or "No point gave figures."


def report(points, margin, command, commit, changed, wl, jobs, wall):
    tree = f"commit {commit}" + (f", with uncommitted changes to {', '.join(changed)}" if changed else "")
    limits = [str(band_limit(n, margin)) for n in MODULI]
    limits = ", ".join(limits[:-1]) + " and " + limits[-1]
    low, high = LOCK_RANGE
    lines = [
        "# Lock point over temperature and supply", "",
        f"Generated by scripts/lock_range.py (`{command}`, which `make lock-range` runs) on "
        f"{datetime.date.today()} from {tree}, at wl = {wl}. Every figure comes from the model. At each point the "
        "model bench (benches/model.py) fits the model from schematic block runs at that temperature and supply, "
        "then runs the logic's cold starts around it at N = 8, 9 and 10.", "",
        "The band search keeps the fastest band whose count over 32 reference cycles at the low preset tap "
        f"(psel 0, 0.25 V x vdd / 0.7) is at most 32 N less {margin} permille, rounded to whole counts "
        f"(BAND_MARGIN_PERMILLE in {LOGIC_TOP}). The limits are {limits} counts at N = 8, 9 and 10. A band that "
        "counts just inside its limit runs just below the target at the tap, so the loop locks a little above "
        f"the tap. Row R3 asks for lock between {low:g} and {high:g} V at every cold start "
        "(review_lock_vctrl_low and review_lock_vctrl_high).", "",
        "Each point runs in a folder of its own under build/lock_range/. The count is the cold start's own count "
        "of the band that it kept, read from the harness's results. Where the search never counted the band it "
        "kept (band 0), the band table's frequency at the fitted tap times 32 / fref is given instead, marked "
        "table. The tap column is the fitted low tap. The lock points are those of the cold starts' log lines, "
        f"and the lowest and highest are the bench's figures, with their distance inside {low:g} and {high:g} V "
        "(negative outside).", "",
    ]
    for process, base, scale, vdd in SWEEPS:
        chosen = [point for point in points if point.process == process]
        header = ["temp (C)", "vdd (V)", "tap (V)"]
        for n in MODULI:
            header += [f"N = {n} band", "count / limit", "lock (V)"]
        header += ["lowest (V)", f"to {low:g} V (mV)", "highest (V)", f"to {high:g} V (mV)", "result", "CPU (s)"]
        lines += [f"## {process} transistors, rscale = cscale = {scale:g}, {vdd:g} V", "",
                  f"These points start from the sign-off corner {base}, with the temperature set.", "",
                  "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        lines += [point_row(point) for point in chosen]
        lines += ["", summary(chosen), ""]
    cpu = sum(point.cpu for point in points)
    spice = sum(point.figures.get("cpu_seconds", 0.0) for point in points)
    lines.append(f"The {len(points)} points took {cpu:.0f} s of CPU in all, {spice:.0f} s of it in ngspice as the "
                 f"benches report it and the rest in Python and Icarus, and {wall / 60:.0f} minutes of wall time "
                 f"with {jobs} points at a time.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=sim.CONFIG)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--wl", default=None)
    parser.add_argument("--temps", default=",".join(str(temp) for temp in TEMPERATURES),
                        help="comma-separated temperatures, C")
    parser.add_argument("--processes", default=",".join(sweep[0] for sweep in SWEEPS))
    parser.add_argument("--out", default="build/lock_range")
    parser.add_argument("--doc", default="doc/lock_range.md")
    parser.add_argument("--point", nargs=3, metavar=("CORNER", "TEMP", "VDD"), help=argparse.SUPPRESS)
    parser.add_argument("--folder", help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.point:
        return run_point(args)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    # list every point of each chosen process
    margin = band_margin((ROOT / LOGIC_TOP).read_text())
    wl = args.wl if args.wl is not None else sim.configuration(args.config)[0]["vars"]["wl"]
    temps = [float(temp) for temp in args.temps.split(",")]
    processes = args.processes.split(",")
    if not set(processes) <= {sweep[0] for sweep in SWEEPS}:
        parser.error(f"--processes takes {', '.join(sweep[0] for sweep in SWEEPS)}")
    sim.bench_setup("model", args.config)
    points = [Point(process, base, scale, temp, vdd, ROOT / args.out / point_name(process, temp))
              for process, base, scale, vdd in SWEEPS if process in processes for temp in temps]
    print(f"{len(points)} points, {args.jobs} at a time, band limits "
          + ", ".join(f"{band_limit(n, margin)} at N = {n}" for n in MODULI), flush=True)

    # run the points side by side
    began = time.time()
    with ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(lambda point: launch(point, args, wl, margin), points))

    # write the generated document
    command = " ".join(["python3 scripts/lock_range.py"] + sys.argv[1:])
    commit, changed = sim.tree_state(["spice", "benches", "model", "logic", "legpll", "signoff",
                                      "scripts/lock_range.py"])
    (ROOT / args.doc).write_text(report(points, margin, command, commit, changed, wl, args.jobs,
                                        time.time() - began))
    failed = [point.name for point in points if point.verdict() != "met"]
    print(f"wrote {args.doc}, {sum(point.cpu for point in points):.0f} s of CPU"
          + (f", not met: {', '.join(failed)}" if failed else ", every point met"))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError, OSError) as problem:
        print(f"lock range failed: {problem}")
        sys.exit(1)
