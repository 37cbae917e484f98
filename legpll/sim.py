"""Bench runs through ngspice."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# log lines that void a run
FATAL = re.compile(r"(?im)^.*\b(error|aborted|timestep too small|singular matrix|"
                   r"no such|cannot|could not|unknown subckt|not found|fatal)\b.*$")
BENIGN = re.compile(r"(?i)unrecognized parameter|unrecognised parameter|version|coremod|capmod|nseg|"
                    r"warning|measure.*failed")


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
RETRIES = ("", ".options trtol=1", ".options trtol=1 chgtol=1e-16")


def run(corner, deck, name, params=None, outputs=(), extra=""):
    """Run a deck in the corner's folder as NAME.sp; returns the log text (run.cpu_seconds: its CPU time).

    The deck includes header.spice and cells.spice, which signoff writes into the folder.
    Every file in outputs must be written by the run. A run that stops with "timestep too small"
    is run again with the tighter step controls of RETRIES.
    """
    run.cpu_seconds = 0.0
    for attempt, options in enumerate(RETRIES):
        try:
            return _run_once(corner, deck, name, params, outputs, "\n".join(filter(None, [options, extra])))
        except SimError as problem:
            if "timestep too small" not in str(problem).lower() or attempt == len(RETRIES) - 1:
                raise
            print(f"{name}: timestep too small, again with '{RETRIES[attempt + 1]}'", file=sys.stderr)


def _run_once(corner, deck, name, params, outputs, extra):
    folder = corner.folder
    for link, target in (("header.spice", corner.header), ("cells.spice", corner.netlist)):
        if not (folder / link).exists():
            (folder / link).symlink_to(target)
    path = folder / f"{name}.sp"
    path.write_text(deck_text(deck, params, extra))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    before = os.times()
    began = time.time()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    after = os.times()
    spent = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    run.cpu_seconds += spent
    print(f"{name}: ngspice {time.time() - began:.1f} s wall, {spent:.1f} s CPU at {corner.name}", file=sys.stderr)
    problems = fatal_lines(log)
    if done.returncode != 0 or problems:
        raise SimError(f"{name} at {corner.name} failed (exit {done.returncode}): "
                       f"{problems[0] if problems else log[-300:]}")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise SimError(f"{name} at {corner.name} wrote no {output}")
    return log


def fatal_lines(log):
    """The log lines that void a run."""
    return [match[0].strip() for match in FATAL.finditer(log) if not BENIGN.search(match[0])]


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


def report(figures):
    """Print figures as signoff reads them: one 'name = number' a line."""
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise SimError(f"figure {name} has no value")
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(measure):
    """Run a bench's measure(corner) -> figures, and exit non-zero on any failure."""
    try:
        corner = Corner()
        print(f"bench at {corner}", file=sys.stderr)
        report(measure(corner))
    except (SimError, ValueError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        sys.exit(1)


def local_corner(name, folder):
    """A corner set up as signoff would, for runs made outside it (make targets); the netlist is left empty."""
    import tomllib

    limits = tomllib.loads((ROOT / "signoff/legpll.limits.toml").read_text())
    found = [corner for corner in limits["corner"] if corner["name"] == name]
    if not found:
        raise SimError(f"no corner {name} in the limits")
    corner = found[0]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = {"tt": "TT", "ss": "SS", "ff": "FF"}[corner["process"]]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* {name}", f".include {pdk}/asap7/models/ngspice/7nm_{models}.pm", ".option seed=1 method=trap reltol=1e-4",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text("* no cells\n")
    (folder / ".spiceinit").write_text(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n"
                                       f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    environ = {f"SIGNOFF_{key.upper()}": str(value) for key, value in corner["params"].items()}
    environ |= {"SIGNOFF_CORNER": name, "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"]),
                "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                "SIGNOFF_DIR": str(folder)}
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return Corner(environ)
