"""The floorplan bench's pin reader and edge check"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# load the bench by path, since it imports the flow bench by its bare name
# Restore the path afterwards: with benches/ on it, benches/model.py shadows the model package for every
# test module collected later.
path = list(sys.path)
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("floorplan_bench", ROOT / "benches" / "floorplan.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
sys.path[:] = path

TEXT = (CASES / "floorplan_pins.log").read_text()
DIE = (0, 0, 39978, 39978)


def moved(text, name, box):
    """The pin script's output with one pin's box replaced."""
    lines = [f"legpll pin {name} = {' '.join(map(str, box))}" if line.startswith(f"legpll pin {name} = ")
             else line for line in text.splitlines()]
    return "\n".join(lines)


# reader
def test_placed_pins_read():
    die, pins = bench.parse_pins(TEXT)
    assert die == DIE
    assert len(pins) == 57
    assert pins["clk"] == [(0, 19200, 84, 19224)]


def test_placed_pins_on_their_edges():
    assert bench.misplaced(*bench.parse_pins(TEXT)) == {}


@pytest.mark.parametrize("text", ["", "legpll die = 0 0 10 10\n", TEXT.replace("legpll die", "legpll dye"),
                                  TEXT + "\nlegpll pin clk = 0 19200 84\n", TEXT + "\n" + TEXT.splitlines()[0]])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(bench.flow.BenchError):
        bench.parse_pins(text)


# edges
def test_edges_of_each_side():
    assert bench.edges_touched((0, 100, 84, 124), DIE) == {"west"}
    assert bench.edges_touched((39894, 100, 39978, 124), DIE) == {"east"}
    assert bench.edges_touched((100, 0, 124, 84), DIE) == {"south"}
    assert bench.edges_touched((100, 39894, 124, 39978), DIE) == {"north"}
    assert bench.edges_touched((100, 100, 124, 124), DIE) == set()


def test_clock_on_the_east_edge_is_counted():
    wrong = bench.misplaced(*bench.parse_pins(moved(TEXT, "clk", (39894, 19200, 39978, 19224))))
    assert wrong == {"clk": ["east"]}


def test_control_bit_on_the_north_edge_is_counted():
    wrong = bench.misplaced(*bench.parse_pins(moved(TEXT, "band[2]", (100, 39894, 124, 39978))))
    assert wrong == {"band[2]": ["north"]}


def test_pin_inside_the_die_is_counted():
    wrong = bench.misplaced(*bench.parse_pins(moved(TEXT, "we", (500, 500, 584, 524))))
    assert wrong == {"we": ["inside"]}


def test_unknown_port_fails():
    with pytest.raises(bench.flow.BenchError, match="spare"):
        bench.misplaced(*bench.parse_pins(TEXT + "\nlegpll pin spare = 0 100 84 124\n"))


def test_missing_port_fails():
    text = "\n".join(line for line in TEXT.splitlines() if not line.startswith("legpll pin early "))
    with pytest.raises(bench.flow.BenchError, match="early"):
        bench.misplaced(*bench.parse_pins(text))
