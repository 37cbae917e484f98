"""Tuning curves, lock transient, phase noise and the model's cold start at tt, from the last sign-off or bench runs."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from legpll import measure, sim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = [ROOT / "build/signoff/legpll/spec", ROOT / "build/signoff/legpll.sim.{bench}/spec"]
OUT = ROOT / "doc/plots"


def run_folder(bench):
    for pattern in RUNS:
        folder = Path(str(pattern).format(bench=bench)) / bench / "tt"
        if (folder / "command.log").is_file():
            return folder
    raise SystemExit(f"no tt run of bench {bench}: run 'make bench-{bench}' or 'make signoff' first")


def figures(folder):
    return sim.read_figures(folder / "command.log")


def tuning_curves():
    folder = run_folder("vco")
    values = figures(folder)
    volts = [0.25, 0.35, 0.45]
    fig, axis = plt.subplots(figsize=(5.5, 4))
    for band in range(16):
        keys = [f"f_b{band:02d}_v{round(volt * 100)}_ghz" for volt in volts]
        if not all(key in values for key in keys):
            raise SystemExit(f"{folder}/command.log lacks band {band}")
        axis.plot(volts, [values[key] for key in keys], marker="o", markersize=3, label=f"{band}")
    axis.axhspan(3.0, 4.0, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Oscillator bands at tt (schematic, vco bench)", fontsize=10)
    axis.legend(ncol=4, fontsize=6, title="band", title_fontsize=7)
    fig.tight_layout()
    path = OUT / "tuning_curves_tt.png"
    fig.savefig(path, dpi=110)
    print(f"wrote {path} from {folder}")


def lock_transient():
    folder = run_folder("loop")
    data = np.load(folder / "lock.npz")
    offsets = measure.edge_offsets(data["ref_edges"], data["fb_edges"])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True)
    top.plot(data["time"] * 1e9, data["vctrl"] * 1e3, linewidth=0.8)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(data["ref_edges"] * 1e9, offsets * 1e12, marker=".", markersize=2, linewidth=0.8)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title("100 ps reference step at tt: settling run (schematic pump,\n"
                  "detector, filter and bias; behavioural oscillator and divider)", fontsize=9)
    fig.tight_layout()
    path = OUT / "lock_transient_tt.png"
    fig.savefig(path, dpi=110)
    print(f"wrote {path} from {folder}")


def phase_noise():
    folder = run_folder("noise")
    record = json.loads((folder / "noise_spectra.json").read_text())
    frequency = np.array(record["frequency"])
    fig, axis = plt.subplots(figsize=(6, 4.2))
    total = np.zeros_like(frequency)
    names = {"bias_core": "bias core", "bias": "bias share", "threshold": "threshold share",
             "control": "control share", "resistor": "filter resistor", "edges": "divider and detector edges"}
    for number, (share, density) in enumerate(record["closed"].items()):
        density = np.array(density)
        total += density
        axis.semilogx(frequency, 10 * np.log10(density / 2), linewidth=0.9, linestyle="-" if number % 2 else "--",
                      label=names.get(share, share))
    axis.semilogx(frequency, 10 * np.log10(total / 2), color="black", linewidth=1.6, label="total")
    for limit in (1e6, 100e6):
        axis.axvline(limit, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_ylim(max(-200, 10 * np.log10(total.min() / 2) - 40), 10 * np.log10(total.max() / 2) + 10)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Closed-loop phase noise by source at tt, band {record['band']}, trim {record['trim']}, "
                   f"3.2 GHz: {record['rj_ps']:.2f} ps rms\nfrom 1 to 100 MHz, an estimate from the noise bench "
                   f"on {record['commit']} (schematic)", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    path = OUT / "phase_noise_tt.png"
    fig.savefig(path, dpi=110)
    print(f"wrote {path} from {folder}")


def model_cold_start(folder, n=8):
    """The model bench's cold start at N = n without overrides: its result and its job, from the run folder."""
    for jobs_file in sorted((folder / "coldstart").glob("run*/jobs.json")):
        results_file = jobs_file.with_suffix(".results.json")
        if not results_file.is_file():
            raise SystemExit(f"{jobs_file} has no results beside it")
        jobs, results = json.loads(jobs_file.read_text()), json.loads(results_file.read_text())
        if len(jobs) != len(results):
            raise SystemExit(f"{results_file} holds {len(results)} results for {len(jobs)} jobs")
        for job, result in zip(jobs, results):
            if job.get("n") == n and job.get("band_override") is None and job.get("trim_override") is None:
                return result
    raise SystemExit(f"{folder}/coldstart holds no cold start at N = {n} without overrides")


def cold_start():
    folder = run_folder("model")
    source = json.loads((folder / "model_params.json").read_text())["source"]
    commit = re.search(r"\bon (commit \w+( with changes)?)", source)
    if not commit:
        raise SystemExit(f"{folder}/model_params.json names no commit ({source}): run 'make bench-model' again")
    result = model_cold_start(folder)
    if result["problems"] or not result["locked"] or result["cal_fail"]:
        raise SystemExit(f"the model's cold start at N = 8 did not lock cleanly: {result['problems'][:1]}")
    trace = result["trace"]
    period = result["lock_time_s"] / next(index + 1 for index, state in enumerate(trace["state"]) if state == "LOCKED")
    time = (np.arange(len(trace["vctrl"])) + 1) * period * 1e6

    fig, axis = plt.subplots(figsize=(5.5, 4))
    axis.plot(time, trace["vctrl"], linewidth=1.0, color="black")

    # shade each state and name it above the plot
    labels = {"BIAS": "bias", "PRESET": "preset", "BAND": "band\nsearch", "GAIN": "gain", "TRIM": "trim",
              "TRACK": "track", "LOCKED": "lock"}
    begin = 0
    spans = []
    for index in range(1, len(time) + 1):
        if index == len(time) or trace["state"][index] != trace["state"][begin]:
            spans.append((trace["state"][begin], time[begin] - period * 1e6, time[index - 1]))
            begin = index
    shaded = 0
    for state, start, stop in spans:
        if state == "TRIM":
            axis.axvline(stop, color="0.4", linestyle=":", linewidth=0.8)
            axis.text(stop, 0.515, "trim", fontsize=7, ha="center", va="center", backgroundcolor="white")
            continue
        axis.axvspan(start, stop, color="0.88" if shaded % 2 else "0.95", zorder=0, linewidth=0)
        axis.text((start + stop) / 2, 0.50, labels.get(state, state.lower()), fontsize=7, ha="center", va="center")
        shaded += 1
    axis.axvline(result["lock_time_s"] * 1e6, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_xlim(0, time[-1])
    axis.set_ylim(0, 0.54)
    axis.set_xlabel("time from reset (us)")
    axis.set_ylabel("vctrl (V)")
    axis.set_title(f"Cold start at tt, N = 8, from the model: band {result['band']}, trim {result['trim']}, "
                   f"lock at {result['lock_time_s'] * 1e6:.2f} us\nmodel bench (benches/model.py) on "
                   f"{commit[1]}, logic in Icarus", fontsize=9)
    fig.tight_layout()
    path = OUT / "cold_start_model.png"
    fig.savefig(path, dpi=110)
    plt.close(fig)
    print(f"wrote {path} from {folder}")


PLOTS = {"tuning_curves": tuning_curves, "lock_transient": lock_transient, "phase_noise": phase_noise,
         "cold_start": cold_start}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", choices=[[]] + list(PLOTS), help="plots to make (default: all)")
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    for name in arguments.plots or PLOTS:
        PLOTS[name]()
    return 0


if __name__ == "__main__":
    sys.exit(main())
