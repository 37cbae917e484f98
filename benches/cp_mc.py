"""Charge pump mismatch run: up/down mismatch over fixed, named seeds."""

import numpy as np

from legpll import measure, mismatch, noise, sim

from benches.cp import CONTROL_POINTS, NOMINAL_CODE, check_sweep, code_bits

SEEDS = mismatch.seed_names(32)
DRAWN = ("bias", "cp_pump", "cp_amp")
DECK = "benches/cp_mc.sp"


def site_text(corner):
    """The bench's site with the listed blocks and the pump level beneath it."""
    netlist = (sim.ROOT / DECK).read_text()
    return "\n".join([mismatch.subckts(netlist)["site"], corner.netlist.read_text(),
                      (sim.ROOT / "spice/cp.sp").read_text()])


def nominal_levels(corner, name):
    """Every node of the nominal site, up on and down on, at the sweep's first control voltage, as
    {(state, node below the site): volts}."""
    places = []
    for state, levels in (("up", "high 0"), ("down", "0 high")):
        places.append(f"x{state}_start vdd vbench 0 {levels} n3 n2 n1 n0 ctl site")
    control = [".control", f"alter vctrl dc={CONTROL_POINTS[0]}", "op", "set filetype=ascii", f"write {name}_start.raw all", ".endc"]
    sim.run(corner, DECK, f"{name}_start", params=code_bits(NOMINAL_CODE), outputs=[f"{name}_start.raw"],
            extra="\n".join([*places, *control]))
    try:
        vectors = noise.read_raw(corner.folder / f"{name}_start.raw")
    except noise.NoiseError as problem:
        raise sim.SimError(f"nominal operating point: {problem}") from None
    levels = {}
    for vector, values in vectors.items():
        for state in ("up", "down"):
            prefix = f"v(x{state}_start."
            if vector.startswith(prefix) and "#" not in vector:
                levels[(state, vector[len(prefix):-1])] = float(values[-1])
    if not levels:
        raise sim.SimError("nominal operating point holds no node of the site")
    return levels


def run_variants(corner, variants, name="cp_mc"):
    """Up and down currents against vctrl of one site a variant ({label: netlist text whose site is
    site_LABEL}); returns (vctrl, {label: (up, down)})."""
    # Every variant starts its operating point from the nominal site's: from ngspice's own first guess,
    # 64 wide pumps go through gmin stepping at more than ten CPU minutes.
    start = nominal_levels(corner, name)
    places, reads = [], []
    for label in variants:
        for (state, node), level in start.items():
            places.append(f".nodeset v(x{state}_{label}.{node})={level:.6g}")
        for state, levels in (("up", "high 0"), ("down", "0 high")):
            places.append(f"e{state}_{label} {state}_{label} 0 ctl 0 1")
            places.append(f"x{state}_{label} vdd vbench 0 {levels} n3 n2 n1 n0 {state}_{label} site_{label}")
        reads.append(f"let up_{label} = eup_{label}#branch")
        reads.append(f"let down_{label} = -edown_{label}#branch")
    (corner.folder / f"{name}_sites.spice").write_text("\n".join(f"* {label}\n{text}" for label, text in variants.items()))
    vectors = " ".join(f"up_{label} down_{label}" for label in variants)
    control = [".control", f"dc vctrl {CONTROL_POINTS[0]} {CONTROL_POINTS[-1]} 0.05", *reads,
               f"wrdata {name}.dat {vectors}", ".endc"]
    extra = "\n".join([f".include {name}_sites.spice", *places, *control])
    sim.run(corner, DECK, name, params=code_bits(NOMINAL_CODE), outputs=[f"{name}.dat"], extra=extra)
    vctrl, *columns = sim.read_columns(corner.folder / f"{name}.dat")
    if len(columns) != 2 * len(variants):
        raise sim.SimError(f"{name}.dat has {len(columns)} current columns, not {2 * len(variants)}")
    check_sweep(vctrl)
    return vctrl, {label: (columns[2 * index], columns[2 * index + 1]) for index, label in enumerate(variants)}


def signed_pct(vctrl, up, down, point):
    """Up less down in percent of their mean at one control voltage of the sweep."""
    index = int(np.argmin(np.abs(vctrl - point)))
    return float(200 * (up[index] - down[index]) / (up[index] + down[index]))


def summary(vctrl, currents, seeds):
    """Each seed's worst mismatch over the sweep and signed mismatch at 0.35 V, the seed of the worst
    draw, and the spread of the signed figures."""
    worst, signed = {}, {}
    for seed in seeds:
        try:
            worst[seed] = measure.mismatch_pct(*currents[seed])
        except measure.MeasureError as problem:
            raise sim.SimError(f"seed {seed}: {problem}") from None
        signed[seed] = signed_pct(vctrl, *currents[seed], 0.35)
    worst_seed = max(seeds, key=lambda seed: worst[seed])
    return worst, signed, worst_seed, float(np.std(list(signed.values()), ddof=1))


def measure_bench(corner):
    print(f"pump mismatch over {len(SEEDS)} seeds, code {NOMINAL_CODE}", flush=True)
    text = site_text(corner)
    variants = {seed: mismatch.seeded_netlist(text, DRAWN, seed)[0] for seed in SEEDS}
    vctrl, currents = run_variants(corner, variants)
    worst, signed, worst_seed, spread = summary(vctrl, currents, SEEDS)
    for seed in SEEDS:
        print(f"  {seed}: worst {worst[seed]:.3f} %, {signed[seed]:+.3f} % at 0.35 V", flush=True)
    print(f"worst draw {worst_seed}: {worst[worst_seed]:.3f} %; sigma at 0.35 V {spread:.3f} %", flush=True)
    return {"mismatch_pct": worst[worst_seed], "worst_seed": SEEDS.index(worst_seed) + 1, "sigma_pct": spread}


if __name__ == "__main__":
    sim.main(measure_bench)
