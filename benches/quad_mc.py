"""Quadrature mismatch run: output spacing at 3.2 GHz over fixed, named seeds."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import vco
from legpll import measure, mismatch, sim, vco_measure

SEEDS = mismatch.seed_names(32)
DRAWN = ("vco_cell", "vco_bank", "outbuf")
DECK = "benches/quad_mc.sp"
TARGET_GHZ = 3.2
STOP = 3.0e-9
SETTLE = 1.5e-9
SIDE_BY_SIDE = 4

# Run band 7, the band that the logic's cold start keeps for N = 8 at tt. Its control voltage for
# 3.2 GHz (about 0.353 V) is also the nearest of the four bands that reach 3.2 GHz to the middle of
# 0.25 to 0.45 V.
BAND = 7


def code_bits(band):
    return {f"band{bit}": band >> bit & 1 for bit in range(4)}


def site_text(corner):
    """The bench's site with the oscillator and the blocks beneath it."""
    netlist = (sim.ROOT / DECK).read_text()
    return "\n".join([mismatch.subckts(netlist)["site"], corner.netlist.read_text(),
                      (sim.ROOT / "spice/vco.sp").read_text()])


def seeded_sites(text, seeds):
    """{seed: netlist whose site is site_SEED}, each ring cell, bank and buffer with a draw of its own."""
    copied, copies = mismatch.instance_copies(text, "vco", DRAWN)
    return {seed: mismatch.seeded_netlist(copied, copies, seed)[0] for seed in seeds}


def run_sites(corner, name, sites, levels, stop, text=""):
    """Run one deck with a site for every label in sites ({label: (site subcircuit, control voltage)});
    returns (time, {label: [ck0, ck90, ck180, ck270]})."""
    places, vectors, sources = [], [], {}
    for label, (site, control) in sites.items():
        source = sources.setdefault(control, f"vctrl{len(sources)}")
        outputs = [f"ck{phase}_{label}" for phase in (0, 90, 180, 270)]
        places.append(f"xsite_{label} vdd vbench 0 {source} {' '.join(outputs)} {site}")
        places.append(vco.filter_start(levels, f"xsite_{label}.xvco.xvi", corner.vdd))
        vectors += [f"v({output})" for output in outputs]
    places += [f"v{source} {source} 0 {control:.5f}" for control, source in sources.items()]
    if text:
        (corner.folder / f"{name}_sites.spice").write_text(text)
        places.insert(0, f".include {name}_sites.spice")
    control = [f".save {' '.join(vectors)}", ".control", "run", f"wrdata {name}.dat {' '.join(vectors)}", ".endc"]
    params = code_bits(BAND) | {"stop": f"{stop:g}"}
    sim.run(corner, DECK, name, params=params, outputs=[f"{name}.dat"], extra="\n".join(places + control))
    time, *columns = sim.read_columns(corner.folder / f"{name}.dat")
    if len(columns) != 4 * len(sites):
        raise sim.SimError(f"{name}.dat has {len(columns)} columns, not {4 * len(sites)}")
    return time, {label: columns[4 * index:4 * index + 4] for index, label in enumerate(sites)}


def band_control(corner, levels):
    """Control voltage at which the undrawn oscillator runs band BAND at the target, from one run of
    three sites at 0.25, 0.35 and 0.45 V."""
    sites = {f"v{round(100 * volts)}": ("site", volts) for volts in vco_measure.CONTROL}
    time, phases = run_sites(corner, f"quad_mc_b{BAND:02d}", sites, levels, STOP)
    try:
        curve = [1e-9 * vco_measure.frequency(time, phases[label][0], corner.vdd / 2, SETTLE) for label in sites]
        control = vco_measure.control_for(curve, TARGET_GHZ)
    except measure.MeasureError as problem:
        raise sim.SimError(f"band {BAND}: {problem}") from None
    print(f"band {BAND}: " + ", ".join(f"{value:.3f}" for value in curve) + " GHz at "
          + ", ".join(f"{volts:g}" for volts in vco_measure.CONTROL) + f" V; {control:.4f} V for {TARGET_GHZ} GHz",
          flush=True)
    return control


def seed_spacings(time, phases, vdd):
    """Period and the four signed spacing errors of one oscillator's ck0 to ck270, read after SETTLE."""
    edges = [measure.crossings(time, phase, vdd / 2) for phase in phases]
    edges = [edge[edge >= SETTLE] for edge in edges]
    ring_period = measure.period(edges[0])
    return ring_period, measure.quad_spacings(edges, ring_period)


def summary(spacings, seeds):
    """Each seed's worst spacing error, the seed of the worst draw, and the spread of every signed
    spacing error over the seeds."""
    worst = {seed: float(np.max(np.abs(spacings[seed]))) for seed in seeds}
    worst_seed = max(seeds, key=lambda seed: worst[seed])
    spread = float(np.std(np.concatenate([spacings[seed] for seed in seeds]), ddof=1))
    return worst, worst_seed, spread


def measure_bench(corner):
    print(f"quadrature mismatch over {len(SEEDS)} seeds, band {BAND}", flush=True)
    levels = vco.filter_levels(corner)
    control = band_control(corner, levels)
    variants = seeded_sites(site_text(corner), SEEDS)

    # run each seed in a deck of its own, four side by side
    # Four seeds in one deck took 44 s of CPU against 9 s for one, as every site steps at the others' edges.
    def run_seed(seed):
        return run_sites(corner, f"quad_mc_{seed}", {seed: (f"site_{seed}", control)}, levels, STOP,
                         text=variants[seed])

    spacings = {}
    with ThreadPoolExecutor(SIDE_BY_SIDE) as pool:
        for seed, (time, phases) in zip(SEEDS, pool.map(run_seed, SEEDS)):
            try:
                ring_period, spacings[seed] = seed_spacings(time, phases[seed], corner.vdd)
            except measure.MeasureError as problem:
                raise sim.SimError(f"seed {seed}: {problem}") from None
            print(f"  {seed}: {1e-9 / ring_period:.4f} GHz, spacings "
                  + ", ".join(f"{1e12 * error:+.3f}" for error in spacings[seed])
                  + f" ps, worst {1e12 * np.max(np.abs(spacings[seed])):.3f} ps", flush=True)

    worst, worst_seed, spread = summary(spacings, SEEDS)
    print(f"worst draw {worst_seed}: {1e12 * worst[worst_seed]:.3f} ps; sigma of the spacings {1e12 * spread:.3f} ps",
          flush=True)
    return {"quad_error_ps": 1e12 * worst[worst_seed], "worst_seed": SEEDS.index(worst_seed) + 1,
            "sigma_ps": 1e12 * spread}


if __name__ == "__main__":
    sim.main(measure_bench)
