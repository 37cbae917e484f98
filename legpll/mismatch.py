"""Threshold mismatch for the fixed-seed mismatch runs."""

import math
import re
import zlib

import numpy as np

# threshold offset sigma of a one-fin device, scaled by 1/sqrt(nfin)
SIGMA_ONE_FIN = 0.010

SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends\b[^\n]*")
NFIN = re.compile(r"(?i)\bnfin\s*=\s*(\S+)")
DELVTRAND = re.compile(r"(?i)\bdelvtrand\s*=")


class MismatchError(ValueError):
    """A netlist that can't take a draw."""


def seed_names(count):
    """Readable names of the first count seeds."""
    return [f"mc{number:02d}" for number in range(1, count + 1)]


def seed_number(name):
    """The integer seed behind a seed's name."""
    return zlib.crc32(name.encode())


def joined_lines(text):
    """Netlist lines with '+' continuations joined on."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckts(text):
    """Every subcircuit of a netlist: name -> text from .subckt to .ends."""
    found = {match[1]: match[0] for match in SUBCKT.finditer("\n".join(joined_lines(text)))}
    if not found:
        raise MismatchError("the netlist holds no subcircuit")
    return found


def devices(body):
    """(name, nfin) of every transistor of a subcircuit's text, in netlist order."""
    found = []
    for line in joined_lines(body):
        code = line.split("$", 1)[0]
        words = code.split()
        if not words or words[0][0] not in "Nn":
            continue
        match = NFIN.search(code)
        if not match:
            raise MismatchError(f"transistor {words[0]} has no nfin")
        try:
            nfin = int(match[1])
        except ValueError:
            raise MismatchError(f"transistor {words[0]} has nfin={match[1]}, not a whole number") from None
        if nfin < 1:
            raise MismatchError(f"transistor {words[0]} has nfin={nfin}")
        if DELVTRAND.search(line):
            raise MismatchError(f"transistor {words[0]} already carries a threshold offset")
        found.append((words[0], nfin))
    return found


def draw(cell, transistors, seed):
    """Threshold offsets in volts for the transistors of one cell under a named seed.

    Each device has a stream of its own, keyed by the seed, the cell and its name, so a device added
    to a cell leaves every other device's draw as it was.
    """
    offsets = {}
    for name, nfin in transistors:
        key = [seed_number(seed), zlib.crc32(f"{cell}.{name.lower()}".encode())]
        offsets[name] = SIGMA_ONE_FIN / math.sqrt(nfin) * float(np.random.default_rng(key).standard_normal())
    return offsets


def with_offsets(body, offsets, rename):
    """A subcircuit's text with delvtrand on every transistor named in offsets, and the subcircuit
    names in rename (old -> new) replaced in its own title and its instances."""
    lines = []
    for line in joined_lines(body):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in rename:
            line = line.replace(words[1], rename[words[1]], 1)
        elif words and words[0][0] in "Xx":
            code = line.split("$", 1)[0].split()
            named = [index for index, word in enumerate(code) if index and word in rename]
            if named:
                code[named[-1]] = rename[code[named[-1]]]
                line = " ".join(code)
        elif words and words[0] in offsets:
            code, _, comment = line.partition("$")
            line = f"{code.rstrip()} delvtrand={offsets[words[0]]:.6e}" + (f" ${comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines)


def require(found, cells):
    """Fail unless every named cell is among the subcircuits found."""
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise MismatchError(f"the netlist has no subcircuit {', '.join(missing)}")


def instance_counts(found):
    """How often each subcircuit of found is instanced by the others."""
    uses = {name: 0 for name in found}
    for body in found.values():
        for line in joined_lines(body):
            code = line.split("$", 1)[0].split()
            if code and code[0][0] in "Xx":
                for word in code[1:]:
                    if word in uses:
                        uses[word] += 1
    return uses


def variant_netlist(text, offsets, suffix):
    """The subcircuits of text renamed NAME_SUFFIX, with offsets ({cell: {device: volts}}) on their
    transistors.

    Every subcircuit of text is carried along; a cell with offsets that is instanced more than once in
    the set would repeat them, and fails, as does an offset on a transistor that is not there.
    """
    found = subckts(text)
    require(found, offsets)
    uses = instance_counts(found)
    repeated = [cell for cell in offsets if uses[cell] > 1]
    if repeated:
        raise MismatchError(f"{', '.join(repeated)} is instanced more than once and would repeat its offsets")
    for cell, shifts in offsets.items():
        absent = set(shifts) - {name for name, _ in devices(found[cell])}
        if absent:
            raise MismatchError(f"{cell} has no transistor {', '.join(sorted(absent))}")
    rename = {name: f"{name}_{suffix}" for name in found}
    parts = [with_offsets(body, offsets.get(name, {}), rename) for name, body in found.items()]
    return "\n\n".join(parts) + "\n"


def instance_copies(text, parent, cells):
    """The subcircuits of text with every instance of the named cells inside parent pointed at a copy
    of its own, named CELL_INSTANCE; returns (netlist text, copy names in netlist order).

    A draw keyed by the copy's name then differs from instance to instance, while a cell that is not
    named keeps its own name and draw. A named cell that parent never instances fails, as does a copy
    whose name is taken.
    """
    found = subckts(text)
    require(found, [parent, *cells])
    copies, counts, lines = {}, {cell: 0 for cell in cells}, []
    for line in joined_lines(found[parent]):
        code = line.split("$", 1)[0].split()
        named = [index for index, word in enumerate(code) if index and word in found]
        if code and code[0][0] in "Xx" and named and code[named[-1]] in counts:
            cell = code[named[-1]]
            copy = f"{cell}_{code[0].lower()}"
            if copy in found or copy in copies:
                raise MismatchError(f"the copy {copy} of {cell} has a name that is already taken")
            body = with_offsets(found[cell], {}, {cell: copy})
            copies[copy] = re.sub(rf"(?im)^(\.ends\s+){re.escape(cell)}\b", rf"\g<1>{copy}", body)
            counts[cell] += 1
            code[named[-1]] = copy
            line = " ".join(code)
        lines.append(line)
    unused = [cell for cell, count in counts.items() if not count]
    if unused:
        raise MismatchError(f"{parent} holds no instance of {', '.join(unused)}")
    found[parent] = "\n".join(lines)
    return "\n\n".join([*found.values(), *copies.values()]) + "\n", list(copies)


def seeded_netlist(text, cells, seed):
    """The subcircuits of text renamed with the seed's name, and the transistors of those named in
    cells with their draw; returns (netlist text, {cell: {device: offset}})."""
    found = subckts(text)
    require(found, cells)
    drawn = {cell: draw(cell, devices(found[cell]), seed) for cell in cells}
    return variant_netlist(text, drawn, seed), drawn
