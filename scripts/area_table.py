"""Area of the analog blocks from their devices and of the logic from its flow"""

import argparse
import json
import math
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "pll"

# ASAP7 design rule manual: fin pitch (FIN.S.1), gate pitch (GATE.S.1), drawn gate length (GATE.W.1)
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
GATE_LENGTH_UM = 0.020

# assumed passive densities; the kit has no capacitor or resistor device
CAP_DENSITY_FF_UM2 = 2.0
RES_DENSITY_KOHM_UM2 = 25.0

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SCALED = re.compile(r"^\{([0-9.eE+-]+(?:meg|[fpnumkg])?)\*(cscale|rscale|wl)\}$", re.IGNORECASE)
DIRECTIVES_IGNORED = (".nodeset", ".ic")


class AreaError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def number(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise AreaError(f"not a number: {text}")
    return float(match[1]) * SUFFIX[(match[2] or "").lower()]


def transistor_area_um2(nfin, length_um):
    """Footprint of one FinFET: a fin pitch of spacing above and below, and a dummy gate at each end.
    A long device is a stack of drawn 20 nm gates."""
    gates = math.ceil(length_um / GATE_LENGTH_UM - 1e-6)
    return (nfin + 2) * FIN_PITCH_UM * (gates + 2) * GATE_PITCH_UM


@dataclass
class Totals:
    transistors: int = 0
    fins: int = 0
    device_um2: float = 0.0
    cap_f: float = 0.0
    res_ohm: float = 0.0
    wire_caps: int = 0
    wire_cap_f: float = 0.0
    loads: int = 0
    load_f: float = 0.0

    @property
    def cap_um2(self):
        return self.cap_f * 1e15 / CAP_DENSITY_FF_UM2

    @property
    def res_um2(self):
        return self.res_ohm / 1e3 / RES_DENSITY_KOHM_UM2

    @property
    def area_um2(self):
        return self.device_um2 + self.cap_um2 + self.res_um2

    def add(self, other, times=1):
        for name in ("transistors", "fins", "device_um2", "cap_f", "res_ohm", "wire_caps", "wire_cap_f", "loads",
                     "load_f"):
            setattr(self, name, getattr(self, name) + times * getattr(other, name))


@dataclass
class Subcircuit:
    name: str
    source: str
    own: Totals = field(default_factory=Totals)
    instances: list = field(default_factory=list)


def logical_lines(text, source):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"{source}:{number_} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number_, line.strip()))
    return lines


def parse_value(text, where):
    """A passive's value and what it scales with: cscale, rscale, wl, or nothing."""
    scaled = SCALED.match(text)
    if scaled:
        return number(scaled[1]), scaled[2].lower()
    try:
        return number(text), None
    except AreaError:
        raise AreaError(f"{where}: value {text} is neither a number nor a number times cscale, rscale or wl") from None


def parse_element(line, where, totals):
    """Add one device line to its subcircuit's totals, or return an instance as (name, subcircuit)."""
    tokens = line.split()
    kind = tokens[0][0].upper()
    if kind == "N":
        params = dict(token.lower().split("=", 1) for token in tokens[6:] if "=" in token)
        if len(tokens) < 6 or "l" not in params or "nfin" not in params:
            raise AreaError(f"{where}: transistor without l and nfin: {line}")
        if set(params) - {"l", "nfin"}:
            raise AreaError(f"{where}: transistor parameters {sorted(set(params) - {'l', 'nfin'})} not understood")
        nfin = number(params["nfin"])
        if nfin != int(nfin) or nfin < 1:
            raise AreaError(f"{where}: nfin {params['nfin']} is not a whole number of fins")
        totals.transistors += 1
        totals.fins += int(nfin)
        totals.device_um2 += transistor_area_um2(int(nfin), number(params["l"]) * 1e6)
        return None
    if kind == "C":
        if len(tokens) != 4:
            raise AreaError(f"{where}: capacitor line not understood: {line}")
        value, scale = parse_value(tokens[3], where)
        if scale == "cscale":
            totals.cap_f += value
        elif scale == "wl":
            totals.wire_caps += 1
            totals.wire_cap_f += value
        elif scale is None:
            totals.loads += 1
            totals.load_f += value
        else:
            raise AreaError(f"{where}: a capacitor scaled by {scale}")
        return None
    if kind == "R":
        if len(tokens) != 4:
            raise AreaError(f"{where}: resistor line not understood: {line}")
        value, scale = parse_value(tokens[3], where)
        if scale != "rscale":
            raise AreaError(f"{where}: a resistor that does not carry rscale: {line}")
        totals.res_ohm += value
        return None
    if kind == "X":
        if any("=" in token for token in tokens):
            raise AreaError(f"{where}: instance parameters are not counted: {line}")
        return tokens[0], tokens[-1].lower()
    raise AreaError(f"{where}: element not understood: {line}")


def parse_netlists(paths):
    """Every subcircuit of the given files, by name."""
    subcircuits = {}
    for path in paths:
        current = None
        for line_number, line in logical_lines(Path(path).read_text(), path):
            where = f"{Path(path).name}:{line_number}"
            word = line.split()[0].lower()
            if word == ".subckt":
                if current is not None:
                    raise AreaError(f"{where}: subcircuit inside {current.name}")
                name = line.split()[1].lower()
                if name in subcircuits:
                    raise AreaError(f"{where}: subcircuit {name} defined twice")
                current = Subcircuit(name, Path(path).name)
                subcircuits[name] = current
            elif word == ".ends":
                if current is None:
                    raise AreaError(f"{where}: .ends outside a subcircuit")
                current = None
            elif word in DIRECTIVES_IGNORED:
                continue
            elif word.startswith("."):
                raise AreaError(f"{where}: directive not understood: {line}")
            elif current is None:
                raise AreaError(f"{where}: device outside a subcircuit: {line}")
            else:
                instance = parse_element(line, where, current.own)
                if instance:
                    current.instances.append(instance)
        if current is not None:
            raise AreaError(f"{path}: subcircuit {current.name} has no .ends")
    return subcircuits


def flatten(name, subcircuits, seen=()):
    """Totals of one subcircuit with every instance below it counted."""
    if name not in subcircuits:
        raise AreaError(f"subcircuit {name} is not defined in the netlists")
    if name in seen:
        raise AreaError(f"subcircuit {name} instantiates itself")
    totals = Totals()
    totals.add(subcircuits[name].own)
    for _, child in subcircuits[name].instances:
        totals.add(flatten(child, subcircuits, (*seen, name)))
    return totals


def reached(name, subcircuits):
    names = {name}
    for _, child in subcircuits[name].instances:
        names |= reached(child, subcircuits)
    return names


def block_rows(subcircuits, top=TOP):
    """One row for each block that the top level instantiates, and the top level's own elements."""
    rows = [(instance, child, flatten(child, subcircuits)) for instance, child in subcircuits[top].instances]
    return rows, subcircuits[top].own


def read_flow_record(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise AreaError(f"flow record {path} can't be read: {problem}; run make flow first") from None
    for key in ("commit", "cell_area_um2", "die_area_um2"):
        if key not in record:
            raise AreaError(f"flow record {path} has no {key}")
    return record


def table(rows, top_own, flow, unreached):
    analog = Totals()
    for _, _, totals in rows:
        analog.add(totals)
    analog.add(top_own)
    if top_own.transistors or top_own.cap_f or top_own.res_ohm:
        rows = [*rows, ("(top level)", TOP, top_own)]

    def paragraph(text):
        return textwrap.fill(" ".join(text.split()), width=100)

    lines = [
        "# Area",
        "",
        paragraph(f"""Generated by `scripts/area_table.py` (`make area`, also run by `make flow`) from the SPICE
            netlists in `spice/` and the record of the logic flow bench on commit {flow['commit']}. Do not edit it
            by hand."""),
        "",
        paragraph(f"""Nothing analog is drawn, so each analog block is estimated from its devices. Every FinFET
            counts (nfin + 2) fin pitches of {FIN_PITCH_UM * 1e3:.0f} nm by (g + 2) gate pitches of
            {GATE_PITCH_UM * 1e3:.0f} nm, where g = ceil(L / {GATE_LENGTH_UM * 1e3:.0f} nm). A long device is a
            stack of drawn gates, with a fin pitch of spacing above and below it and a dummy gate at each end.
            The pitches and the single drawn gate length are rules FIN.S.1, GATE.S.1 and GATE.W.1 of the ASAP7
            design rule manual. The rule gives {2 * transistor_area_um2(3, GATE_LENGTH_UM):.4f} um2 for the two
            3-fin devices of the kit's INVx1 cell, which is the size of that cell (3 gate pitches by
            0.27 um)."""),
        "",
        paragraph(f"""ASAP7 has no capacitor or resistor device, so the passives use assumed densities. Capacitors
            are MOM stacks at {CAP_DENSITY_FF_UM2:g} fF/um2. Resistors take {RES_DENSITY_KOHM_UM2:g} kohm/um2,
            which is a film of 500 ohm/square drawn 0.1 um wide on a 0.2 um pitch. Values are taken at
            cscale = rscale = 1. Every instance counts, so the eight band banks and the ten counter flops count
            eight and ten times."""),
        "",
        "| block | subcircuit | transistors | fins | devices (um2) | capacitance (pF) | capacitors (um2) "
        "| resistance (kohm) | resistors (um2) | area (um2) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for instance, child, totals in rows:
        lines.append(f"| {instance} | {child} | {totals.transistors} | {totals.fins} | {totals.device_um2:.2f} "
                     f"| {totals.cap_f * 1e12:.2f} | {totals.cap_um2:.0f} | {totals.res_ohm / 1e3:.1f} "
                     f"| {totals.res_um2:.1f} | {totals.area_um2:.0f} |")
    lines.append(f"| analog total | | {analog.transistors} | {analog.fins} | {analog.device_um2:.2f} "
                 f"| {analog.cap_f * 1e12:.2f} | {analog.cap_um2:.0f} | {analog.res_ohm / 1e3:.1f} "
                 f"| {analog.res_um2:.1f} | {analog.area_um2:.0f} |")
    logic = flow["die_area_um2"]
    lines.append(f"| logic | legpll_logic | | | | | | | | {logic:.0f} |")
    lines.append(f"| **total** | | | | | | | | | **{analog.area_um2 + logic:.0f}** |")
    lines += [
        "",
        paragraph(f"""The logic's area is its die from the stock flow, {logic:.1f} um2, which holds
            {flow['cell_area_um2']:.1f} um2 of standard cells, taps and buffers with its core margin and routing
            space."""),
        "",
        paragraph(f"""Not counted: {analog.wire_caps} wire-load capacitors ({analog.wire_cap_f * 1e15:.1f} fF in all
            at wl = 1), which model the wiring and are not drawn devices, and {analog.loads} fixed loads of
            {analog.load_f * 1e15:.0f} fF in all (the clock-spine stubs at the quadrature outputs), which belong
            to the next stage. No block-level wiring, guard ring or spacing between devices is added."""),
    ]
    if unreached:
        lines += ["", paragraph(f"Subcircuits that the top level does not reach, not counted: "
                                f"{', '.join(sorted(unreached))}.")]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flow", type=Path, default=ROOT / "build" / "flow" / "flow_figures.json",
                        help="record of the logic flow bench")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "area.md")
    arguments = parser.parse_args()

    try:
        paths = sorted((ROOT / "spice").glob("*.sp"))
        if not paths:
            raise AreaError("no netlists under spice/")
        progress(f"reading {len(paths)} netlists")
        subcircuits = parse_netlists(paths)
        if TOP not in subcircuits:
            raise AreaError(f"no subcircuit {TOP}")
        rows, top_own = block_rows(subcircuits)
        unreached = set(subcircuits) - reached(TOP, subcircuits)
        flow = read_flow_record(arguments.flow)
    except AreaError as problem:
        progress(f"area table: {problem}")
        return 1

    text = table(rows, top_own, flow, unreached)
    arguments.out.write_text(text)
    progress(f"written to {arguments.out}")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
