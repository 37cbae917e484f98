"""Cold start of the logic around the model"""

import collections
import dataclasses
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[1]
TOP = "legpll_logic"
HALF_PERIOD_PS = 1250
STATES = ("BIAS", "PRESET", "BAND", "GAIN", "TRIM", "TRACK", "LOCKED", "CAL_FAIL")
RELEASED = ("TRACK", "LOCKED")
ADDRESS = {"nsel": 0x0, "ctrl": 0x1, "band_override": 0x2, "trim_override": 0x3, "ldsel": 0x4, "target": 0x5,
           "status": 0x6, "codes": 0x7, "count_lo": 0x8, "count_hi": 0x9, "diff_lo": 0xA, "diff_hi": 0xB}
OVERRIDE_ENABLE = 0x80
OUTPUTS = ("hold", "pre", "psel", "band", "trim", "nsel", "calen", "ldsel", "lock", "lol", "cal_fail", "rdata")
PINS = ("hold", "pre", "psel", "band", "trim", "nsel", "calen", "ldsel")
DIVIDE_BASE = 8
BAND_WINDOW = 32
GAIN_WINDOW = 160
RESET_CYCLES = 4
MAX_CYCLES = 3000
EXTRA_CYCLES = 100
SEED = 1
JOBS_VARIABLE = "LEGPLL_COLDSTART_JOBS"


class ColdStartError(RuntimeError):
    pass


@dataclasses.dataclass
class ColdStart:
    """What one cold start of the logic around the model gave.

    counts holds every count window as the logic read it ("windows"), the band search's counts ("band"), and
    the two gain counts in the order taken ("gain") with their taps ("gain_taps", psel codes) and the
    oscillator cycles that each window held before the counter rounded them ("gain_exact").
    """

    n: int
    locked: bool
    lock_time_s: float | None
    band: int
    trim: int
    counts: dict
    cal_fail: bool
    vctrl: float
    cycles: int
    trace: dict
    problems: list


class Harness:
    """legpll_logic and an analog side, stepped together one reference cycle at a time.

    Every cycle checks that each output is known and that hold is high outside TRACK and LOCKED. A miss
    is kept in problems rather than raised, so that a case can report every one.
    """

    def __init__(self, dut, side):
        self.dut = dut
        self.side = side
        self.period = 1 / side.params.fref
        self.pd = 0
        self.address = ADDRESS["status"]
        self.pending = collections.deque()
        self.analog = {"calq": 0, "early": 0, "late": 0}
        self.disturb = None
        self.cycle = 0
        self.lock_cycle = None
        self.outputs = {}
        self.state = "BIAS"
        self.observed = {}
        self.counts = []
        self.window = 0
        self.trace = {"state": [], "hold": [], "vctrl": [], "phase_error_s": []}
        self.problems = []

    async def reset(self, cycles=RESET_CYCLES):
        """Assert reset from power-up, clock it and release it. The analog side is not stepped meanwhile."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk.value = 0
        self.drive_inputs()
        await Timer(HALF_PERIOD_PS, "ps")
        for _ in range(cycles):
            dut.clk.value = 1
            await Timer(HALF_PERIOD_PS, "ps")
            dut.clk.value = 0
            await Timer(HALF_PERIOD_PS, "ps")
        dut.rst_n.value = 1
        await Timer(HALF_PERIOD_PS, "ps")

    def drive_inputs(self):
        dut = self.dut
        if self.pending:
            address, data = self.pending.popleft()
            dut.we.value = 1
            dut.addr.value = address
            dut.wdata.value = data
        else:
            dut.we.value = 0
            dut.addr.value = self.address
            dut.wdata.value = 0
        dut.pd.value = self.pd
        dut.calq.value = self.analog["calq"]
        dut.early.value = self.analog["early"]
        dut.late.value = self.analog["late"]

    def read_outputs(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.problems.append(f"cycle {self.cycle}: {name} is unknown ({value})")
                values[name] = 0
            else:
                values[name] = int(value)
        state = self.dut.seq.state_q.value
        values["state"] = STATES[int(state)] if state.is_resolvable else "BIAS"
        return values

    async def step(self):
        """One reference cycle: inputs, rising edge, outputs, then the analog side over the cycle."""
        dut = self.dut
        calen_before = self.outputs.get("calen", 0)
        pins_before = self.outputs
        self.drive_inputs()
        dut.clk.value = 0
        await Timer(HALF_PERIOD_PS, "ps")
        dut.clk.value = 1
        await Timer(HALF_PERIOD_PS, "ps")
        self.cycle += 1

        # outputs of this cycle
        outputs = self.read_outputs()
        self.outputs = outputs
        self.state = outputs["state"]
        if outputs["state"] not in RELEASED and outputs["hold"] != 1:
            self.problems.append(f"cycle {self.cycle}: hold is low in {outputs['state']}")
        if outputs["lock"] and self.lock_cycle is None:
            self.lock_cycle = self.cycle

        # analog side over this cycle
        pins = {name: outputs[name] for name in PINS}
        pins["pd"] = self.pd
        observed = self.side.cycle(pins)
        if self.disturb is not None:
            observed = self.disturb(self, pins, observed)
        self.observed = observed
        self.analog = {name: int(observed[name]) for name in ("calq", "early", "late")}

        # the count that the logic reads two cycles after calen falls
        if outputs["calen"]:
            self.window += 1
        elif calen_before:
            self.counts.append({"band": pins_before["band"], "tap": pins_before["psel"], "count": self.analog["calq"],
                                "exact": self.side.count_exact, "length": self.window, "cycle": self.cycle})
            self.window = 0

        for name in ("vctrl", "phase_error_s"):
            self.trace[name].append(float(observed[name]))
        self.trace["state"].append(outputs["state"])
        self.trace["hold"].append(outputs["hold"])
        return outputs

    async def run(self, cycles, until=None):
        """Step up to the given cycles, stopping early once until(harness) holds."""
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return True
        return False

    async def write(self, name, value):
        self.pending.append((ADDRESS[name], value))
        await self.step()

    async def read(self, name):
        self.address = ADDRESS[name]
        outputs = await self.step()
        self.address = ADDRESS["status"]
        return outputs["rdata"]

    async def read_count(self, low, high):
        return await self.read(low) | (await self.read(high) << 8)


def settled(harness):
    return harness.outputs.get("lock") == 1 or harness.outputs.get("cal_fail") == 1


async def run_cold_start(harness, n, band_override=None, trim_override=None, trim_target=None,
                         max_cycles=MAX_CYCLES, extra_cycles=EXTRA_CYCLES):
    """Reset, set N and the overrides during BIAS, and run until lock or CAL_FAIL, then a little longer."""
    if n not in (8, 9, 10):
        raise ColdStartError(f"N = {n} is not 8, 9 or 10")
    await harness.reset()

    # registers, all written inside BIAS so that none restarts the sequence
    await harness.write("nsel", n - DIVIDE_BASE)
    if band_override is not None:
        await harness.write("band_override", OVERRIDE_ENABLE | band_override)
    if trim_override is not None:
        await harness.write("trim_override", OVERRIDE_ENABLE | trim_override)
    if trim_target is not None:
        await harness.write("target", trim_target)
    if harness.state != "BIAS":
        raise ColdStartError(f"the register writes ran past BIAS into {harness.state}")

    await harness.run(max_cycles - harness.cycle, until=settled)
    if harness.outputs["lock"]:
        await harness.run(extra_cycles)
    outputs = harness.outputs
    gain = [window for window in harness.counts if window["length"] == GAIN_WINDOW][-2:]
    counts = {"windows": harness.counts,
              "band": [window["count"] for window in harness.counts if window["length"] == BAND_WINDOW],
              "gain": [window["count"] for window in gain], "gain_taps": [window["tap"] for window in gain],
              "gain_exact": [window["exact"] for window in gain]}
    return ColdStart(n=n, locked=bool(outputs["lock"]),
                     lock_time_s=None if harness.lock_cycle is None else harness.lock_cycle * harness.period,
                     band=outputs["band"], trim=outputs["trim"], counts=counts,
                     cal_fail=bool(outputs["cal_fail"]), vctrl=float(harness.observed["vctrl"]),
                     cycles=harness.cycle, trace=harness.trace, problems=harness.problems)


@cocotb.test()
async def coldstart_jobs(dut):
    """Cold starts listed in the jobs file, one after another on the same simulation."""
    from model.analog import AnalogSide
    from model.params import Params

    jobs_file = Path(os.environ[JOBS_VARIABLE])
    jobs = json.loads(jobs_file.read_text())
    results = []
    for index, job in enumerate(jobs):
        params = Params.from_json(job["params"])
        harness = Harness(dut, AnalogSide(params))
        result = await run_cold_start(harness, job["n"], job.get("band_override"), job.get("trim_override"),
                                      job.get("trim_target"), job.get("max_cycles", MAX_CYCLES),
                                      job.get("extra_cycles", EXTRA_CYCLES))
        dut._log.info("cold start %d of %d: N %d, locked %s in %d cycles, band %d, trim %d", index + 1, len(jobs),
                      result.n, result.locked, harness.lock_cycle or 0, result.band, result.trim)
        results.append(dataclasses.asdict(result))
    jobs_file.with_suffix(".results.json").write_text(json.dumps(results))


# the Python side
def default_folder():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "coldstart" if base else ROOT / "build" / "coldstart"


def sources():
    files = sorted((ROOT / "logic").glob("*.sv"))
    if not files:
        raise ColdStartError(f"no SystemVerilog under {ROOT / 'logic'}")
    return files


def runner():
    from cocotb_tools.runner import get_runner

    # The runner hands sys.path to the simulator's Python. The root goes first, so that a script run from
    # benches/ can't shadow the model package with benches/model.py.
    if str(ROOT) in sys.path:
        sys.path.remove(str(ROOT))
    sys.path.insert(0, str(ROOT))
    return get_runner("icarus")


built = set()


def build(folder, parameters=None):
    """Compile the logic for cocotb into folder/sim_build, once a process."""
    folder = Path(folder).resolve()
    key = (folder, tuple(sorted((parameters or {}).items())))
    if key in built:
        return folder / "sim_build"
    try:
        runner().build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim_build", always=True,
                       timescale=("1ps", "1ps"), parameters=parameters or {}, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as problem:
        raise ColdStartError(f"the logic did not build, see {folder / 'build.log'}: {problem}") from None
    built.add(key)
    return folder / "sim_build"


def run_jobs(folder, build_dir, jobs):
    """Run one list of jobs in one simulation and return its results."""
    folder.mkdir(parents=True, exist_ok=True)
    jobs_file = folder / "jobs.json"
    jobs_file.write_text(json.dumps(jobs))
    results_file = jobs_file.with_suffix(".results.json")
    results_file.unlink(missing_ok=True)
    try:
        xml = runner().test(test_module="model.coldstart", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                            testcase="coldstart_jobs", build_dir=build_dir, test_dir=folder,
                            results_xml=str(folder / "results.xml"), extra_env={JOBS_VARIABLE: str(jobs_file)},
                            seed=SEED, log_file=folder / "sim.log")
    except (RuntimeError, SystemExit) as problem:
        raise ColdStartError(f"the cold-start simulation failed, see {folder / 'sim.log'}: {problem}") from None
    from cocotb_tools.runner import get_results

    try:
        total, failed = get_results(xml)
    except RuntimeError as problem:
        raise ColdStartError(f"{xml}: {problem}") from None
    if total != 1 or failed or not results_file.exists():
        raise ColdStartError(f"the cold-start simulation did not finish, see {folder / 'sim.log'}")
    return [ColdStart(**result) for result in json.loads(results_file.read_text())]


def cold_starts(requests, folder=None, workers=1):
    """Cold starts for a list of requests, dicts of cold_start's arguments, in up to `workers` simulations."""
    folder = Path(folder or default_folder())
    build_dir = build(folder)
    jobs = []
    for index, request in enumerate(requests):
        request = dict(request)
        params = request.pop("params")
        path = folder / f"params_{index:03d}.json"
        params.to_json(path)
        jobs.append({"params": str(path), **request})

    workers = max(1, min(workers, len(jobs)))
    shares = [jobs[start::workers] for start in range(workers)]
    with ThreadPoolExecutor(workers) as pool:
        runs = list(pool.map(lambda item: run_jobs(folder / f"run{item[0]}", build_dir, item[1]), enumerate(shares)))

    # back into the order asked
    results = [None] * len(jobs)
    for start, run in enumerate(runs):
        for offset, result in enumerate(run):
            results[start + offset * workers] = result
    return results


def cold_start(params, n, band_override=None, trim_override=None, max_cycles=MAX_CYCLES, trim_target=None,
               folder=None):
    """One cold start: reset, N, optional band and trim overrides, then the whole calibration and lock."""
    request = {"params": params, "n": n, "band_override": band_override, "trim_override": trim_override,
               "trim_target": trim_target, "max_cycles": max_cycles}
    return cold_starts([request], folder)[0]
