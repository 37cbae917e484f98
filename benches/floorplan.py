"""Floorplan bench: the logic's pins against the edges they must face"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import flow  # noqa: E402  the flow bench's runner

from legpll import sim  # noqa: E402

PIN_SCRIPT = flow.FLOW / "pin_sides.tcl"
PLACED = "3_2_place_iop.odb"

# The register port and status face the PHY's logic to the west, the analog controls and the
# counter and detector inputs face the analog blocks to the east.
SIDES = {
    "west": ("clk", "rst_n", "pd", "we", "addr", "wdata", "rdata", "lock", "lol", "cal_fail"),
    "east": ("hold", "pre", "psel", "band", "trim", "nsel", "calen", "ldsel", "calq", "early", "late"),
}
PORT_SIDE = {port: side for side, ports in SIDES.items() for port in ports}
BOX = r"(-?\d+) (-?\d+) (-?\d+) (-?\d+)"
DIE_LINE = re.compile(rf"^legpll die = {BOX}$")
PIN_LINE = re.compile(rf"^legpll pin (?P<name>\S+) = {BOX}$")


def parse_pins(text):
    """Die box and every pin's boxes ({name: [box]}) from the pin script's lines."""
    die, pins = None, {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("legpll "):
            continue
        found = DIE_LINE.match(line)
        if found:
            if die is not None:
                raise flow.BenchError("the pin script printed the die twice")
            die = tuple(int(value) for value in found.groups())
            continue
        found = PIN_LINE.match(line)
        if not found:
            raise flow.BenchError(f"the pin script printed a line that can't be read: {line}")
        pins.setdefault(found["name"], []).append(tuple(int(value) for value in found.groups()[1:]))
    if die is None:
        raise flow.BenchError("the pin script printed no die")
    if not pins:
        raise flow.BenchError("the pin script printed no pin")
    return die, pins


def edges_touched(box, die):
    """The die edges that a pin's box lies on."""
    x_low, y_low, x_high, y_high = box
    die_x_low, die_y_low, die_x_high, die_y_high = die
    edges = set()
    if x_low == die_x_low:
        edges.add("west")
    if x_high == die_x_high:
        edges.add("east")
    if y_low == die_y_low:
        edges.add("south")
    if y_high == die_y_high:
        edges.add("north")
    return edges


def misplaced(die, pins):
    """Pins whose boxes do not all lie on their port's edge ({name: edges found})."""
    unknown = sorted(name for name in pins if name.split("[")[0] not in PORT_SIDE)
    if unknown:
        raise flow.BenchError(f"no edge is set for port {', '.join(unknown)}")
    absent = sorted(set(PORT_SIDE) - {name.split("[")[0] for name in pins})
    if absent:
        raise flow.BenchError(f"no pin was placed for port {', '.join(absent)}")
    wrong = {}
    for name, boxes in sorted(pins.items()):
        edges = set().union(*(edges_touched(box, die) for box in boxes))
        if edges != {PORT_SIDE[name.split("[")[0]]}:
            wrong[name] = sorted(edges) or ["inside"]
    return wrong


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", "2")),
                        help="threads of the flow's tools")
    arguments = parser.parse_args()
    folder = sim.command_folder("floorplan")
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    started = time.monotonic()

    try:
        home = flow.check_tools()

        # run the stock flow afresh up to the pin placement
        if work.exists():
            shutil.rmtree(work)
        placed = work / "results" / "asap7" / flow.DESIGN / "base" / PLACED
        flow.progress(f"stock flow on {flow.CONFIG.relative_to(flow.ROOT)} up to the pin placement in {work}")
        flow.run_flow(home, work, arguments.cores, folder / "flow.log", str(placed))

        # read every pin's place
        flow.progress("pin script on the placed pins")
        command = flow.flow_command(home, work, arguments.cores, "run", f"RUN_SCRIPT={PIN_SCRIPT}")
        run = subprocess.run(command, capture_output=True, text=True, timeout=flow.REPORT_TIMEOUT_S)
        (folder / "pins.log").write_text(" ".join(command) + "\n" + run.stdout + run.stderr)
        if run.returncode:
            raise flow.BenchError(f"the pin script stopped with status {run.returncode}, see {folder / 'pins.log'}")
        die, pins = parse_pins(run.stdout)
        wrong = misplaced(die, pins)
    except (flow.BenchError, subprocess.TimeoutExpired) as problem:
        flow.progress(f"floorplan bench: {problem}")
        return 1

    # report each side
    for side, ports in SIDES.items():
        count = sum(1 for name in pins if name.split("[")[0] in ports)
        flow.progress(f"  {side}: {count} pins of {', '.join(ports)}")
    for name, edges in wrong.items():
        flow.progress(f"  {name} is on {' and '.join(edges)}, not {PORT_SIDE[name.split('[')[0]]}")
    children = os.times()
    flow.progress(f"CPU {children.children_user + children.children_system:.0f} s, "
                  f"{time.monotonic() - started:.0f} s elapsed")
    print(f"pins = {len(pins)}")
    print(f"pins_off_side = {len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
