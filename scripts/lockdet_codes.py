"""Lock-detector window codes"""

import argparse
import datetime
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches import lockdet as lockdet_bench
from legpll import sim

ROOT = Path(__file__).resolve().parents[1]

CODES = (0, 1, 2, 3)
# Every code is searched over the default range scaled by its expected ratio, in two steps more than
# CI takes for code 01, so each threshold resolves to 1/128 of its range and the ratios to about 1.5 %.
STEPS = lockdet_bench.DEFAULT_STEPS + 2
BENCH = "lockdet"

# files that the runs read, named in the table's heading when they differ from the commit
INPUTS = ["spice", "benches/lockdet.sp", "benches/lockdet.py", "benches/drivers.sp", "legpll/lockdet_measure.py",
          "legpll/measure.py", "legpll/sim.py", "scripts/lockdet_codes.py", "signoff/legpll.toml",
          "signoff/legpll.limits.toml"]


@dataclass
class Result:
    corner: str
    code: int
    low: float
    high: float
    early: float | None = None
    late: float | None = None
    runs: int = 0
    cpu_seconds: float = 0.0
    failure: str = ""


def expected_ratio(code):
    return 1.0 if code == lockdet_bench.DEFAULT_CODE else lockdet_bench.EXPECTED_RATIO[code]


def code_range(code):
    """The default range in ps, scaled by the code's expected share of the default threshold."""
    low, high = lockdet_bench.DEFAULT_RANGE
    return low * expected_ratio(code), high * expected_ratio(code)


def configuration(config):
    """The corner names of the limits that the configuration includes, and the lock-detector bench's cells."""
    settings = tomllib.loads((ROOT / config).read_text())
    includes = settings.get("include", [])
    corners = []
    for include in [includes] if isinstance(includes, str) else includes:
        corners += [corner["name"] for corner in tomllib.loads((ROOT / include).read_text()).get("corner", [])]
    benches = [bench for bench in settings.get("bench", []) if bench.get("name") == BENCH]
    if not corners or not benches or not benches[0].get("cell"):
        raise sim.SimError(f"{config} names no corners or no cells of the {BENCH} bench")
    return corners, list(benches[0]["cell"])


def measure_code(corner, code, steps=STEPS, trials_class=lockdet_bench.Trials):
    """Early and late thresholds of one code at one corner; a failed search is kept, with its reason."""
    low, high = code_range(code)
    result = Result(corner.name, code, low, high)
    trials = trials_class(corner, label=f"{corner.name} ")
    try:
        found = lockdet_bench.search(trials, code, {"early": (low, high), "late": (low, high)}, steps)
        result.early, result.late = found["early"], found["late"]
    except sim.SimError as problem:
        result.failure = str(problem)
    result.runs, result.cpu_seconds = trials.count, trials.cpu_seconds
    verdict = f"failed, {result.failure}" if result.failure else f"early {result.early:.2f} ps, late {result.late:.2f} ps"
    print(f"done  {corner.name} code {code:02b}: {verdict}", flush=True)
    return result


def ratios(results):
    """Each result's early and late threshold over code 01's at the same corner, None where either is missing."""
    default = {result.corner: result for result in results if result.code == lockdet_bench.DEFAULT_CODE}
    found = {}
    for result in results:
        base = default.get(result.corner)
        for side in ("early", "late"):
            value = getattr(result, side)
            reference = getattr(base, side) if base else None
            found[result.corner, result.code, side] = (value / reference if value is not None and reference
                                                       else None)
    return found


def comparison(results, found):
    """One sentence a code on its measured ratios against the model's expected ratio."""
    lines = []
    for code in CODES:
        if code == lockdet_bench.DEFAULT_CODE:
            continue
        expected = expected_ratio(code)
        values = [value for (_, each, _), value in found.items() if each == code and value is not None]
        missing = sum(1 for result in results if result.code == code for side in ("early", "late")
                      if found[result.corner, code, side] is None)
        if not values:
            lines.append(f"- Code {code:02b} has no measured ratio, against {expected:g} expected.")
            continue
        low, high = min(values), max(values)
        deviations = [100 * (value / expected - 1) for value in (low, high)]
        text = (f"- Code {code:02b} measures {low:.3f} to {high:.3f} of code 01, against {expected:g} expected "
                f"({deviations[0]:+.1f} to {deviations[1]:+.1f} %)")
        lines.append(text + (f", with {missing} ratios missing." if missing else "."))
    return lines


def tree():
    """The commit, and the inputs that differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT, capture_output=True,
                            text=True)
    if not commit or status.returncode != 0:
        raise sim.SimError("git could not name the commit or the changed inputs")
    changed = sorted(line[3:] for line in status.stdout.splitlines() if line.strip())
    return commit, changed


def document(results, commit, changed, wl, steps):
    """The generated table as text."""
    found = ratios(results)
    failures = [result for result in results if result.failure]
    low, high = lockdet_bench.DEFAULT_RANGE
    lines = ["# Lock-detector window codes", "",
             f"Generated by scripts/lockdet_codes.py (`make lockdet-codes`) on {datetime.date.today()} from commit "
             f"{commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
             + f", wl = {wl:g}. Every figure comes from the schematic (benches/lockdet.sp).", "",
             f"Each code is searched by the lock-detector bench's bounded bisection in {steps} steps, over "
             f"{low:g} to {high:g} ps times the code's expected share of code 01's threshold, so a threshold "
             f"resolves to 1/{2 ** steps} of its range. A ratio is the threshold over code 01's on the same side "
             "at the same corner.", "",
             "| corner | code | range (ps) | early (ps) | late (ps) | early ratio | late ratio | expected | runs "
             "| CPU s | failure |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        cells = [result.corner, f"{result.code:02b}", f"{result.low:.1f} to {result.high:.1f}"]
        cells += ["" if value is None else f"{value:.2f}" for value in (result.early, result.late)]
        cells += ["" if found[result.corner, result.code, side] is None else
                  f"{found[result.corner, result.code, side]:.3f}" for side in ("early", "late")]
        cells += [f"{expected_ratio(result.code):g}", str(result.runs), f"{result.cpu_seconds:.0f}",
                  result.failure.replace("|", "/")]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "## Against the model", "",
              "The model (model/analog.py) scales its fitted code 01 window by `EXPECTED_RATIO` of "
              "benches/lockdet.py for the other codes.", ""]
    lines += comparison(results, found)
    lines += ["", f"{len(failures)} of {len(results)} searches failed, {sum(result.runs for result in results)} runs, "
              f"{sum(result.cpu_seconds for result in results):.0f} s of ngspice CPU."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=sim.CONFIG)
    parser.add_argument("--out", default="build/lockdet_codes")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--wl", default=None, help="wire-load scale in place of the configuration's")
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--table", default="doc/lockdet_codes.md")
    args = parser.parse_args()
    if args.jobs < 1 or args.steps < 1:
        parser.error("--jobs and --steps must be at least 1")

    # set up every corner before the runs start
    commit, changed = tree()
    names, cells = configuration(args.config)
    corners = {name: sim.local_corner(name, ROOT / args.out / name, wl=args.wl, config=args.config, cells=cells)
               for name in names}

    # search every code at every corner, each in a folder of its own
    jobs = [(corners[name].part(f"code{code:02b}"), code) for name in names for code in CODES]
    print(f"{len(jobs)} searches of {args.steps} steps, {args.jobs} at a time", flush=True)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: measure_code(*job, steps=args.steps), jobs))

    # write the generated table
    wl = next(iter(corners.values())).wl
    (ROOT / args.table).write_text(document(results, commit, changed, wl, args.steps))
    failed = sum(1 for result in results if result.failure)
    print(f"wrote {args.table}: {failed} of {len(results)} searches failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
