"""Pump mismatch budget, device by device"""

import argparse
import math

from benches import cp_mc
from legpll import mismatch, sim

CELLS = ("bias", "cp_pump", "cp_amp")
SHIFTED = ("cp_pump", "cp_amp")
READ = ["benches/cp_mc.sp", "benches/cp_mc.py", "benches/drivers.sp", "spice/cp.sp"] + [f"spice/{cell}.sp" for cell in CELLS]
OUT = "build/cp_budget"
DOCUMENT = "doc/cp_budget.md"
POINTS = (0.25, 0.35, 0.45)

# matched pairs: output device, replica device
PAIRS = {
    "up source": ("Nup", "Nrup"),
    "up cascode": ("Nupc", "Nrupc"),
    "up switch": ("Nupsw", "Nrupsw"),
    "fixed half": ("Nhalf", "Nrhalf"),
    "injector and stealer": ("Ninj", "Nsteal"),
    "down switch": ("Ndnsw", "Nrdnsw"),
    "down cascode": ("Ndnc", "Nrdnc"),
}


def progress(text):
    print(text, flush=True)


def shifts(corner):
    """One variant a transistor of the pump and its amplifier, that device alone one sigma high."""
    text = cp_mc.site_text(corner)
    found = mismatch.subckts(text)
    variants = {"nominal": mismatch.variant_netlist(text, {}, "nominal")}
    devices = {}
    for cell in SHIFTED:
        for name, nfin in mismatch.devices(found[cell]):
            label = f"{cell}_{name}".lower()
            sigma = mismatch.SIGMA_ONE_FIN / math.sqrt(nfin)
            variants[label] = mismatch.variant_netlist(text, {cell: {name: sigma}}, label)
            devices[label] = (cell, name, nfin)
    return variants, devices


def budget(vctrl, currents, devices):
    """Each device's move of the signed mismatch for one sigma, in percent, at each of POINTS."""
    nominal = [cp_mc.signed_pct(vctrl, *currents["nominal"], point) for point in POINTS]
    moves = {}
    for label in devices:
        moves[label] = [cp_mc.signed_pct(vctrl, *currents[label], point) - base
                        for point, base in zip(POINTS, nominal)]
    return nominal, moves


def pair_table(devices, moves):
    """rss of each matched pair's two moves, and of the other devices grouped by cell."""
    by_name = {(cell, name): label for label, (cell, name, _) in devices.items()}
    rows, used = [], set()
    for pair, names in PAIRS.items():
        labels = [by_name[("cp_pump", name)] for name in names if ("cp_pump", name) in by_name]
        if not labels:
            continue
        used.update(labels)
        fins = "/".join(str(devices[label][2]) for label in labels)
        rows.append((pair, fins, [math.sqrt(sum(moves[label][index] ** 2 for label in labels))
                                  for index in range(len(POINTS))]))
    for cell in SHIFTED:
        labels = [label for label in devices if devices[label][0] == cell and label not in used]
        if labels:
            group = "amplifier" if cell == "cp_amp" else "other pump devices"
            rows.append((group, f"{len(labels)} devices", [math.sqrt(sum(moves[label][index] ** 2 for label in labels))
                                                         for index in range(len(POINTS))]))
    return rows


def write(rows, moves, devices, nominal, corner, commit, changed, cpu):
    total = [math.sqrt(sum(row[2][index] ** 2 for row in rows)) for index in range(len(POINTS))]
    heads = " | ".join(f"{point:.2f} V" for point in POINTS)
    lines = ["# Pump mismatch budget", "",
             "Each transistor of the pump and its amplifier was shifted alone by one sigma of threshold "
             "(10 mV over the square root of its fin count) in a DC sweep of the pump bench's site at "
             f"{corner}, nominal code 10, wl = {corner.wl:g}. The table gives the move of the up/down "
             "mismatch in percent for one sigma, rss over the two devices of each matched pair. The bias "
             "is left out, because its offsets move the up and down currents together. Figures come from "
             f"the schematic, written by `make cp-budget` (scripts/cp_budget.py) on {commit}"
             + (f" with {', '.join(changed)} changed from it." if changed else "."), "",
             f"Mismatch with no offsets: " + ", ".join(f"{value:+.3f} %" for value in nominal) +
             f" at {', '.join(f'{point:.2f}' for point in POINTS)} V. ngspice took {cpu:.0f} CPU seconds.", "",
             f"| pair | fins | {heads} |", "|---|---|" + "---|" * len(POINTS)]
    for pair, fins, values in sorted(rows, key=lambda row: -row[2][1]):
        lines.append(f"| {pair} | {fins} | " + " | ".join(f"{value:.3f}" for value in values) + " |")
    lines.append("| rss, one sigma of the mismatch | | " + " | ".join(f"{value:.3f}" for value in total) + " |")
    lines += ["", "The five largest single devices:", "", f"| device | fins | {heads} |",
              "|---|---|" + "---|" * len(POINTS)]
    for label in sorted(moves, key=lambda label: -abs(moves[label][1]))[:5]:
        cell, name, nfin = devices[label]
        lines.append(f"| {cell} {name} | {nfin} | " + " | ".join(f"{value:+.3f}" for value in moves[label]) + " |")
    (sim.ROOT / DOCUMENT).write_text("\n".join(lines) + "\n")
    progress(f"wrote {DOCUMENT}: one sigma {total[1]:.3f} % at 0.35 V")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    commit, changed = sim.tree_state(READ)
    corner = sim.local_corner(arguments.corner, sim.ROOT / OUT / arguments.corner, cells=CELLS)
    variants, devices = shifts(corner)
    progress(f"{arguments.corner}: {len(devices)} transistors shifted one at a time, a power-up run and one DC sweep")
    vctrl, currents, _ = cp_mc.run_variants(corner, variants, name="cp_budget")
    nominal, moves = budget(vctrl, currents, devices)
    rows = pair_table(devices, moves)
    write(rows, moves, devices, nominal, corner, commit, changed, sim.cpu_total)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, mismatch.MismatchError) as problem:
        raise SystemExit(f"cp-budget failed: {problem}")
