"""Charge pump mismatch run: up/down mismatch over fixed, named seeds."""

import numpy as np

from legpll import measure, mismatch, sim

from benches.cp import CONTROL_POINTS, DC_START, NOMINAL_CODE, START_OPTIONS, SWITCHES, check_sweep, code_bits, power_up

SEEDS = mismatch.seed_names(32)
DRAWN = ("bias", "cp_pump", "cp_amp")
DECK = "benches/cp_mc.sp"
STATES = ("up", "both")


def site_text(corner):
    """The bench's site with the listed blocks and the pump level beneath it."""
    netlist = (sim.ROOT / DECK).read_text()
    return "\n".join([mismatch.subckts(netlist)["site"], corner.netlist.read_text(),
                      (sim.ROOT / "spice/cp.sp").read_text()])


def run_variants(corner, variants, name="cp_mc"):
    """Up and down currents against vctrl of one site a variant ({label: netlist text whose site is
    site_LABEL}), and the amplifier's offset v(rep) - v(out) with both switches on; returns
    (vctrl, {label: (up, down)}, {label: offset}).

    The up current is read with up alone on, and the down current as the up current less the net
    current into out with both on, where rep carries the replica alone.
    """
    places, reads = [], []
    for label in variants:
        for state in STATES:
            places.append(f"e{state}_{label} {state}_{label} 0 ctl 0 1")
            places.append(f"x{state}_{label} vdd vbench 0 {SWITCHES[state]} n3 n2 n1 n0 {state}_{label} site_{label}")
        reads.append(f"let up_{label} = eup_{label}#branch")
        reads.append(f"let down_{label} = eup_{label}#branch - eboth_{label}#branch")
        reads.append(f"let offset_{label} = v(xboth_{label}.xcp.rep) - v(both_{label})")
    (corner.folder / f"{name}_sites.spice").write_text("\n".join(f"* {label}\n{text}" for label, text in variants.items()))
    vectors = " ".join(f"up_{label} down_{label} offset_{label}" for label in variants)
    control = [".control", f"dc vctrl {CONTROL_POINTS[0]} {CONTROL_POINTS[-1]} 0.05", *reads,
               f"wrdata {name}.dat {vectors}", ".endc"]
    circuit = "\n".join([f".include {name}_sites.spice", *places])
    # Start every seed's sites from the levels of a nominal pair. A power-up of all 64 sites took 232 CPU s
    # at tt and its node sets still fell into a slow operating point search; each draw moves its nodes by
    # millivolts, so the sweep converges from the nominal levels in about 20 CPU s.
    start = nominal_start(corner, name, variants)
    sim.run(corner, DECK, name, params=code_bits(NOMINAL_CODE), outputs=[f"{name}.dat"],
            extra="\n".join([circuit, start, *control]))
    vctrl, *columns = sim.read_columns(corner.folder / f"{name}.dat")
    if len(columns) != 3 * len(variants):
        raise sim.SimError(f"{name}.dat has {len(columns)} columns after vctrl, not {3 * len(variants)}")
    check_sweep(vctrl)
    currents = {label: (columns[3 * index], columns[3 * index + 1]) for index, label in enumerate(variants)}
    offsets = {label: columns[3 * index + 2] for index, label in enumerate(variants)}
    return vctrl, currents, offsets


def nominal_start(corner, name, labels):
    """Node sets for every label's sites from the power-up of one site a state without mismatch."""
    places = []
    for state in STATES:
        places.append(f"e{state}_nominal {state}_nominal 0 ctl 0 1")
        places.append(f"x{state}_nominal vdd vbench 0 {SWITCHES[state]} n3 n2 n1 n0 {state}_nominal site")
    levels, _, _ = power_up(corner, DECK, f"{name}_nominal", [f"x{state}_nominal.xcp" for state in STATES],
                            params=code_bits(NOMINAL_CODE), extra="\n".join(places), span=DC_START)
    return "\n".join([START_OPTIONS, *seeded_nodesets(levels, labels)])


def seeded_nodesets(levels, labels):
    """.nodeset lines that give each label's site in each state the nominal site's level of every node."""
    states = {f"x{state}" for state in STATES}
    lines = []
    for label in labels:
        for node, level in levels.items():
            state, nominal, inner = node.partition("_nominal.")
            if nominal and state in states:
                lines.append(f".nodeset v({state}_{label}.{inner})={level:.6g}")
    return lines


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


def largest_offset(offsets, seeds):
    """The signed v(rep) - v(out) of largest size over the sweep and the seeds, and its seed."""
    found = []
    for seed in seeds:
        values = np.asarray(offsets[seed], dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise sim.SimError(f"seed {seed}: no finite amplifier offset")
        found.append((float(values[np.argmax(np.abs(values))]), seed))
    return max(found, key=lambda item: abs(item[0]))


def measure_bench(corner):
    print(f"pump mismatch over {len(SEEDS)} seeds, code {NOMINAL_CODE}", flush=True)
    text = site_text(corner)
    variants = {seed: mismatch.seeded_netlist(text, DRAWN, seed)[0] for seed in SEEDS}
    vctrl, currents, offsets = run_variants(corner, variants)
    worst, signed, worst_seed, spread = summary(vctrl, currents, SEEDS)
    offset, offset_seed = largest_offset(offsets, SEEDS)
    for seed in SEEDS:
        print(f"  {seed}: worst {worst[seed]:.3f} %, {signed[seed]:+.3f} % at 0.35 V, v(rep) - v(out) "
              f"{1e3 * np.min(offsets[seed]):+.3f} to {1e3 * np.max(offsets[seed]):+.3f} mV", flush=True)
    print(f"worst draw {worst_seed}: {worst[worst_seed]:.3f} %; sigma at 0.35 V {spread:.3f} %", flush=True)
    print(f"largest amplifier offset {offset_seed}: {1e3 * offset:+.3f} mV", flush=True)
    return {"mismatch_pct": worst[worst_seed], "worst_seed": SEEDS.index(worst_seed) + 1, "sigma_pct": spread,
            "offset_max_mv": 1e3 * abs(offset), "offset_seed": SEEDS.index(offset_seed) + 1}


if __name__ == "__main__":
    sim.main(measure_bench)
