"""Bench runs through ngspice."""

import contextlib
import copy
import fcntl
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/legpll.toml"

# log lines that void a run
FATAL = re.compile(r"(?im)^.*\b(error|aborted|timestep too small|singular matrix|"
                   r"no such|cannot|could not|unknown subckt|not found|fatal)\b.*$")
BENIGN = re.compile(r"(?i)unrecognized parameter|unrecognised parameter|version|coremod|capmod|nseg|"
                    r"warning|measure.*failed")
# ngspice only warns of an initial condition on a node that is not there, and starts the node at zero
MISSING_NODE = re.compile(r"(?im)^.*\bIC on non-existent node\b.*$")


def command_folder(name):
    """The run folder of a bench that simulates no corner: signoff's, or build/NAME when run by hand."""
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) if base else ROOT / "build" / name


class SimError(RuntimeError):
    """A simulation that did not give a usable result."""


class Corner:
    """The corner that signoff set for this run."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.rscale = float(environ["SIGNOFF_RSCALE"])
            self.cscale = float(environ["SIGNOFF_CSCALE"])
            self.wl = float(environ["SIGNOFF_WL"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimError(f"not run by signoff: {missing.args[0]} is not set") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimError(f"{path} is missing")

    def __str__(self):
        return f"{self.name} ({self.vdd:g} V, {self.temp:g} C)"

    def part(self, name):
        """The same corner with a folder of its own under this one's, for runs made beside others."""
        other = copy.copy(self)
        other.folder = self.folder / name
        other.folder.mkdir(parents=True, exist_ok=True)
        return other


def deck_text(deck, params=None, extra=""):
    """A bench deck with its .param defaults replaced and extra lines added before .end."""
    inline = "\n" in str(deck)
    text = str(deck) if inline else (ROOT / deck).read_text()
    label = text.split("\n", 1)[0] if inline else str(deck)
    lines = text.split("\n")
    for name, value in (params or {}).items():
        pattern = re.compile(rf"(?i)(\s{re.escape(name)}\s*=\s*)[^\s]+")
        for number, line in enumerate(lines):
            if line.lower().startswith(".param") and pattern.search(line):
                lines[number] = pattern.sub(lambda match: f"{match[1]}{value}", line, count=1)
                break
        else:
            raise SimError(f"{label} has no .param {name} to set")
    text = "\n".join(lines)
    if extra:
        text = re.sub(r"(?im)^\.end\s*$", extra.rstrip() + "\n.end", text)
    return text


# tighter step control for a retry: trap on the compact models can step into a state that evaluates
# to NaN, which shows as "timestep too small" at a node that is not moving
# Gear comes before the tightest charge tolerance, which takes about five times the CPU. The node that
# ngspice names in a stall is the first in the netlist that the NaN reaches, not where it arose.
RETRIES = ("", ".options trtol=1", ".options method=gear", ".options trtol=1 chgtol=1e-16")

# CPU seconds of every ngspice run in this process, and of the calling thread's last run()
cpu_total = 0.0
_cpu_lock = threading.Lock()
_thread = threading.local()


def last_cpu():
    """CPU seconds of the calling thread's last run(), retries included."""
    return getattr(_thread, "cpu_seconds", 0.0)


def last_options():
    """The step controls with which the calling thread's last with_retries() call succeeded."""
    return getattr(_thread, "options", "")


def run(corner, deck, name, params=None, outputs=(), extra="", retries=RETRIES):
    """Run a deck in the corner's folder as NAME.sp; returns the log text (last_cpu(): its CPU time,
    retries included; cpu_total: the sum over the process).

    The deck includes header.spice and cells.spice, which signoff writes into the folder.
    Every file in outputs must be written by the run. A run that stops with "timestep too small"
    is run again with the tighter step controls of retries, which follow extra in the deck.
    """
    _thread.cpu_seconds = 0.0
    return with_retries(name, lambda options: _run_once(corner, deck, name, params, outputs,
                                                        "\n".join(filter(None, [extra, options]))), retries)


def with_retries(name, attempt, retries=RETRIES):
    """attempt(options) with each set of step controls in turn, for as long as it stops with "timestep too small"."""
    for number, options in enumerate(retries):
        try:
            result = attempt(options)
            _thread.options = options
            return result
        except SimError as problem:
            if "timestep too small" not in str(problem).lower() or number == len(retries) - 1:
                raise
            print(f"{name}: timestep too small, again with '{retries[number + 1]}'", file=sys.stderr)


def link_inputs(corner):
    """Link the header and cells that signoff wrote into the corner's folder, where a deck includes them."""
    for link, target in (("header.spice", corner.header), ("cells.spice", corner.netlist)):
        if not (corner.folder / link).exists():
            (corner.folder / link).symlink_to(target)


# At most one ngspice a core on the machine, counted across every bench process that signoff runs side
# by side and the planted-fault copies: more would share the cores and each run would take more CPU.
SLOTS = os.cpu_count() or 1
SLOT_DIR = Path(tempfile.gettempdir()) / f"legpll-ngspice-slots-{os.getuid()}"
SLOT_POLL = 0.2


@contextlib.contextmanager
def core_slot():
    """Hold one of SLOTS lock files in SLOT_DIR while a run goes; wait while every one is held.

    A lock held by a process that ends is freed with it.
    """
    SLOT_DIR.mkdir(exist_ok=True)
    while True:
        for index in range(SLOTS):
            handle = open(SLOT_DIR / f"slot{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL)


def reap(process, timeout=None):
    """Wait for a child and return the CPU seconds of its own resource usage, added to cpu_total.

    os.wait4 reads the usage of that child alone, so runs made side by side in other threads don't
    count twice. A child still running after timeout seconds raises subprocess.TimeoutExpired.
    """
    global cpu_total
    deadline = None if timeout is None else time.time() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, 0 if deadline is None else os.WNOHANG)
        if pid:
            break
        if time.time() > deadline:
            raise subprocess.TimeoutExpired(process.args, timeout)
        time.sleep(0.05)
    process.returncode = os.waitstatus_to_exitcode(status)
    spent = usage.ru_utime + usage.ru_stime
    with _cpu_lock:
        cpu_total += spent
    return spent


def _run_once(corner, deck, name, params, outputs, extra):
    folder = corner.folder
    link_inputs(corner)
    path = folder / f"{name}.sp"
    path.write_text(deck_text(deck, params, extra))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with core_slot(), open(folder / f"{name}.log", "w") as log_file:
        began = time.time()
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        spent = reap(process)
    log = (folder / f"{name}.log").read_text(errors="replace")
    _thread.cpu_seconds = last_cpu() + spent
    print(f"{name}: ngspice {time.time() - began:.1f} s wall, {spent:.1f} s CPU at {corner.name}", file=sys.stderr)
    problems = fatal_lines(log)
    if process.returncode != 0 or problems:
        raise SimError(f"{name} at {corner.name} failed (exit {process.returncode}): "
                       f"{problems[0] if problems else log[-300:]}")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise SimError(f"{name} at {corner.name} wrote no {output}")
    return log


def fatal_lines(log):
    """The log lines that void a run."""
    return ([match[0].strip() for match in FATAL.finditer(log) if not BENIGN.search(match[0])] +
            [match[0].strip() for match in MISSING_NODE.finditer(log)])


def read_columns(path):
    """A wrdata file as one array a vector: [x0, y0, y1, ...]; the repeated x columns are dropped."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise SimError(f"{path} can't be read: {problem}") from None
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise SimError(f"{path} is empty or holds a value that is not a number")
    if data.shape[1] % 2:
        raise SimError(f"{path} has {data.shape[1]} columns, not pairs of x and y")
    return [data[:, 0]] + [data[:, column] for column in range(1, data.shape[1], 2)]


def read_node_voltages(path):
    """The node voltages that a run's wrnodev wrote, as (node, value text) pairs in file order."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise SimError(f"{path} can't be read: {problem}") from None
    pairs = []
    for match in re.finditer(r"(?m)^\.ic v\(([^)]+)\) = (\S+)$", text):
        node, value = match[1], match[2]
        try:
            volts = float(value)
        except ValueError:
            raise SimError(f"{path} holds a value that can't be read for {node}: {value}") from None
        if not np.isfinite(volts):
            raise SimError(f"{path} holds a value that is not a number for {node}")
        pairs.append((node, value))
    return pairs


def report(figures):
    """Print figures as signoff reads them: one 'name = number' a line."""
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise SimError(f"figure {name} has no value")
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def read_figures(log):
    """The figures that a bench printed into its command log, the last of each name, as numbers."""
    text = Path(log).read_text()
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def main(measure):
    """Run a bench's measure(corner) -> figures, and exit non-zero on any failure.

    The figures end with cpu_seconds, the ngspice CPU time of the whole bench, in place of any
    cpu_seconds figure that measure returned.
    """
    try:
        corner = Corner()
        print(f"bench at {corner}", file=sys.stderr)
        figures = dict(measure(corner))
        figures.pop("cpu_seconds", None)
        figures["cpu_seconds"] = cpu_total
        report(figures)
    except (SimError, ValueError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        sys.exit(1)


def substitute(value, variables):
    """A corner parameter with the configuration's $name variables filled in, as a number."""
    text = str(value)
    for name in re.findall(r"\$(\w+)", text):
        if name not in variables:
            raise SimError(f"${name} is not in the configuration's [vars]")
        text = text.replace(f"${name}", str(variables[name]))
    try:
        return float(text)
    except ValueError:
        raise SimError(f"corner parameter '{value}' is not a number") from None


def configuration(config=CONFIG):
    """A sign-off configuration's settings and the corners of the limits files that it includes."""
    import tomllib

    settings = tomllib.loads((ROOT / config).read_text())
    includes = settings.get("include", [])
    corners = []
    for include in [includes] if isinstance(includes, str) else includes:
        corners += tomllib.loads((ROOT / include).read_text()).get("corner", [])
    return settings, corners


def bench_setup(bench, config=CONFIG):
    """The corner names of a configuration and the leaf blocks that one of its benches names."""
    settings, corners = configuration(config)
    benches = [entry for entry in settings.get("bench", []) if entry.get("name") == bench]
    if not corners or not benches or not benches[0].get("cell"):
        raise SimError(f"{config} names no corners or no cells of the {bench} bench")
    return [corner["name"] for corner in corners], list(benches[0]["cell"])


def commit_label():
    """The commit of the tree a run is made in, for the record of the run; a copy outside git or a git that
    can't tell gives a label that says so rather than an error, since planted-fault copies run the benches."""
    try:
        head, changed = tree_state([], untracked=False)
    except (OSError, SimError):
        return "a tree outside git"
    return f"commit {head} with changes" if changed else f"commit {head}"


def tree_state(paths, untracked=True):
    """The commit at HEAD and which of the paths (all, if none is named) differ from it, untracked files
    among them unless untracked is false; a git that can't tell is an error."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    options = [] if untracked else ["--untracked-files=no"]
    status = subprocess.run(["git", "status", "--porcelain", *options, "--", *paths], cwd=ROOT,
                            capture_output=True, text=True)
    if commit.returncode != 0 or status.returncode != 0 or not commit.stdout.strip():
        raise SimError("git could not name the commit or the changed files")
    return commit.stdout.strip(), sorted(line[3:] for line in status.stdout.splitlines() if line.strip())


def local_corner(name, folder, wl=None, config=CONFIG, cells=(), temp=None, vdd=None):
    """A corner set up as signoff would, for runs made outside it (make targets).

    The options and variables come from the sign-off configuration, the corner from the limits file
    that it includes. wl, when given, stands in for the configuration's wl, and temp (C) and vdd (V)
    for the named corner's. The netlist holds the named leaf blocks of spice/, and is left empty when
    none is named.
    """
    # read the configuration and its limits
    settings, corners = configuration(config)
    variables = dict(settings.get("vars", {}))
    if wl is not None:
        variables["wl"] = str(wl)
    found = [corner for corner in corners if corner["name"] == name]
    if not found:
        raise SimError(f"no corner {name} in the limits that {config} includes")
    corner = dict(found[0])
    params = {key: substitute(value, variables) for key, value in corner.get("params", {}).items()}
    for key, value in (("temp", temp), ("vdd", vdd)):
        if value is not None:
            corner[key] = substitute(value, variables)

    # write the header and the simulator start-up file
    spice = settings.get("spice", {})
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = {"tt": "TT", "ss": "SS", "ff": "FF"}[corner["process"]]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* {name}", f".include {pdk}/asap7/models/ngspice/7nm_{models}.pm"]
    lines += [f".include {ROOT / include}" for include in spice.get("include", [])]
    lines += [f".option seed=1 {spice.get('options', '')}".rstrip(), f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value:g}" for key, value in params.items()]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in cells)
                                        or "* no cells\n")
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]
    init += [f"osdi {ROOT / osdi}" for osdi in spice.get("osdi", [])]
    init += list(spice.get("init", [])) + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    # set the environment that signoff would
    environ = {f"SIGNOFF_{key.upper()}": f"{value:g}" for key, value in params.items()}
    environ |= {"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": corner["process"], "SIGNOFF_VDD": str(corner["vdd"]),
                "SIGNOFF_TEMP": str(corner["temp"]), "SIGNOFF_SEED": "1",
                "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                "SIGNOFF_DIR": str(folder)}
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return Corner(environ)
