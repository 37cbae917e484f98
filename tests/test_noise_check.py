"""Tests of the noise cross-check's measurement"""

import json
import math
import sys

import numpy as np
import pytest

from legpll import sim

sys.path.insert(0, str(sim.ROOT / "scripts"))
import noise_check  # noqa: E402

PERIOD = 312.5e-12
STEP = 1e-30


def walk_crossings(step_variance, cycles, seed, white=0.0, drift=0.0, classes=8):
    """Crossings of eight edges that share a random walk, each with white timing noise of its own and a slow drift."""
    rng = np.random.default_rng(seed)
    walk = np.cumsum(rng.normal(0, math.sqrt(step_variance), cycles))
    position = np.arange(cycles) / cycles
    result = []
    for edge in range(classes):
        times = 20e-9 + edge * PERIOD / classes + np.arange(cycles) * PERIOD + walk + drift * position ** 2
        result.append(times + rng.normal(0, math.sqrt(white), cycles))
    return result


def small_record(gamma=1.5e13):
    return {"period": PERIOD, "hertz_per_amp": 2e12, "node_gamma": [gamma] * 32, "tail_gamma": [1.3e13] * 32,
            "node_shifts": [index / 8 for index in range(8)], "device_frequency": 1e6}


# accumulated jitter
def test_slope_of_a_known_random_walk():
    jitter = noise_check.accumulated_jitter(walk_crossings(STEP, 1100, seed=1))
    assert abs(jitter["slope"] - STEP) < 3 * jitter["spread"]
    assert 0.05 * STEP < jitter["spread"] < 0.3 * STEP
    assert jitter["count"] == 1100


def test_slope_beside_white_timing_noise_and_drift():
    jitter = noise_check.accumulated_jitter(walk_crossings(STEP, 1100, seed=2, white=4 * STEP, drift=5e-12))
    assert abs(jitter["slope"] - STEP) < 3 * jitter["spread"]
    assert jitter["white"] == pytest.approx(4 * STEP / 8, rel=0.5)


def test_spread_matches_the_scatter_over_seeds():
    fits = [noise_check.accumulated_jitter(walk_crossings(STEP, 400, seed=seed), repeats=100) for seed in range(12)]
    scatter = np.std([fit["slope"] for fit in fits])
    spread = np.mean([fit["spread"] for fit in fits])
    assert 0.5 < scatter / spread < 2
    assert abs(np.mean([fit["slope"] for fit in fits]) - STEP) < 3 * spread / math.sqrt(len(fits))


def test_white_timing_noise_alone_has_no_random_walk():
    jitter = noise_check.accumulated_jitter(walk_crossings(0.0, 600, seed=4, white=STEP))
    assert abs(jitter["slope"]) < 3 * jitter["spread"]
    assert jitter["spread"] < 0.01 * STEP


def test_too_few_crossings_fail():
    with pytest.raises(noise_check.CheckError):
        noise_check.accumulated_jitter(walk_crossings(STEP, 100, seed=5))


def test_crossings_of_a_clean_ring():
    time = np.arange(0, 40e-9, PERIOD / 100)
    waves = {}
    for stage in range(1, 5):
        phase = 2 * math.pi * time / PERIOD - stage * math.pi / 4
        waves[f"ring{stage}p"] = 0.35 + 0.3 * np.sin(phase)
        waves[f"ring{stage}n"] = 0.35 - 0.3 * np.sin(phase)
    classes = noise_check.ring_crossings(time, waves, 20e-9)
    assert len(classes) == 8
    for times in classes:
        assert np.all(times > 20e-9)
        assert np.diff(times) == pytest.approx(np.full(times.size - 1, PERIOD), rel=1e-4)


def test_missing_crossings_file_fails(tmp_path):
    with pytest.raises(noise_check.CheckError, match="missing"):
        noise_check.read_waves(tmp_path)


def test_short_crossings_file_fails(tmp_path):
    (tmp_path / "noise_isf.dat").write_text("0 0.1 0 0.2\n1e-12 0.2 1e-12 0.3\n")
    with pytest.raises(noise_check.CheckError, match="vectors"):
        noise_check.read_waves(tmp_path)


# seeded sources
def test_seeded_samples_have_the_density():
    density, spacing = 4e-20, 10e-12
    times, values = noise_check.noise_samples(5100, density, spacing, 2e-6)
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, spacing))
    assert np.var(values) == pytest.approx(density / (2 * spacing), rel=5 * math.sqrt(2 / values.size))

    # charge over a window of W has the variance S W / 2 of a one-sided density S
    block = 100
    charge = spacing * values[:values.size // block * block].reshape(-1, block).sum(axis=1)
    expected = density * block * spacing / 2
    assert np.var(charge) == pytest.approx(expected, rel=5 * math.sqrt(2 / charge.size))


def test_seeds_repeat_and_differ():
    first = noise_check.noise_samples(5201, 1e-22, 2e-12, 1e-9)[1]
    again = noise_check.noise_samples(5201, 1e-22, 2e-12, 1e-9)[1]
    other = noise_check.noise_samples(5202, 1e-22, 2e-12, 1e-9)[1]
    assert np.array_equal(first, again)
    assert abs(np.corrcoef(first, other)[0, 1]) < 0.2


def test_source_file_and_lines(tmp_path):
    times, values = noise_check.noise_samples(5100, 4e-20, 10e-12, 1e-10)
    filename = noise_check.write_source(tmp_path, "vtail", times, values)
    table = np.loadtxt(tmp_path / filename)
    assert table[:, 1] == pytest.approx(values, rel=1e-5)
    lines = noise_check.source_lines("vtail", "vtail", filename)
    assert lines[0].startswith("avtail %i([xvco.vtail]) vtail_table")
    assert 'file="vtail.txt"' in lines[1] and "amplstep=false" in lines[1]


# predictions
def test_predictions_of_known_densities():
    record = small_record()
    frequency = 1 / PERIOD
    density = 4e-20
    assert noise_check.tail_prediction(record, density) == pytest.approx(
        (2e12) ** 2 * density / (2 * frequency ** 3), rel=1e-9)
    assert noise_check.ring_prediction(record, 1e-22) == pytest.approx(
        8 * (1.5e13) ** 2 * 1e-22 / (2 * math.pi) ** 2 / (2 * frequency ** 3), rel=1e-9)


def test_phase_density_undoes_the_prediction():
    record = small_record()
    slope = noise_check.tail_prediction(record, 4e-20)
    assert noise_check.phase_density(slope, 1 / PERIOD) == pytest.approx((2e12) ** 2 * 4e-20 / 1e12, rel=1e-9)


def test_a_flat_isf_keeps_the_density_at_dc():
    assert noise_check.flat_fraction(small_record(), 2e-12) == pytest.approx(1.0)


def test_white_levels_of_a_record():
    record = {"vi_frequency": [1e6, 1e7, 3e7, 1e8, 1e9], "vi_shares": {
        "bias_core": [9e-20, 4e-20, 4e-20, 4e-20, 1e-20], "control": [1e-21] * 5, "bench": [1e-18] * 5},
        "ring_devices": [{"white": [1e-23, 3e-23]}, {"white": [2e-23, 2e-23]}]}
    total, shares = noise_check.tail_white(record)
    assert total == pytest.approx(4.1e-20)
    assert "bench" not in shares
    assert noise_check.ring_white(record) == pytest.approx(4e-23)


# record and earlier runs
def test_missing_record_fails(tmp_path):
    with pytest.raises(noise_check.CheckError, match="missing"):
        noise_check.read_record(tmp_path / "noise_spectra.json")


def test_record_without_its_fields_fails(tmp_path):
    path = tmp_path / "noise_spectra.json"
    path.write_text(json.dumps({"corner": "tt", "band": 4}))
    with pytest.raises(noise_check.CheckError, match="lacks"):
        noise_check.read_record(path)


def test_reuse_refuses_a_run_of_another_plan(tmp_path):
    run = {"cycles": 1100, "factor": 1.0, "sources": [("vtail", "vtail", 5100, 4e-20, 10e-12)]}
    (tmp_path / "run.json").write_text(json.dumps({"plan": noise_check.plan_entry(run), "commit": "abc1234",
                                                   "cpu_seconds": 1.0}))
    assert noise_check.finished_run(tmp_path, run)["commit"] == "abc1234"
    with pytest.raises(noise_check.CheckError, match="another plan"):
        noise_check.finished_run(tmp_path, run | {"cycles": 900})
    with pytest.raises(noise_check.CheckError, match="missing"):
        noise_check.finished_run(tmp_path / "none", run)
