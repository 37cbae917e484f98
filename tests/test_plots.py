"""Plots from the bench runs"""

import json

import pytest

from scripts import plots


def cold_start_runs(folder, shares):
    """A model run's cold-start folders, each a list of (job, result) pairs."""
    for index, pairs in enumerate(shares):
        run = folder / "coldstart" / f"run{index}"
        run.mkdir(parents=True)
        (run / "jobs.json").write_text(json.dumps([job for job, _ in pairs]))
        (run / "jobs.results.json").write_text(json.dumps([result for _, result in pairs]))
    return folder


def test_the_cold_start_without_overrides_is_picked(tmp_path):
    folder = cold_start_runs(tmp_path, [
        [({"n": 10}, {"band": 13}), ({"n": 8, "band_override": 7}, {"band": 7, "overridden": True})],
        [({"n": 9}, {"band": 10}), ({"n": 8}, {"band": 7, "overridden": False})],
    ])
    found = plots.model_cold_start(folder)
    print(found)
    assert found == {"band": 7, "overridden": False}
    assert plots.model_cold_start(folder, n=10) == {"band": 13}


def test_a_missing_or_garbled_cold_start_fails(tmp_path):
    folder = cold_start_runs(tmp_path / "one", [[({"n": 8, "trim_override": 3}, {"band": 7})]])
    with pytest.raises(SystemExit, match="no cold start at N = 8"):
        plots.model_cold_start(folder)
    folder = cold_start_runs(tmp_path / "two", [[({"n": 8}, {"band": 7}), ({"n": 9}, {"band": 9})]])
    (folder / "coldstart" / "run0" / "jobs.results.json").write_text(json.dumps([{"band": 7}]))
    with pytest.raises(SystemExit, match="1 results for 2 jobs"):
        plots.model_cold_start(folder)
    (folder / "coldstart" / "run0" / "jobs.results.json").unlink()
    with pytest.raises(SystemExit, match="no results beside it"):
        plots.model_cold_start(folder)
