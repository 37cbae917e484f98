"""Charge pump bench: mismatch, amplifier loop margin and trim."""

import numpy as np

from legpll import cp_measure, measure, noise, sim

CONTROL_POINTS = (0.25, 0.30, 0.35, 0.40, 0.45)
NOMINAL_CODE = 10
EDGE_CODES = (0, 15)
EDGE_TEMP = 105
EDGE_POINTS = (0.25, 0.35, 0.45)
# loop-gain states, and the up and down switch levels of every state that a pump site is read in
STATES = {"idle": "both idle", "both": "both on"}
SWITCHES = {"idle": "0 0", "up": "high 0", "both": "high high"}
# The loop-gain sites' power-up only seeds their operating point, which ngspice then solves. The wide
# mirrors need 160 ns: after 40 ns one site's ctl still sat at 0.01 V at ss_hot, and from 80 ns the
# operating point at ss_cold and ff_cold failed even with the shunt of START_OPTIONS.
AC_START = 160e-9
AC_SWEEP = "ac dec 20 1k 100g"
# The DC sites' power-up only seeds their operating point: 60 ns in place of 100 gave the same currents to
# a part in 1e7 at ss_cold and ff_cold and the same mismatch run.
START_TIME = 60e-9
# The pump bench's own DC sites start from a longer power-up. After 60 ns at ss_cold rep still moved by
# 1 mV/ns and the sweep's operating point failed; after 120 ns it converged at once, for 1 CPU s more.
DC_START = 120e-9
START_WINDOW = 2e-9
# the amplifier output's start in a power-up run, near its level in lock
CTL_START = 0.33
# Solve operating points from the node sets with a current tolerance of 0.1 nA in place of 1 pA. With the
# wide mirrors every site converges alone, but a deck of five or more sites never met the 1 pA test at all
# of them in one iteration and fell through gmin and source stepping (437 CPU s for the loop-gain run at
# ss_hot). 0.1 nA is 3 ppm of the pump current. At -40 C the loop-gain run's operating point stopped on a
# singular matrix at internal drain nodes of the trim mirror (ss_cold) and of the bias (ff_cold), where the
# conductances are smallest, and fell through every stepping method. A 10 G shunt on every node lets it
# converge in one solve (0.5 CPU s for the ten sites at ff_cold, where 1 T was not enough). It draws at
# most 74 pA, 7e-6 of the 10 uA reference.
START_OPTIONS = ".options abstol=1e-10 rshunt=1e10"
DC_SITES = ("xup.xcp", "xboth.xcp", "xtrim0.xcp", "xtrim8.xcp", "xtrim15.xcp")
PERIOD = 2.5e-9
CHARGE_CYCLES = 8
CHARGE_LEAD = 2
SETTLED = 0.01
# The charge sites' power-up with hold high; from 40 ns in place of 60 the charges moved by 0.001 fC or
# less at ss_hot and ss_cold, where the bias is slowest.
CHARGE_START = 40e-9


def code_bits(code):
    return {f"nominal{bit}": (code >> bit) & 1 for bit in range(4)}


def check_sweep(vctrl):
    """Fail unless a current sweep holds every control point."""
    for point in CONTROL_POINTS:
        if not np.any(np.isclose(vctrl, point)):
            raise sim.SimError(f"the current sweep holds no point at {point} V")


def start_levels(path, sites):
    """Every node's voltage at the end of a power-up run, and the range of ctl there; the run must hold
    the amplifier outputs of that many sites."""
    try:
        vectors = noise.read_raw(path)
    except noise.NoiseError as problem:
        raise sim.SimError(f"power-up run: {problem}") from None
    time = vectors.get("time")
    if time is None or time.size < 2 or not time[-1] > time[0]:
        raise sim.SimError("power-up run: no time span to average over")
    # the mean over the kept end of the run: the end value where the pump has settled, and near the
    # operating point where an amplifier loop with a fault still rings
    levels = {name[2:-1]: float(np.trapezoid(values, time) / (time[-1] - time[0]))
              for name, values in vectors.items() if name.startswith("v(") and "#" not in name}
    control = [level for name, level in levels.items() if name.endswith(".ctl")]
    if len(control) != sites:
        raise sim.SimError(f"power-up run holds {len(control)} amplifier outputs, not {sites}")
    return levels, min(control), max(control)


def power_up(corner, deck, name, sites, params=None, extra="", setup=None, span=START_TIME, ctl_start=CTL_START):
    """The levels of start_levels from a power-up transient of a deck, by default a DC deck at the first
    control point of its sweep; setup replaces the control lines that set that point, span the length
    of the run, ctl_start the amplifier output's start.

    The wide matched devices of the pump send ngspice's own operating point search to voltages
    where the device models return NaN (ff_cold) or through long gmin stepping; from the settled end
    of a power-up run every operating point of the sweep starts next to its answer.
    """
    if setup is None:
        setup = [f"alter vctrl dc={CONTROL_POINTS[0]}"]
    ctl = [f".ic v({site}.ctl)={ctl_start:g}" for site in sites]
    control = [".options chgtol=1e-16", *ctl, ".control", *setup,
               f"tran 20p {span * 1e9:g}n {(span - START_WINDOW) * 1e9:g}n 100p uic",
               "set filetype=ascii", f"write {name}_start.raw all", ".endc"]
    sim.run(corner, deck, f"{name}_start", params=params, outputs=[f"{name}_start.raw"],
            extra="\n".join(filter(None, [extra, *control])))
    return start_levels(corner.folder / f"{name}_start.raw", len(sites))


def powered_start(corner, deck, name, sites, params=None, extra="", setup=None, span=START_TIME):
    """Node sets from a power-up transient of a deck (power_up), as .nodeset lines after START_OPTIONS."""
    levels, lowest, highest = power_up(corner, deck, name, sites, params, extra, setup, span)
    lines = [START_OPTIONS, *(f".nodeset v({node})={level:.6g}" for node, level in levels.items())]
    return "\n".join(lines), lowest, highest


def charge_run(corner, crossover, up):
    """Charge a cycle into out with reference and feedback aligned, at each control point.

    The sites power up with hold high and the clocks stopped, the clocks start CHARGE_LEAD cycles
    before hold falls, and the charge is read over the last CHARGE_CYCLES cycles after the amplifier's
    slowest crossover has settled to SETTLED.
    """
    settle = cp_measure.settle_cycles(crossover, PERIOD, SETTLED)
    release = CHARGE_START + (CHARGE_LEAD - 0.5) * PERIOD
    stop = CHARGE_START + (CHARGE_LEAD + settle + CHARGE_CYCLES - 0.5) * PERIOD
    print(f"charge a cycle at zero phase error, 400 MHz through the detector: {settle} cycles to settle "
          f"at {crossover / 1e6:.1f} MHz, {CHARGE_CYCLES} read", flush=True)
    currents = [f"i{round(1000 * point)}" for point in CONTROL_POINTS]
    # One run from power-up: an operating point solved afresh from a node set fails at the cold
    # corners, and a restart under uic leaves the devices' internal nodes at zero.
    # Tighter charge tolerance, as in the detector bench, so the step stays short across each edge and
    # the release of hold goes through; between edges nothing switches and the step may grow to 100 ps
    # (the charges at ss_hot agree with a 50 ps bound to 0.0001 fC; at 200 ps the first clock edge fails).
    run = [*[f".ic v(x{round(1000 * point)}.xcp.ctl)=0.33" for point in CONTROL_POINTS],
           ".options chgtol=1e-16", f".tran 2p {stop * 1e9:.6g}n 0 100p uic", ".control",
           *[f"save vout{round(1000 * point)}#branch" for point in CONTROL_POINTS], "run",
           *[f"let {name} = vout{name[1:]}#branch" for name in currents],
           f"wrdata cp_charge.dat {' '.join(currents)}", ".endc"]
    params = {"clockstart": f"{CHARGE_START * 1e9:g}n", "release": f"{release * 1e9:g}n",
              "period": f"{PERIOD * 1e9:g}n"}
    sim.run(corner, "benches/cp_charge.sp", "cp_charge", params=params, outputs=["cp_charge.dat"],
            extra="\n".join(run))
    time, *columns = sim.read_columns(corner.folder / "cp_charge.dat")
    if len(columns) != len(CONTROL_POINTS):
        raise sim.SimError(f"cp_charge.dat has {len(columns)} current columns, not {len(CONTROL_POINTS)}")
    figures = {}
    charges = []
    for point, current, up_current in zip(CONTROL_POINTS, columns, up):
        try:
            charge = cp_measure.charge_per_cycle(time, current, PERIOD, CHARGE_CYCLES)
        except measure.MeasureError as problem:
            raise sim.SimError(f"charge a cycle at {point} V: {problem}") from None
        charges.append(charge)
        figures[f"charge_{round(1000 * point)}_fc"] = 1e15 * charge
        print(f"  {point:.2f} V: {1e15 * charge:+.4f} fC a cycle, {1e12 * charge / up_current:+.3f} ps of "
              f"static error at the up current", flush=True)
    try:
        worst, index = cp_measure.worst_static_ps(charges, up)
    except measure.MeasureError as problem:
        raise sim.SimError(f"charge a cycle: {problem}") from None
    figures["charge_static_ps"] = worst
    print(f"  worst {worst:.3f} ps at {CONTROL_POINTS[index]:.2f} V", flush=True)
    return figures


def loop_sites(temp):
    """The loop-gain sites at a temperature, each as (state, control voltage, code)."""
    # Only the states with both sides alike hold the amplifier's balance (2 Isteal = Icp) once the idle
    # currents go to rep, so the sites sit at both idle and both on.
    sites = [(state, point, NOMINAL_CODE) for state in STATES for point in CONTROL_POINTS]
    # Hot, the Miller zero's resistor comes close to 1/gm of the stealing transistor at the ends of
    # the trim, so read those codes there too, at the ends and the middle of the range, where the
    # nominal code's margin is least and most, with both sides idle, the state that holds lock.
    if temp >= EDGE_TEMP:
        sites += [("idle", point, code) for code in EDGE_CODES for point in EDGE_POINTS]
    return sites


def site_name(site):
    state, point, code = site
    return f"{state}{round(1000 * point)}" + ("" if code == NOMINAL_CODE else f"t{code}")


def site_label(site):
    state, point, code = site
    return f"code {code}, {STATES[state]} at {point:.2f} V"


def site_instances(sites):
    """A control voltage source and a pump site a site; the nominal code takes the deck's code levels."""
    lines = []
    for site in sites:
        state, point, code = site
        name = site_name(site)
        switches = SWITCHES[state]
        if code == NOMINAL_CODE:
            levels = "n3 n2 n1 n0"
        else:
            levels = " ".join("high" if (code >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
        lines += [f"v{name} out{name} 0 {point:g}", f"x{name} vdd vbench 0 {switches} {levels} out{name} site"]
    return lines


def loop_gain_control(sites):
    """The control block that writes every site's loop gain to cp_ac.dat, real and imaginary parts.

    Tian's method at each break: Tv = -v(rep)/v(repamp) with the voltage injected, Ti = -iw/(iw + 1)
    with the current injected, iw the current from the pump side into the amplifier side, and the
    loop gain T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    names = [site_name(site) for site in sites]
    lines = [".control", *[f"alter @v.x{name}.vbreak[acmag]=1" for name in names], AC_SWEEP]
    for name in names:
        lines += [f"alter @v.x{name}.vbreak[acmag]=0", f"alter @i.x{name}.ibreak[acmag]=1"]
    lines.append(AC_SWEEP)
    for name in names:
        lines += [f"let tv{name} = -ac1.v(x{name}.rep)/ac1.v(x{name}.repamp)",
                  f"let iw{name} = -ac2.i(v.x{name}.vbreak)",
                  f"let ti{name} = -iw{name}/(iw{name} + 1)",
                  f"let loop{name} = (tv{name}*ti{name} - 1)/(tv{name} + ti{name} + 2)",
                  f"let re{name} = real(loop{name})", f"let im{name} = imag(loop{name})"]
    lines += [f"wrdata cp_ac.dat {' '.join(f're{name} im{name}' for name in names)}", ".endc"]
    return lines


def site_margins(columns, sites):
    """DC gain (dB), crossover and phase margin of each site's loop gain, from the columns of cp_ac.dat."""
    frequency, *parts = columns
    if len(parts) != 2 * len(sites):
        raise sim.SimError(f"cp_ac.dat has {len(parts)} gain columns, not {2 * len(sites)}")
    results = []
    for site, real, imaginary in zip(sites, parts[0::2], parts[1::2]):
        gain = real + 1j * imaginary
        try:
            margin, crossover = measure.phase_margin(frequency, gain)
        except measure.MeasureError as problem:
            raise sim.SimError(f"loop gain, {site_label(site)}: {problem}") from None
        results.append((20 * np.log10(abs(gain[0])), crossover, margin))
    return results


def margin_figures(sites, margins):
    """The worst margin over every site, and over each edge code that ran."""
    if not sites or len(margins) != len(sites):
        raise sim.SimError(f"{len(margins)} margins for {len(sites)} loop-gain sites")
    figures = {"pm_min_deg": min(margins)}
    for code in EDGE_CODES:
        at_code = [margin for site, margin in zip(sites, margins) if site[2] == code]
        if at_code:
            figures[f"pm_code{code}_min_deg"] = min(at_code)
    return figures


def amplifier_margins(corner):
    """Margin figures of the amplifier loop, and the crossovers of the nominal code's sites."""
    sites = loop_sites(corner.temp)
    names = [site_name(site) for site in sites]
    instances = "\n".join(site_instances(sites))

    # power up every site
    print(f"amplifier loop gain: power-up of {len(sites)} sites", flush=True)
    nodesets, lowest, highest = powered_start(corner, "benches/cp_ac.sp", "cp_ac", [f"x{name}" for name in names],
                                              params=code_bits(NOMINAL_CODE), extra=instances, setup=[],
                                              span=AC_START)
    # rep at its site's control voltage, where the amplifier holds it, for an amplifier loop that still
    # rings at the end of the power-up run (as it did with the Miller capacitor on vss in a scratch run)
    held = [f".nodeset v(x{name}.{node})={point:g}"
            for name, (_, point, _) in zip(names, sites) for node in ("rep", "repamp")]
    print(f"  ctl {lowest:.3f} to {highest:.3f} V", flush=True)

    # inject at every break
    print("amplifier loop gain", flush=True)
    sim.run(corner, "benches/cp_ac.sp", "cp_ac", params=code_bits(NOMINAL_CODE), outputs=["cp_ac.dat"],
            extra="\n".join([instances, nodesets, *held, *loop_gain_control(sites)]))
    results = site_margins(sim.read_columns(corner.folder / "cp_ac.dat"), sites)
    for site, (gain, crossover, margin) in zip(sites, results):
        print(f"  {site_label(site)}: dc gain {gain:.1f} dB, crossover {crossover / 1e6:.1f} MHz, "
              f"margin {margin:.1f} deg", flush=True)
    crossovers = [crossover for site, (_, crossover, _) in zip(sites, results) if site[2] == NOMINAL_CODE]
    return margin_figures(sites, [margin for _, _, margin in results]), crossovers


def measure_bench(corner):
    figures = {}

    # currents against vctrl, the down current as the up current less the net current with both on
    print("pump currents", flush=True)
    start, _, _ = powered_start(corner, "benches/cp_dc.sp", "cp_dc", DC_SITES, params=code_bits(NOMINAL_CODE),
                               span=DC_START)
    sweep = [".control", f"dc vctrl {CONTROL_POINTS[0]} {CONTROL_POINTS[-1]} 0.05", "let up = vctrl#branch",
             "let down = vctrl#branch - eboth#branch", "let code0 = etrim0#branch", "let code8 = etrim8#branch",
             "let code15 = etrim15#branch", "wrdata cp_dc.dat up down code0 code8 code15", ".endc"]
    sim.run(corner, "benches/cp_dc.sp", "cp_dc", params=code_bits(NOMINAL_CODE), outputs=["cp_dc.dat"],
            extra="\n".join([start, *sweep]))
    vctrl, up, down, code0, code8, code15 = sim.read_columns(corner.folder / "cp_dc.dat")
    check_sweep(vctrl)
    try:
        figures["mismatch_pct"] = measure.mismatch_pct(up, down)
        middle = int(np.argmin(np.abs(vctrl - 0.35)))
        figures["icp_up_ua"] = 1e6 * up[middle]
        figures["icp_down_ua"] = 1e6 * down[middle]
        figures["icp_t0_ua"] = 1e6 * code0[middle]
        figures["icp_t8_ua"] = 1e6 * code8[middle]
        figures["icp_t15_ua"] = 1e6 * code15[middle]
        figures["trim_ratio_err_pct"] = cp_measure.trim_ratio_error_pct(code0[middle], code8[middle], code15[middle])
    except measure.MeasureError as problem:
        raise sim.SimError(f"pump currents: {problem}") from None
    for point, i_up, i_down in zip(vctrl, up, down):
        print(f"  {point:.2f} V: up {1e6 * i_up:.3f} uA, down {1e6 * i_down:.3f} uA", flush=True)

    # amplifier loop gain, both idle and both on, across the range
    margins, crossovers = amplifier_margins(corner)
    figures.update(margins)
    # charge a cycle into out at zero phase error, from the detector's overlapping pulses
    up_at = [up[int(np.argmin(np.abs(vctrl - point)))] for point in CONTROL_POINTS]
    figures.update(charge_run(corner, min(crossovers), up_at))
    return figures


if __name__ == "__main__":
    sim.main(measure_bench)
