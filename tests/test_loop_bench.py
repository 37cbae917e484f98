"""The loop bench's filter values against the filter's netlist."""

import re
import sys

import pytest

from legpll import sim

sys.path.insert(0, str(sim.ROOT / "benches"))
import loop  # noqa: E402

UNITS = {"k": 1e3, "p": 1e-12, "f": 1e-15}


def netlist_value(name):
    text = (sim.ROOT / "spice/lpf.sp").read_text()
    match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{([\d.]+)([kpf])\*", text)
    assert match, f"{name} not found in the filter"
    return float(match[1]) * UNITS[match[2]]


def test_loop_bench_uses_the_filter_values():
    assert loop.R == pytest.approx(netlist_value("Rzero"))
    assert loop.C1 == pytest.approx(netlist_value("Cmain"))
    assert loop.C2 == pytest.approx(netlist_value("Cripple"))


def test_code_params_are_bits_lsb_first():
    assert loop.code_params("band", 5, 4) == {"band0": 1, "band1": 0, "band2": 1, "band3": 0}
    assert loop.code_params("trim", 12, 4) == {"trim0": 0, "trim1": 0, "trim2": 1, "trim3": 1}
