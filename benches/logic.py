"""Logic bench: reset test and self-checking cases around the model"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from legpll import sim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "logic"
RESET_BENCH = CASES / "reset_tb.sv"
PARAMS = ROOT / "tests" / "cases" / "model_tt.json"
RESET_CHECKS = 5
RESET_TIMEOUT_S = 120
CASES_MODULE = "logic_cases"


class BenchError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def work_folder():
    return sim.command_folder("logic")


def parse_reset_log(text):
    """Unknown output bits that the reset testbench counted, after all of its checks ran."""
    totals = re.findall(r"(?m)^unknown_bits = (\d+)$", text)
    checks = re.findall(r"(?m)^reset_tb: checks = (\d+)$", text)
    if len(totals) != 1 or len(checks) != 1:
        raise BenchError("the reset test printed no single total of unknown bits")
    if int(checks[0]) != RESET_CHECKS:
        raise BenchError(f"the reset test made {checks[0]} checks, not {RESET_CHECKS}")
    return int(totals[0])


def parse_results(path):
    """Cases and failed cases in a JUnit results file. An error or a skip counts as a failure."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as problem:
        raise BenchError(f"results file {path} can't be read: {problem}") from None
    cases = root.findall(".//testcase")
    if not cases:
        raise BenchError(f"results file {path} holds no test case")
    failed = [case for case in cases if any(child.tag in ("failure", "error", "skipped") for child in case)]
    for case in cases:
        if not case.get("name"):
            raise BenchError(f"results file {path} holds a test case without a name")
    return len(cases), len(failed), [case.get("name") for case in failed]


def reset_test(folder):
    """Compile the logic with the reset testbench in Icarus and count unknown output bits."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    image = folder / "reset_tb.vvp"
    sources = sorted((ROOT / "logic").glob("*.sv"))
    if not sources:
        raise BenchError("no SystemVerilog under logic/")
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *map(str, sources), str(RESET_BENCH)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=RESET_TIMEOUT_S)
    if compiled.returncode:
        raise BenchError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=RESET_TIMEOUT_S)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"vvp failed on the reset test:\n{run.stderr}")
    for line in run.stdout.splitlines():
        if line.startswith("reset_tb: "):
            progress(f"  {line}")
    return parse_reset_log(run.stdout)


def case_bench(folder, params):
    """Build the logic for cocotb and run every case of the cases module around the model."""
    sys.path[:0] = [str(ROOT), str(CASES)]
    from model import coldstart

    results = folder / "cases" / "results.xml"
    results.unlink(missing_ok=True)
    try:
        build_dir = coldstart.build(folder)
        coldstart.runner().test(test_module=CASES_MODULE, hdl_toplevel=coldstart.TOP, hdl_toplevel_lang="verilog",
                                build_dir=build_dir, test_dir=folder / "cases", results_xml=str(results),
                                extra_env={"LEGPLL_LOGIC_PARAMS": str(params)}, seed=coldstart.SEED,
                                log_file=folder / "cases.log")
    except coldstart.ColdStartError as problem:
        raise BenchError(str(problem)) from None
    except (RuntimeError, SystemExit) as problem:
        raise BenchError(f"the cocotb bench did not run to its end, see {folder / 'cases.log'}: {problem}") from None
    return parse_results(results)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=PARAMS, help="parameter set of the model (JSON)")
    arguments = parser.parse_args()
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    try:
        progress("reset test in Icarus")
        unknowns = reset_test(folder)
        print(f"reset_unknowns = {unknowns}", flush=True)

        params = arguments.params.resolve()
        if not params.is_file():
            raise BenchError(f"missing parameter set {params}")
        progress(f"cases around the model on {params}")
        cases, failures, failed = case_bench(folder, params)
    except (BenchError, subprocess.TimeoutExpired) as problem:
        progress(f"logic bench: {problem}")
        return 1

    # cases
    for name in failed:
        progress(f"  failed: {name}")
    progress(f"{cases} cases, {failures} failed, see {folder / 'cases.log'}")
    children = os.times()
    progress(f"CPU {time.process_time() - started + children.children_user + children.children_system:.0f} s")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
