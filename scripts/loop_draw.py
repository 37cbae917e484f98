"""Loop bench with one mismatch draw"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import cp_mc  # noqa: E402
from legpll import doctable, mismatch, sim  # noqa: E402

BENCH = "loop"
OUT = "build/loop_draw"
DOCUMENT = "doc/loop_draws.md"
TARGET = "make loop-draw SEED=mc28 SIGN=+ CORNER=tt"
SIGNS = {"+": 1, "-": -1}
SIGN_WORDS = {"+": "plus", "-": "minus"}
STATIC_ROW = "static_phase"

# figures that the document takes from the bench's log
TAKEN = ("band", "settle_vctrl_v", "static_phase_error_ps", "ref_spur_dbc", "cpu_seconds")
# rows whose printed value must agree with the bench's own figure
CHECKED = {"static_phase": "static_phase_error_ps", "ref_spur": "ref_spur_dbc"}

FIGURE = re.compile(r"^(\w+) = (\S+)$")
ROW = re.compile(r"^row (\S+), (met|missed|not measured|measured)(?: on the schematic)?(?::\s*(.*))?$")
DELVTRAND = re.compile(r"(?i)\bdelvtrand\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

HEADER = ("seed", "sign", "corner", "band", "lock vctrl (V)", "static phase error (ps)", "reference spur (dBc)",
          "loop rows", "CPU (s)", "tree")


class DrawError(RuntimeError):
    """A draw that can't be set up, or a run that can't be read."""


def progress(text):
    print(text, flush=True)


# arguments
def check_seed(seed):
    if seed not in cp_mc.SEEDS:
        raise DrawError(f"no seed '{seed}' in the mismatch run, which names {cp_mc.SEEDS[0]} to {cp_mc.SEEDS[-1]}")


def check_sign(sign):
    if sign not in SIGNS:
        raise DrawError(f"the sign is + or -, not '{sign}'")


def check_corner(corner, config=sim.CONFIG):
    names = [entry["name"] for entry in sim.configuration(config)[1]]
    if corner not in names:
        raise DrawError(f"no corner '{corner}' in {config}, which has {', '.join(names)}")


def folder_name(seed, sign, corner):
    return f"{seed}_{SIGN_WORDS[sign]}_{corner}"


def static_limit(config=sim.CONFIG):
    """The static_phase row's bar in ps, from the limits that the configuration includes."""
    settings, _ = sim.configuration(config)
    includes = settings.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for row in tomllib.loads((sim.ROOT / include).read_text()).get("spec", []):
            if row.get("name") == STATIC_ROW and "max" in row:
                return float(row["max"])
    raise DrawError(f"{config} includes no row {STATIC_ROW} with a max")


# the copy
def tracked_files(root=ROOT):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, text=True)
    names = [name for name in listed.stdout.split("\0") if name]
    if listed.returncode != 0 or not names:
        raise DrawError("git could not list the tracked files")
    return names


def copy_tree(names, folder, root=ROOT):
    """The tracked files as they stand in the work tree, in a fresh folder; returns how many were copied.

    A tracked file deleted from the work tree is left out, as it is from the work tree.
    """
    if folder.exists():
        shutil.rmtree(folder)
    copied = 0
    for name in names:
        source = root / name
        if not source.exists() and not source.is_symlink():
            continue
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)
        copied += 1
    return copied


def drawn_cell(text, cell, seed, sign):
    """A cell file's text with every transistor of the cell at the mismatch run's draw times the sign;
    returns (text, {device: volts})."""
    joined = "\n".join(mismatch.joined_lines(text))
    found = mismatch.subckts(joined)
    mismatch.require(found, [cell])
    transistors = mismatch.devices(found[cell])
    if not transistors:
        raise mismatch.MismatchError(f"{cell} holds no transistor")
    offsets = {name: SIGNS[sign] * volts for name, volts in mismatch.draw(cell, transistors, seed).items()}
    rewritten = joined.replace(found[cell], mismatch.with_offsets(found[cell], offsets, {}), 1)

    # check that every transistor took its offset
    carried = offsets_in(rewritten, cell)
    if set(carried) != set(offsets):
        raise mismatch.MismatchError(f"{cell}: {len(carried)} transistors carry an offset, not {len(offsets)}")
    return rewritten, offsets


def offsets_in(text, cell):
    """delvtrand of every transistor of one cell of a netlist; a transistor without one is an error."""
    found = mismatch.subckts(text)
    mismatch.require(found, [cell])
    carried = {}
    for line in mismatch.joined_lines(found[cell]):
        words = line.split("$", 1)[0].split()
        if not words or words[0][0] not in "Nn":
            continue
        match = DELVTRAND.search(line.split("$", 1)[0])
        if not match:
            raise mismatch.MismatchError(f"{cell} transistor {words[0]} carries no threshold offset")
        carried[words[0]] = float(match[1])
    return carried


def rewrite_cells(folder, seed, sign):
    """Put the draw on every transistor of the mismatch run's cells in the copy; returns {cell: {device: volts}}."""
    drawn = {}
    for cell in cp_mc.DRAWN:
        path = folder / "spice" / f"{cell}.sp"
        if not path.is_file():
            raise mismatch.MismatchError(f"the copy has no {path.relative_to(folder)}")
        text, drawn[cell] = drawn_cell(path.read_text(), cell, seed, sign)
        path.write_text(text)
    return drawn


def check_simulated(cells_text, drawn):
    """Fail unless the netlist that signoff gave the bench carries the draw on every transistor."""
    for cell, offsets in drawn.items():
        carried = offsets_in(cells_text, cell)
        wrong = [name for name, volts in offsets.items()
                 if name not in carried or not math.isclose(carried[name], volts, rel_tol=1e-5, abs_tol=1e-12)]
        if wrong or set(carried) != set(offsets):
            raise DrawError(f"the bench's {cell} does not carry the draw on {', '.join(wrong) or 'every transistor'}")


# the run
def run_bench(folder, corner, signoff="signoff"):
    """signoff sim on the loop bench in the copy, the bench's log shown as it grows;
    returns (exit code, signoff's output, bench folder, CPU seconds in all)."""
    bench_folder = folder / "build" / "signoff" / f"legpll.sim.{BENCH}" / "spec" / BENCH / corner
    follower = subprocess.Popen([sys.executable, str(ROOT / "scripts" / "follow_log.py"),
                                 str(bench_folder / "command.log")])
    environment = os.environ | {"PYTHONPATH": str(folder)}
    try:
        with open(folder / "signoff.txt", "w") as out:
            process = subprocess.Popen([signoff, "sim", sim.CONFIG, BENCH, "--corner", corner], cwd=folder,
                                       stdout=out, stderr=subprocess.STDOUT, env=environment)
            cpu = sim.reap(process)
    except OSError as problem:
        raise DrawError(f"{signoff} can't be started: {problem}") from None
    finally:
        follower.terminate()
        follower.wait()
    return process.returncode, (folder / "signoff.txt").read_text(errors="replace"), bench_folder, cpu


def read_rows(text):
    """{row: (verdict, rest)} of signoff's row lines; none, or one that can't be read, is an error."""
    rows = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("row "):
            continue
        found = ROW.match(line)
        if not found:
            raise DrawError(f"unparsed row line: {line[:100]}")
        if found[1] in rows:
            raise DrawError(f"signoff printed row {found[1]} twice")
        rows[found[1]] = (found[2], found[3] or "")
    if not rows:
        raise DrawError("signoff printed no row")
    return rows


def read_figures(text):
    """The figures that the bench printed last, one 'name = number' a line and ending with cpu_seconds."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    failed = [line for line in lines if line.startswith("bench failed:")]
    if failed:
        raise DrawError(failed[-1])

    # take the block of figure lines at the end of the log
    block = []
    for line in reversed(lines):
        if not FIGURE.match(line):
            break
        block.insert(0, line)
    if not block or not block[-1].startswith("cpu_seconds ="):
        raise DrawError("the bench's log does not end with its figures")
    figures = {}
    for line in block:
        name, value = FIGURE.match(line).groups()
        if name in figures:
            raise DrawError(f"the bench printed {name} twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise DrawError(f"figure {name} is not a number: {value}") from None
        if not math.isfinite(figures[name]):
            raise DrawError(f"figure {name} is {value}")
    missing = [name for name in TAKEN if name not in figures]
    if missing:
        raise DrawError(f"the bench printed no {', '.join(missing)}")
    return figures


def read_run(output, log_text):
    """(figures, rows) of one run; a row left unmeasured or a row at odds with its figure is an error."""
    rows = read_rows(output)
    unmeasured = [f"{name}: {rest}" for name, (verdict, rest) in rows.items() if verdict == "not measured"]
    if unmeasured:
        raise DrawError(f"row {unmeasured[0]}")
    figures = read_figures(log_text)
    for row, figure in CHECKED.items():
        if row not in rows:
            raise DrawError(f"signoff printed no row {row}")
        value = NUMBER.match(rows[row][1])
        if not value or not math.isclose(float(value[0]), figures[figure], rel_tol=1e-5, abs_tol=1e-9):
            raise DrawError(f"row {row} reads '{rows[row][1][:40]}', the bench {figure} = {figures[figure]:g}")
    return figures, rows


# the document
def one_line(text, length=200):
    return " ".join(str(text).split()).replace("|", "/")[:length]


def tree_cell(commit, changed):
    return commit + (f" with {', '.join(changed)} changed" if changed else "")


def verdicts(rows):
    groups = {}
    for name, (verdict, _) in rows.items():
        groups.setdefault(verdict, []).append(name)
    return "; ".join(f"{verdict}: {', '.join(names)}" for verdict, names in groups.items())


def measured_row(seed, sign, corner, figures, rows, tree):
    return (seed, sign, corner, f"{figures['band']:.0f}", f"{figures['settle_vctrl_v']:.4f}",
            f"{figures['static_phase_error_ps']:.2f}", f"{figures['ref_spur_dbc']:.1f}", verdicts(rows),
            f"{figures['cpu_seconds']:.0f}", tree)


def failed_row(seed, sign, corner, reason, tree):
    return (seed, sign, corner, "", "", "", "", "failed: " + one_line(reason), "", tree)


def table_rows(text):
    """The rows of the document's table, as tuples of cells; a document without the table has none."""
    return doctable.table_rows(text, HEADER, DOCUMENT, DrawError)


def merged(rows, new):
    """The rows with new in place of the row of the same seed, sign and corner, or after the others."""
    return doctable.merged(rows, new, 3)


def render(rows, limit):
    misses, failures = [], []
    for row in rows:
        seed, sign, corner = row[:3]
        if row[7].startswith("failed"):
            failures.append(f"- {seed} {sign} at {corner}: {row[7][len('failed: '):]}")
        elif row[5] and float(row[5]) > limit:
            misses.append(f"- {seed} {sign} at {corner}: {row[5]} ps")
    lines = [
        "# Loop runs with one mismatch draw", "",
        "Generated by scripts/loop_draw.py, which `make loop-draw SEED=NAME SIGN=+ CORNER=NAME` runs for one "
        f"seed, sign and corner (for example `{TARGET}`). Each run replaces its own row and keeps the others.", "",
        "Each row is the loop bench (benches/loop.py) on a copy of the tree in which every transistor of bias, "
        "cp_pump and cp_amp carries the threshold offset that the pump's mismatch run draws for it under the named "
        "seed (mc01 to mc32), times the sign. Sign - turns the same draw around. The copy holds the tracked files "
        "as they stood in the work tree, and only its three cells are rewritten, so the product's netlists never "
        "carry an offset. You find the copy, its rewritten cells and the run's logs under "
        f"{OUT}/SEED_plus_CORNER or SEED_minus_CORNER.", "",
        "Every figure comes from the schematic: the loop bench's settling run and ten-cycle run on transistors. "
        "The lock vctrl is the settling run's mean control voltage over its last 20 reference cycles "
        "(settle_vctrl_v), and the band is the one that the logic chose around the fitted model. The loop rows "
        "are signoff's verdicts at the run's corner, stretch rows included. CPU is ngspice's CPU time as the "
        "bench reports it. The tree is the commit at HEAD when the copy was made, with the tracked files that "
        "differed from it.", "",
        *doctable.table_lines(HEADER, rows),
    ]
    lines += ["", "## Misses", "",
              f"A static phase error over {limit:g} ps (row {STATIC_ROW}) is listed here, and the run is kept.", ""]
    lines += misses or ["No run is over the bar."]
    lines += ["", "## Failures", "",
              "A run that failed, or whose output could not be read, is listed here with its reason.", ""]
    lines += failures or ["No run failed."]
    return "\n".join(lines) + "\n"


def record(row, limit, document=None):
    """Write row into the document, keeping every other row."""
    path = document or sim.ROOT / DOCUMENT
    rows = table_rows(path.read_text()) if path.is_file() else []
    path.write_text(render(merged(rows, row), limit))


# one draw from copy to document
def run_draw(seed, sign, corner, signoff):
    began = time.time()
    limit = static_limit()
    names = tracked_files()
    commit, changed = sim.tree_state(names)
    tree = tree_cell(commit, changed)
    folder = sim.ROOT / OUT / folder_name(seed, sign, corner)

    try:
        # copy the tree and put the draw on its cells
        progress(f"copy {len(names)} tracked files of {tree} to {folder.relative_to(sim.ROOT)}")
        copy_tree(names, folder)
        drawn = rewrite_cells(folder, seed, sign)
        for cell, offsets in drawn.items():
            largest = max(offsets, key=lambda name: abs(offsets[name]))
            progress(f"  {cell}: {len(offsets)} transistors, largest {offsets[largest] * 1e3:+.2f} mV on {largest}")

        # run the bench and read it
        progress(f"{signoff} sim {sim.CONFIG} {BENCH} --corner {corner} in the copy, about 20 to 30 minutes")
        code, output, bench_folder, cpu = run_bench(folder, corner, signoff)
        progress(output.rstrip())
        if code not in (0, 1):
            raise DrawError(f"signoff exited with {code}: {one_line(output.strip().splitlines()[-1] if output.strip() else 'no output')}")
        log = bench_folder / "command.log"
        if not log.is_file():
            raise DrawError(f"the run left no {log.relative_to(folder)}")
        figures, rows = read_run(output, log.read_text(errors="replace"))
        check_simulated((bench_folder / "cells.spice").read_text(), drawn)
    except (DrawError, mismatch.MismatchError, OSError) as problem:
        record(failed_row(seed, sign, corner, str(problem), tree), limit)
        progress(f"wrote {DOCUMENT}: {seed} {sign} at {corner} failed, {problem}")
        return 1

    # write the row
    record(measured_row(seed, sign, corner, figures, rows, tree), limit)
    static = figures["static_phase_error_ps"]
    progress(f"wrote {DOCUMENT}: {seed} {sign} at {corner}, band {figures['band']:.0f}, lock vctrl "
             f"{figures['settle_vctrl_v']:.4f} V, static phase error {static:.2f} ps"
             + (f" (over {limit:g} ps)" if static > limit else "")
             + f", spur {figures['ref_spur_dbc']:.1f} dBc, rows {verdicts(rows)}, "
             f"{figures['cpu_seconds']:.0f} s ngspice CPU, {cpu:.0f} s CPU in all, "
             f"{(time.time() - began) / 60:.1f} minutes")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", required=True, help="a seed of the mismatch run, mc01 to mc32")
    parser.add_argument("--sign", required=True, help="+ or -")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args()
    check_seed(args.seed)
    check_sign(args.sign)
    check_corner(args.corner)
    return run_draw(args.seed, args.sign, args.corner, args.signoff)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DrawError, sim.SimError, mismatch.MismatchError, OSError) as problem:
        print(f"loop-draw failed: {problem}")
        sys.exit(1)
