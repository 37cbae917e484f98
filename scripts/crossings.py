"""Crossing runs of each block's shortest bench"""

import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# crossing, sign-off corner it starts from, parameters set on top, what it crosses
CROSSINGS = [
    ("ss_cold_high_supply", "ss_cold", {"vdd": "0.735"}, "slow and cold at the high supply end"),
    ("ff_hot_low_supply", "ff_hot", {"vdd": "0.665"}, "fast and hot at the low supply end"),
    ("ss_hot_fast_passives", "ss_hot", {"rscale": "0.8", "cscale": "0.8"}, "slow transistors, fast passives"),
    ("ff_cold_slow_passives", "ff_cold", {"rscale": "1.2", "cscale": "1.2"}, "fast transistors, slow passives"),
]

# the shortest bench that holds each block, and the model bench for the calibration over the band table
BENCHES = ["bias", "vco", "cp", "pfd", "preset", "div", "cal", "lockdet", "model"]

ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*:?\s*(.*)$")
TABLE_ROW = re.compile(r"^\| (\S+) \| (\S+) \| (\S+) \| ([^|]+?) \| (.*) \|$")
MADE = re.compile(r"on (\d{4}-\d{2}-\d{2}) from commit (\w+)")
CARRIED = re.compile(r"The rows of (.+?) were not run again; they are copied from the table as it stood, "
                     r"made on (\d{4}-\d{2}-\d{2}) from commit (\w+)\.")


def rows_of(log):
    """The rows that one crossing run printed; a run that printed none counts as failed."""
    if not log.is_file():
        return [("(bench)", "not run", "")]
    text = log.read_text()
    rows = [ROW.match(line.strip()).groups() for line in text.splitlines() if ROW.match(line.strip())]
    return rows or [("(bench)", "failed", "no row printed")]


def kept_rows(table):
    """The rows of a table this script wrote before, by crossing and bench, and the date and commit that made
    them (as its own first lines say, with the runs it kept from earlier tables)."""
    if not table.is_file():
        return {}, None
    text = table.read_text()
    kept = {}
    for line in text.splitlines():
        match = TABLE_ROW.match(line)
        if match and match.group(1) != "crossing" and not match.group(1).startswith("---"):
            crossing, bench, name, verdict, rest = match.groups()
            kept.setdefault((crossing, bench), []).append((name, verdict, rest))
    made = MADE.search(text)
    return kept, made.groups() if made else None


def carried_origins(table):
    """The date and commit of the runs behind each bench whose rows a table had itself copied from an
    earlier one, as its sentences on copied rows say."""
    if not table.is_file():
        return {}
    origins = {}
    for benches, date, commit in CARRIED.findall(" ".join(table.read_text().split())):
        for bench in benches.split(", "):
            origins[bench] = (date, commit)
    return origins


def run_one(config, crossing, corner, settings, bench, out, wl):
    """One bench at one crossing, its output kept as a log beside its run folder."""
    folder = out / f"{crossing}_{bench}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder), "-D", f"wl={wl}"]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    print(f"start {crossing} {bench}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = out / f"{crossing}_{bench}.log"
    log.write_text(done.stdout + done.stderr + f"\nexit {done.returncode}\n")
    rows = rows_of(log)
    print(f"done  {crossing} {bench}: " + ", ".join(f"{name} {verdict}" for name, verdict, _ in rows), flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/legpll.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--wl", default="2")
    parser.add_argument("--table", default="doc/crossings.md")
    parser.add_argument("--benches", default=",".join(BENCHES), help="run these benches, keep the others' logs")
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    # run the chosen benches at every crossing
    chosen = args.benches.split(",")
    jobs = [(crossing, corner, settings, bench) for crossing, corner, settings, _ in CROSSINGS for bench in chosen]
    with ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(lambda job: run_one(args.config, *job, out, args.wl), jobs))
    # a bench not run here keeps its log's rows, or else the rows of the table as it stood
    kept, made = kept_rows(ROOT / args.table)
    origins = carried_origins(ROOT / args.table)
    results = []
    carried = set()
    for crossing, _, _, _ in CROSSINGS:
        for bench in BENCHES:
            log = out / f"{crossing}_{bench}.log"
            if bench not in chosen and not log.is_file() and (crossing, bench) in kept:
                results.append((crossing, bench, kept[(crossing, bench)]))
                carried.add(bench)
            else:
                results.append((crossing, bench, rows_of(log)))

    # write the generated table
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "spice", "benches"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    lines = ["# Crossing runs", "",
             f"Generated by scripts/crossings.py (`make crossings`) on {datetime.date.today()} from commit {commit}"
             + (" with uncommitted changes under spice/ or benches/" if dirty else "")
             + f", wl = {args.wl}. Every figure comes from the schematic.", ""]
    if carried:
        lines += ["The benches " + ", ".join(bench for bench in BENCHES if bench in chosen) + " ran for this table."]
        # group the copied benches by the run behind their rows, which an earlier copy keeps
        groups = {}
        for bench in BENCHES:
            if bench in carried:
                groups.setdefault(origins.get(bench, made), []).append(bench)
        for origin, benches in groups.items():
            lines.append("The rows of " + ", ".join(benches) + " were not run again; they are copied from the table as it stood"
                         + (f", made on {origin[0]} from commit {origin[1]}" if origin else "") + ".")
        lines.append("")
    lines += [
             "| crossing | from corner | set | what it crosses |", "|---|---|---|---|"]
    for crossing, corner, settings, about in CROSSINGS:
        lines.append(f"| {crossing} | {corner} | " + ", ".join(f"{k} = {v}" for k, v in settings.items())
                     + f" | {about} |")
    lines += ["", "| crossing | bench | row | verdict | figure |", "|---|---|---|---|---|"]
    misses = 0
    for crossing, bench, rows in results:
        for name, verdict, rest in rows:
            misses += verdict != "met"
            lines.append(f"| {crossing} | {bench} | {name} | {verdict} | {rest} |")
    lines += ["", f"{misses} of {sum(len(rows) for _, _, rows in results)} row results are not met."]
    (ROOT / args.table).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.table}: {misses} row results not met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
