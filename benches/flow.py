"""Logic flow bench: the logic through the kit's stock flow"""

import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

from legpll import sim

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
REPORT_SCRIPT = FLOW / "report.tcl"
PICTURE_SCRIPT = FLOW / "layout_png.py"
DESIGN = "legpll_logic"
CORNERS = ("slow", "fast")
POWER_CORNER = "typ"
FLOW_TIMEOUT_S = 40 * 60
REPORT_TIMEOUT_S = 10 * 60
TOOLS = ("make", "openroad", "yosys", "klayout")

# keys that the report script prints
REPORT_KEYS = ("antenna_violations", "routed", "time_unit", "die_area", "cell_area",
               *(f"{corner} {figure}" for corner in (*CORNERS, POWER_CORNER)
                 for figure in ("setup_slack", "hold_slack", "power")))
REPORT_LINE = re.compile(r"^legpll (?P<key>[a-z_ ]+?) = (?P<value>\S+)$")
STAGE_LINE = re.compile(r"^(\d_\d+_\w+)\s+(\d+)\s+(\d+)")

# the flow's own figures, read to check the report script against them
ROUTE_KEYS = ("detailedroute__route__drc_errors",)
FINAL_KEYS = ("finish__timing__setup__ws", "finish__timing__hold__ws", "finish__design__instance__area",
              "finish__power__total")


class BenchError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def work_folder():
    return sim.command_folder("flow")


def parse_report(text):
    """Figures that the report script printed, as numbers, with every key present exactly once."""
    found = {}
    for line in text.splitlines():
        match = REPORT_LINE.match(line.strip())
        if not match:
            continue
        key = match["key"]
        if key not in REPORT_KEYS:
            continue
        if key in found:
            raise BenchError(f"the report printed {key} twice")
        found[key] = match["value"]
    missing = sorted(set(REPORT_KEYS) - set(found))
    if missing:
        raise BenchError(f"the report printed no {', '.join(missing)}")

    figures = {}
    for key, value in found.items():
        if key == "time_unit":
            figures[key] = value
            continue
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"the report's {key} is not a number: {value}") from None
        if not math.isfinite(number):
            raise BenchError(f"the report's {key} is {value}: nothing was timed or measured there")
        figures[key] = number

    if figures["time_unit"] != "ps":
        raise BenchError(f"the report's time unit is {figures['time_unit']}, not ps")
    return figures


def count_drc_markers(path):
    """Markers in an OpenROAD DRC report: one 'violation type' line each, its details indented."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing DRC report {path}")
    markers = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line[0] in " \t":
            continue
        if not line.startswith("violation type:"):
            raise BenchError(f"{path}:{number} is not a DRC marker: {line}")
        markers += 1
    return markers


def read_metrics(path, keys):
    """The named figures of one of the flow's metrics files."""
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise BenchError(f"metrics file {path} can't be read: {problem}") from None
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise BenchError(f"metrics file {path} has no {', '.join(missing)}")
    values = {}
    for key in keys:
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"metrics file {path} gives {key} as {value!r}")
        values[key] = value
    return values


def flow_figures(report, router, final):
    """Row figures and datasheet figures, with the report script checked against the flow's own."""
    if report["routed"] != 1:
        raise BenchError("the final layout has unrouted nets")

    # worst of the slow and fast corners
    setup = min(report[f"{corner} setup_slack"] for corner in CORNERS)
    hold = min(report[f"{corner} hold_slack"] for corner in CORNERS)
    for name, mine, theirs in (("setup", setup, final["finish__timing__setup__ws"]),
                               ("hold", hold, final["finish__timing__hold__ws"])):
        if abs(mine - theirs) > 1:
            raise BenchError(f"worst {name} slack {mine:.2f} ps differs from the flow's own {theirs:.2f} ps")
    if abs(report["cell_area"] - final["finish__design__instance__area"]) > 0.01 * report["cell_area"]:
        raise BenchError(f"cell area {report['cell_area']:.1f} um2 differs from the flow's own "
                         f"{final['finish__design__instance__area']:.1f} um2")

    # the flow's own power figure is that of its last corner
    last = report[f"{CORNERS[-1]} power"]
    if abs(last - final["finish__power__total"]) > 0.01 * abs(last):
        raise BenchError(f"{CORNERS[-1]} power {last:.4g} W differs from the flow's own "
                         f"{final['finish__power__total']:.4g} W")

    violations = router["detailedroute__route__drc_errors"] + report["antenna_violations"]
    return {
        "route_violations": int(violations),
        "setup_slack_ps": round(setup, 2),
        "hold_slack_ps": round(hold, 2),
        "cell_area_um2": round(report["cell_area"], 1),
        "die_area_um2": round(report["die_area"], 1),
        "power_uw": round(report[f"{POWER_CORNER} power"] * 1e6, 1),
    }


def check_tools():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not name the stock flow")
    return Path(home)


def flow_command(home, work, cores, *targets):
    return ["make", "--no-print-directory", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={cores}", *targets]


def run_flow(home, work, cores, log, *targets):
    """The stock flow, whole or up to the given targets, its console into a log, each stage named as it
    ends."""
    # Yosys's abc can hang under a long TMPDIR, so the flow gets a short one
    environment = dict(os.environ, TMPDIR="/tmp")
    command = flow_command(home, work, cores, *targets)
    with open(log, "w") as output:
        output.write(" ".join(command) + "\n")
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=environment, start_new_session=True)
        expired = threading.Event()

        def expire():
            expired.set()
            os.killpg(process.pid, signal.SIGKILL)

        watchdog = threading.Timer(FLOW_TIMEOUT_S, expire)
        watchdog.start()
        try:
            for line in process.stdout:
                output.write(line)
                stage = STAGE_LINE.match(line)
                if stage:
                    progress(f"  {stage[1]} done, {stage[2]} s")
            status = process.wait()
        finally:
            watchdog.cancel()
    if expired.is_set():
        raise BenchError(f"the flow ran over {FLOW_TIMEOUT_S} s, see {log}")
    if status:
        raise BenchError(f"the flow stopped with status {status}, see {log}")


def run_report(home, work, cores, log, recheck=False):
    """The report script on the final layout, with the typical corner added for power."""
    command = flow_command(home, work, cores, "run", f"RUN_SCRIPT={REPORT_SCRIPT}",
                           f"CORNERS={' '.join(CORNERS)} {POWER_CORNER}",
                           f"{POWER_CORNER.upper()}_LIB_FILES=$(TC_NLDM_LIB_FILES)", f"LEGPLL_RECHECK={int(recheck)}")
    run = subprocess.run(command, capture_output=True, text=True, timeout=REPORT_TIMEOUT_S)
    log.write_text(" ".join(command) + "\n" + run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"the report script stopped with status {run.returncode}, see {log}")
    return run.stdout


def draw_layout(gds, picture):
    python = os.environ.get("PYTHON_EXE") or sys.executable
    run = subprocess.run([python, str(PICTURE_SCRIPT), str(gds), str(picture)], capture_output=True, text=True,
                         timeout=REPORT_TIMEOUT_S)
    if run.returncode:
        raise BenchError(f"the layout picture failed:\n{run.stderr}")
    progress(f"  {run.stderr.strip()}")


def commit():
    """The commit of the run, marked dirty where the logic, the flow or this bench differ from it."""
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode:
        return "unknown"
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "logic", "flow",
                              "benches/flow.py"], capture_output=True, text=True)
    return head.stdout.strip() + ("-dirty" if changed.returncode or changed.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", "2")),
                        help="threads of the flow's tools")
    parser.add_argument("--recheck", action="store_true",
                        help="also run OpenROAD's standalone DRC checker on the final layout and count its markers")
    arguments = parser.parse_args()
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    started = time.monotonic()

    try:
        home = check_tools()

        # run the flow afresh
        if work.exists():
            shutil.rmtree(work)
        progress(f"stock flow on {CONFIG.relative_to(ROOT)} in {work}, {arguments.cores} threads")
        run_flow(home, work, arguments.cores, folder / "flow.log")

        # read the flow's own reports
        logs = work / "logs" / "asap7" / DESIGN / "base"
        reports = work / "reports" / "asap7" / DESIGN / "base"
        results = work / "results" / "asap7" / DESIGN / "base"
        router = read_metrics(logs / "5_2_route.json", ROUTE_KEYS)
        if count_drc_markers(reports / "5_route_drc.rpt") != router["detailedroute__route__drc_errors"]:
            raise BenchError("the router's DRC report and its metrics disagree")
        final = read_metrics(logs / "6_report.json", FINAL_KEYS)

        # time every corner and measure the final layout
        progress("report script on the final layout")
        report = parse_report(run_report(home, work, arguments.cores, folder / "report.log", arguments.recheck))
        rechecked = count_drc_markers(reports / "6_final_drc.rpt") if arguments.recheck else None
        figures = flow_figures(report, router, final)

        progress("layout picture")
        draw_layout(results / "6_final.gds", folder / "layout.png")
    except (BenchError, subprocess.TimeoutExpired) as problem:
        progress(f"flow bench: {problem}")
        return 1

    # corners
    for corner in (*CORNERS, POWER_CORNER):
        progress(f"  {corner}: setup {report[f'{corner} setup_slack']:.1f} ps, "
                 f"hold {report[f'{corner} hold_slack']:.1f} ps, "
                 f"power {report[f'{corner} power'] * 1e6:.1f} uW")
    progress(f"  router's violations {router['detailedroute__route__drc_errors']}, "
             f"antenna violations {report['antenna_violations']:.0f}")
    if rechecked is not None:
        progress(f"  markers of the standalone checker on the final layout {rechecked}")

    children = os.times()
    cpu = children.children_user + children.children_system
    progress(f"CPU {cpu:.0f} s, {time.monotonic() - started:.0f} s elapsed")
    record = {"commit": commit(), "cpu_s": round(cpu), **figures}
    if rechecked is not None:
        record["drc_recheck_markers"] = rechecked
    (folder / "flow_figures.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
