"""Divider counting range at every corner"""

import argparse
import datetime
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import div as div_bench  # noqa: E402
from legpll import sim  # noqa: E402

DIRECTIONS = ("upper", "lower")


def configuration(config):
    """The corner names of the configuration's limits and the leaf blocks of its div bench."""
    settings = tomllib.loads((ROOT / config).read_text())
    includes = settings.get("include", [])
    corners = []
    for include in [includes] if isinstance(includes, str) else includes:
        corners += [corner["name"] for corner in tomllib.loads((ROOT / include).read_text()).get("corner", [])]
    benches = [bench for bench in settings.get("bench", []) if bench.get("name") == "div"]
    if not corners or not benches or not benches[0].get("cell"):
        raise sim.SimError(f"{config} names no corners or no div bench with its cells")
    return corners, tuple(benches[0]["cell"])


def search(counts, nominal, bound, limit, resolution):
    """The edge of the counting range beyond nominal, from the bound out to the limit.

    Returns (last good, first bad, note). First bad is None where the limit itself counts right,
    and last good is None where nominal fails.
    """
    if counts(bound):
        if counts(limit):
            return limit, None, "the search limit counts right"
        return (*div_bench.bisect(counts, bound, limit, resolution), "")
    if not counts(nominal):
        return None, nominal, "the nominal input fails"
    return (*div_bench.bisect(counts, nominal, bound, resolution), "the bound fails")


class Runs:
    """The runs of one corner, each with its verdicts or failure and its CPU seconds."""

    def __init__(self, corner):
        self.corner = corner
        self.results = []
        self.edges = {}
        self._lock = threading.Lock()

    def counts(self, part, freq):
        """Whether freq counts right; a run that fails is kept and raised again."""
        try:
            verdicts, _ = div_bench.run_verdicts(part, freq)
        except (sim.SimError, ValueError) as problem:
            with self._lock:
                self.results.append((freq, None, str(problem), sim.last_cpu()))
            raise
        with self._lock:
            self.results.append((freq, verdicts, "", sim.last_cpu()))
        return all(verdicts)

    def find(self, direction, bound, limit, resolution):
        """Search one edge in a folder of its own; a failed run stops the search and is noted."""
        part = self.corner.part(direction)
        print(f"{self.corner.name} {direction}: from {bound / 1e9:g} GHz out to {limit / 1e9:g} GHz", flush=True)
        try:
            found = search(lambda freq: self.counts(part, freq), div_bench.NOMINAL, bound, limit, resolution)
        except (sim.SimError, ValueError) as problem:
            found = (None, None, f"search stopped, a run failed: {problem}")
        self.edges[direction] = found
        good, bad, note = found
        print(f"{self.corner.name} {direction}: last good {ghz(good)}, first bad {ghz(bad)} GHz"
              + (f", {note}" if note else ""), flush=True)
        return found


def ghz(freq):
    return "none" if freq is None else f"{freq / 1e9:.3g}"


def one_line(text, length=200):
    """A simulator message as one line that a Markdown table can hold."""
    return " ".join(str(text).split()).replace("|", "/")[:length]


def tree_state():
    """The commit, and the uncommitted files that bear on the runs."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "legpll", "signoff",
                              "scripts/div_range.py"], cwd=ROOT, capture_output=True, text=True).stdout
    return commit, sorted(line[3:] for line in changed.splitlines() if line.strip())


def edge_cell(found, beyond):
    """A table cell for a found edge, which says where a limit or a failed run ends the search."""
    good, bad, note = found
    if good is None and bad is None:
        return "not found, a run failed"
    if good is None:
        return f"none, {ghz(bad)} fails"
    if bad is None:
        return f"{beyond} {ghz(good)} (the limit counts right)"
    return f"{ghz(good)} ({ghz(bad)} fails)" + (", inside the bound" if note == "the bound fails" else "")


def report(runs_by_corner, settings, command, commit, changed, cpu, wall):
    """The text of doc/div_range.md."""
    upper, lower = settings["upper"], settings["lower"]
    tree = f"commit {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
    lines = [
        "# Divider counting range", "",
        f"Generated by scripts/div_range.py (`{command}`, which `make div-range` runs) on {datetime.date.today()} "
        f"from {tree}, at wl = {settings['wl']}. Every figure comes from the schematic, in the div testbench "
        "(benches/div.sp). In CI that testbench runs only the rows' bounds, so the edges below are found here.", "",
        f"At each corner the search starts at the rows' bounds, {ghz(upper[0])} GHz above and {ghz(lower[0])} GHz "
        f"below. Where a bound counts right, the search limit is run ({ghz(upper[1])} GHz above, {ghz(lower[1])} GHz "
        f"below), and where the limit fails, bisection on a {settings['resolution'] / 1e9:g} GHz grid between the "
        f"bound and the limit finds the edge. Where a bound fails, the bisection runs between "
        f"{ghz(div_bench.NOMINAL)} GHz and the bound instead. An input counts right when N = 8, 9 and 10 each count "
        "right, judged as in the div testbench. Bisection assumes one edge on each side and runs no inputs between "
        "those listed.", "",
        "| corner | highest counting input (GHz) | lowest counting input (GHz) | runs | CPU (s) |",
        "|---|---|---|---|---|",
    ]
    for runs in runs_by_corner:
        spent = sum(result[-1] for result in runs.results)
        lines.append(f"| {runs.corner.name} | {edge_cell(runs.edges['upper'], 'at least')} | "
                     f"{edge_cell(runs.edges['lower'], 'at most')} | {len(runs.results)} | {spent:.0f} |")
    lines += ["", f"The runs took {cpu:.0f} s of ngspice CPU in all and {wall / 60:.0f} minutes of wall time."]

    for runs in runs_by_corner:
        corner = runs.corner
        lines += ["", f"## {corner.name} ({corner.vdd:g} V, {corner.temp:g} C)", ""]
        for direction in DIRECTIONS:
            good, bad, note = runs.edges[direction]
            bound, limit = settings[direction]
            word = "highest" if direction == "upper" else "lowest"
            if good is None and bad is None:
                lines.append(f"The {word} counting input was not found: {one_line(note)}.")
            elif good is None:
                lines.append(f"The bound and {ghz(bad)} GHz both fail, so the {word} counting input was not searched.")
            elif bad is None:
                lines.append(f"The search limit of {ghz(limit)} GHz counts right, so the {word} counting input lies "
                             "beyond it and was not found.")
            elif note == "the bound fails":
                lines.append(f"The bound of {ghz(bound)} GHz fails. The {word} counting input is {ghz(good)} GHz, "
                             f"and {ghz(bad)} GHz fails.")
            else:
                lines.append(f"The {word} counting input is {ghz(good)} GHz, and {ghz(bad)} GHz fails.")
        lines += ["", "| input (GHz) | N = 8 | N = 9 | N = 10 | result | CPU (s) |", "|---|---|---|---|---|---|"]
        for freq, verdicts, problem, cpu in sorted(runs.results, key=lambda result: -result[0]):
            if verdicts is None:
                lines.append(f"| {ghz(freq)} | | | | run failed: {one_line(problem)} | {cpu:.0f} |")
                continue
            cells = " | ".join("right" if ok else "wrong" for ok in verdicts)
            lines.append(f"| {ghz(freq)} | {cells} | {'counts right' if all(verdicts) else 'fails'} | {cpu:.0f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=sim.CONFIG)
    parser.add_argument("--corners", default=None, help="comma-separated corners, all five by default")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--resolution", type=float, default=0.1, help="GHz")
    parser.add_argument("--high", type=float, default=12.0, help="upper search limit, GHz")
    parser.add_argument("--low", type=float, default=0.2, help="lower search limit, GHz")
    parser.add_argument("--wl", default=None)
    parser.add_argument("--out", default="build/div_range")
    parser.add_argument("--doc", default="doc/div_range.md")
    args = parser.parse_args()
    if (args.jobs < 1 or args.resolution <= 0 or not 0 < args.low < div_bench.LOWER_BOUND / 1e9
            or args.high <= div_bench.UPPER_BOUND / 1e9):
        parser.error("the jobs, resolution and limits must be positive and the limits must lie beyond the bounds")

    # set up every corner before any run, because each setup points ngspice at its own start-up file
    names, cells = configuration(args.config)
    chosen = args.corners.split(",") if args.corners else names
    wl = args.wl if args.wl is not None else tomllib.loads((ROOT / args.config).read_text())["vars"]["wl"]
    runs_by_corner = [Runs(sim.local_corner(name, ROOT / args.out / name, wl=wl, config=args.config, cells=cells))
                      for name in chosen]
    settings = {"upper": (div_bench.UPPER_BOUND, args.high * 1e9), "lower": (div_bench.LOWER_BOUND, args.low * 1e9),
                "resolution": args.resolution * 1e9, "wl": wl}

    # search both edges of every corner, the longer upward searches first
    began = time.time()
    jobs = [(runs, direction) for direction in DIRECTIONS for runs in runs_by_corner]
    with ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(lambda job: job[0].find(job[1], *settings[job[1]], settings["resolution"]), jobs))

    # write the generated table
    command = " ".join(["python3 scripts/div_range.py"] + sys.argv[1:])
    commit, changed = tree_state()
    text = report(runs_by_corner, settings, command, commit, changed, sim.cpu_total, time.time() - began)
    (ROOT / args.doc).write_text(text)
    stopped = [f"{runs.corner.name} {direction}" for runs in runs_by_corner for direction in DIRECTIONS
               if runs.edges[direction][:2] == (None, None)]
    print(f"wrote {args.doc}, {sim.cpu_total:.0f} s of ngspice CPU"
          + (f", searches stopped by a failed run: {', '.join(stopped)}" if stopped else ""))
    return 1 if stopped else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as problem:
        print(f"range search failed: {problem}")
        sys.exit(1)
