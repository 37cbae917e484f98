"""Behavioural loop script: its oscillator on a stated band table"""

import dataclasses
import os
import subprocess
import sys

import pytest

from benches import loop_behavioural
from legpll import sim
from model.params import Params

TYPICAL = sim.ROOT / "tests/cases/model_tt.json"

# band b runs at 2.6 GHz x 1.04^b at half the supply, with a relative gain of 0.8 /V, so the cubics
# through the table are exact
CONTROL = [step / 14 * 0.7 for step in range(5, 10)]


def stated_frequency(band, vctrl):
    return 2.6e9 * 1.04 ** band * (1 + 0.8 * (vctrl - 0.35))


def stated_params():
    table = [[stated_frequency(band, vctrl) for vctrl in CONTROL] for band in range(16)]
    return dataclasses.replace(Params.from_json(TYPICAL), band_control=CONTROL, band_table=table)


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "SLOT_DIR", tmp_path / "slots")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return sim.local_corner("tt", tmp_path / "tt")


def test_oscillator_runs_the_stated_band_curves(corner):
    loop = loop_behavioural.BehaviouralLoop(corner, stated_params())
    # two levels of one band, a slow band, and a level below the table, where the curve runs straight on
    for band, vctrl in ((12, 0.30), (12, 0.40), (3, 0.40), (7, 0.20)):
        expected = stated_frequency(band, vctrl)
        print(f"band {band} at {vctrl} V, expecting {expected / 1e9:.4f} GHz")
        assert loop.frequency(band, vctrl) == pytest.approx(expected, rel=1e-5)


def test_oscillator_without_curves_fails(corner):
    print("the behavioural oscillator with no band curves set must not run")
    with pytest.raises(sim.SimError):
        loop_behavioural.bench.Loop(corner, behavioural=True).frequency(12, 0.35)


def test_curve_params_name_every_band():
    lines = loop_behavioural.curve_params(stated_params()).splitlines()
    assert lines[0] == f".param vco_low={CONTROL[0]:.9g} vco_high={CONTROL[-1]:.9g}"
    assert len(lines) == 17
    assert lines[16].startswith(".param vco_k3_15=")
    print("band 15 at half the supply is the sum of its terms, in GHz")
    terms = dict(term.split("=") for term in lines[16].split()[1:])
    value = sum(float(terms[f"vco_k{power}_15"]) * 0.35 ** power for power in range(4))
    assert value == pytest.approx(stated_frequency(15, 0.35) / 1e9, rel=1e-9)


def test_script_starts_from_its_own_folder():
    print("run from benches/, where benches/model.py would shadow the model package")
    environ = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    result = subprocess.run([sys.executable, "benches/loop_behavioural.py", "--help"], cwd=sim.ROOT,
                            env=environ, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "behavioural blocks" in result.stdout
