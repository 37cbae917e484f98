"""Supply power by block"""

import re

import numpy as np

from legpll import mismatch

# nodes of each element kind, before its model or value; an X instance's are all its words but the last
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "e": 4, "g": 4, "m": 4, "n": 4}


class PowerError(ValueError):
    """A netlist that can't be split, or a record that can't be averaged."""


def meter_name(instance, node):
    """The zero-volt source that carries an instance's current from the net `node`."""
    return f"v{node}_{instance.lower()}"


def element_nodes(line):
    """The nodes of one netlist element, its title line's name first."""
    code = line.split("$", 1)[0].split()
    if not code:
        return None, []
    name = code[0]
    kind = name[0].lower()
    if kind == "x":
        words = [word for word in code[1:] if "=" not in word]
        if len(words) < 2:
            raise PowerError(f"instance {name} names no nodes and subcircuit")
        return name, words[:-1]
    if kind not in NODE_COUNTS:
        raise PowerError(f"element {name} is of a kind whose nodes are not known here")
    nodes = code[1:1 + NODE_COUNTS[kind]]
    if len(nodes) < NODE_COUNTS[kind]:
        raise PowerError(f"element {name} has fewer than {NODE_COUNTS[kind]} nodes")
    return name, nodes


def meter_supplies(text, cell, meters, supply="vdd"):
    """text with instances of the subcircuit `cell` fed through zero-volt sources, and nothing else changed.

    meters lists (instance, node) pairs. Each named node of that instance moves to a net of its own,
    joined to the original net by a source named meter_name(instance, node), whose current is the
    instance's current from that net. Every element of the cell on the supply net must be metered on
    it, so that the meters add up to the cell's own supply current.
    """
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if len(starts) != 1:
        raise PowerError(f"the netlist holds {len(starts)} subcircuits named {cell}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[index])]
    if not ends:
        raise PowerError(f"subcircuit {cell} has no .ends")
    end = ends[0]

    # the title line and its continuations
    title = start
    while title + 1 < end and lines[title + 1].startswith("+"):
        title += 1
    ports = " ".join(mismatch.joined_lines("\n".join(lines[start:title + 1]))).split()[2:]
    ports = [port for port in ports if "=" not in port]
    if supply not in ports:
        raise PowerError(f"subcircuit {cell} has no {supply} port")

    wanted = {}
    for instance, node in meters:
        wanted.setdefault(instance.lower(), []).append(node)

    # each element of the body, continuations joined, its meters applied
    body = mismatch.joined_lines("\n".join(lines[title + 1:end]))
    found = set()
    rewritten = []
    sources = []
    for line in body:
        if not line.strip() or line.lstrip().startswith("*") or line.lstrip().startswith("."):
            rewritten.append(line)
            continue
        name, nodes = element_nodes(line)
        cuts = wanted.get(name.lower(), [])
        if supply in nodes and supply not in cuts:
            raise PowerError(f"{name} in {cell} is on {supply} without a meter")
        if not cuts:
            rewritten.append(line)
            continue
        if name[0].lower() != "x":
            raise PowerError(f"{name} in {cell} is not a subcircuit instance, so it can't be metered")
        found.add(name.lower())
        code, marker, comment = line.partition("$")
        words = code.split()
        positions = [index for index, word in enumerate(words) if "=" not in word][1:-1]
        for node in cuts:
            places = [index for index in positions if words[index] == node]
            if len(places) != 1:
                raise PowerError(f"{name} in {cell} has {len(places)} ports on {node}, not one")
            words[places[0]] = f"{node}_{name.lower()}"
            sources.append(f"{meter_name(name, node)} {node} {node}_{name.lower()} 0")
        rewritten.append(" ".join(words) + (f" ${comment}" if marker else ""))

    absent = sorted(set(wanted) - found)
    if absent:
        raise PowerError(f"{cell} has no instance {', '.join(absent)} to meter")
    block = ["", "* supply meters, zero volts"] + sources
    return "\n".join(lines[:title + 1] + rewritten + block + lines[end:])


def cycle_average(time, values, start, period, cycles):
    """Mean of each column of values over `cycles` whole periods from `start`, by the trapezoid rule, with
    the ends interpolated; a record that does not cover the window fails."""
    time = np.asarray(time, dtype=float)
    columns = [values] if np.ndim(values[0]) == 0 else list(values)
    columns = [np.asarray(column, dtype=float) for column in columns]
    stop = start + cycles * period
    if cycles < 1 or period <= 0:
        raise PowerError("the window must hold one whole period or more")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise PowerError("the record's time does not rise")
    if start < time[0] or stop > time[-1]:
        raise PowerError(f"the record from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns does not cover "
                         f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    means = []
    for column in columns:
        if column.size != time.size:
            raise PowerError("a column's length differs from the record's time")
        means.append(np.trapezoid(np.interp(grid, time, column), grid) / (stop - start))
    return np.array(means)


def block_powers(currents, vdd, blocks):
    """Power of each block (W) from mean meter currents (A, by meter name) at supply vdd.

    blocks maps a block's name to (meter, sign) pairs, so that a current taken through another block,
    such as the ring's tail current through the V-I stage, can be moved from one to the other. A meter
    that is not in currents fails.
    """
    powers = {}
    for block, terms in blocks.items():
        missing = [meter for meter, _ in terms if meter not in currents]
        if missing:
            raise PowerError(f"no current for {', '.join(missing)} of {block}")
        powers[block] = vdd * sum(sign * currents[meter] for meter, sign in terms)
    return powers
