"""Charge pump bench: mismatch, amplifier loop margin and trim."""

import numpy as np

from legpll import cp_measure, measure, noise, sim

CONTROL_POINTS = (0.25, 0.30, 0.35, 0.40, 0.45)
NOMINAL_CODE = 10
CHARGE_POINTS = (0.25, 0.30, 0.45)
START_TIME = 100e-9
START_WINDOW = 2e-9
DC_SITES = ("xup.xcp", "xdown.xcp", "xtrim0.xcp", "xtrim8.xcp", "xtrim15.xcp")
PERIOD = 2.5e-9
CHARGE_CYCLES = 4


def code_bits(code):
    return {f"nominal{bit}": (code >> bit) & 1 for bit in range(4)}


def check_sweep(vctrl):
    """Fail unless a current sweep holds every control point."""
    for point in CONTROL_POINTS:
        if not np.any(np.isclose(vctrl, point)):
            raise sim.SimError(f"the current sweep holds no point at {point} V")


def start_nodesets(path, sites):
    """A .nodeset line for every node at the end of a power-up run, and the range of ctl there;
    the run must hold the amplifier outputs of that many sites."""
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
    lines = [f".nodeset v({name})={level:.6g}" for name, level in levels.items()]
    return "\n".join(lines), min(control), max(control)


def powered_start(corner, deck, name, sites, params=None, extra=""):
    """Node sets from a power-up transient of a DC deck, at the first control point of its sweep.

    The wide matched devices of the pump send ngspice's own operating point search to voltages
    where the device models return NaN (ff_cold) or through long gmin stepping; from the settled end
    of a power-up run every operating point of the sweep starts next to its answer.
    """
    ctl = [f".ic v({site}.ctl)=0.33" for site in sites]
    control = [".options chgtol=1e-16", *ctl, ".control", f"alter vctrl dc={CONTROL_POINTS[0]}",
               f"tran 20p {START_TIME * 1e9:g}n {(START_TIME - START_WINDOW) * 1e9:g}n 100p uic",
               "set filetype=ascii", f"write {name}_start.raw all", ".endc"]
    sim.run(corner, deck, f"{name}_start", params=params, outputs=[f"{name}_start.raw"],
            extra="\n".join(filter(None, [extra, *control])))
    return start_nodesets(corner.folder / f"{name}_start.raw", len(sites))


def measure_bench(corner):
    figures = {}

    # currents against vctrl
    print("pump currents", flush=True)
    start, _, _ = powered_start(corner, "benches/cp_dc.sp", "cp_dc", DC_SITES, params=code_bits(NOMINAL_CODE))
    sweep = [".control", f"dc vctrl {CONTROL_POINTS[0]} {CONTROL_POINTS[-1]} 0.05", "let up = vctrl#branch",
             "let down = -edown#branch", "let code0 = etrim0#branch", "let code8 = etrim8#branch",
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

    # charge a cycle into out at zero phase error, from the detector's overlapping pulses
    print("charge a cycle at zero phase error, 400 MHz through the detector", flush=True)
    sim.run(corner, "benches/cp_charge.sp", "cp_charge", outputs=["cp_charge.dat"])
    time, *currents = sim.read_columns(corner.folder / "cp_charge.dat")
    if len(currents) != len(CHARGE_POINTS):
        raise sim.SimError(f"cp_charge.dat has {len(currents)} current columns, not {len(CHARGE_POINTS)}")
    for point, current in zip(CHARGE_POINTS, currents):
        try:
            charge = cp_measure.charge_per_cycle(time, current, PERIOD, CHARGE_CYCLES)
        except measure.MeasureError as problem:
            raise sim.SimError(f"charge a cycle at {point} V: {problem}") from None
        key = f"charge_{round(1000 * point)}_fc"
        figures[key] = 1e15 * charge
        print(f"  {point:.2f} V: {1e15 * charge:+.4f} fC a cycle, {1e12 * charge / up[middle]:+.3f} ps of "
              f"static error at the up current", flush=True)

    # amplifier loop gain, up on and down on, across the range
    print("amplifier loop gain: power-up", flush=True)
    sim.run(corner, "benches/cp_ac_start.sp", "cp_ac_start", params=code_bits(NOMINAL_CODE),
            outputs=["cp_ac_start.raw"])
    nodesets, lowest, highest = start_nodesets(corner.folder / "cp_ac_start.raw", 2 * len(CONTROL_POINTS))
    # rep at its site's control voltage, where the amplifier holds it, for an amplifier loop that still
    # rings at the end of the power-up run (as it did with the Miller capacitor on vss in a scratch run)
    held = [f".nodeset v(x{state}{round(1000 * point)}.{node})={point:g}"
            for state in ("up", "down") for point in CONTROL_POINTS for node in ("rep", "repamp")]
    nodesets = "\n".join([nodesets, *held])
    print(f"  ctl {lowest:.3f} to {highest:.3f} V", flush=True)
    print("amplifier loop gain", flush=True)
    sim.run(corner, "benches/cp_ac.sp", "cp_ac", params=code_bits(NOMINAL_CODE), outputs=["cp_ac.dat"],
            extra=nodesets)
    columns = sim.read_columns(corner.folder / "cp_ac.dat")
    frequency = columns[0]
    expected = 2 * 2 * len(CONTROL_POINTS)
    if len(columns) - 1 != expected:
        raise sim.SimError(f"cp_ac.dat has {len(columns) - 1} gain columns, not {expected}")
    margins = []
    index = 1
    for state in ("up", "down"):
        for point in CONTROL_POINTS:
            gain = columns[index] + 1j * columns[index + 1]
            index += 2
            try:
                margin, crossover = measure.phase_margin(frequency, gain)
            except measure.MeasureError as problem:
                raise sim.SimError(f"loop gain, {state} on at {point} V: {problem}") from None
            print(f"  {state} on at {point:.2f} V: dc gain {20 * np.log10(abs(gain[0])):.1f} dB, "
                  f"crossover {crossover / 1e6:.1f} MHz, margin {margin:.1f} deg", flush=True)
            margins.append(margin)
    figures["pm_min_deg"] = min(margins)
    return figures


if __name__ == "__main__":
    sim.main(measure_bench)
