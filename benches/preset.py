"""Preset bench."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from legpll import measure, pfd_measure, sim

REF_PERIOD = 2.5e-9
FB_PERIOD = 2.381e-9
SETTLE_CYCLES = 64
# A 20 MHz beat takes 20 reference cycles, and the checked part holds two of them, so every relative
# phase of ref and fb is seen twice there.
BEAT_CYCLES = 20
CHECKED_CYCLES = 2 * BEAT_CYCLES
SEGMENT = (SETTLE_CYCLES + CHECKED_CYCLES) * REF_PERIOD
# The clocks start this many cycles before each tap's checked part and run to the segment's end;
# while the tap settles before that they are held low, since their edges set the time step.
CLOCK_LEAD = 8
DRIFT_DELAY = 100e-9

# segment codes and tap fractions
TAPS = (("10", 9 / 14), ("00", 5 / 14), ("01", 7 / 14))


def clocked_through(time, ref, fb, vdd):
    """Fail unless both clocks run through the checked part of every tap, at 400 and 420 MHz."""
    for index in range(len(TAPS)):
        start, stop = index * SEGMENT + SETTLE_CYCLES * REF_PERIOD, (index + 1) * SEGMENT
        for name, wave, period in (("ref", ref, REF_PERIOD), ("fb", fb, FB_PERIOD)):
            edges = measure.crossings(time, wave, vdd / 2)
            inside = np.count_nonzero((edges >= start) & (edges <= stop))
            if inside < (stop - start) / period - 2:
                raise sim.SimError(f"{name} rose {inside} times in the checked part of tap {TAPS[index][0]}, "
                                   f"fewer than its {(stop - start) / period:.0f} periods")


def measure_bench(corner):
    figures = {}

    # the two runs side by side, each in a folder of its own
    print(f"tap sequence 10, 00, 01 with ref 400 MHz and fb 420 MHz from cycle {SETTLE_CYCLES - CLOCK_LEAD} of "
          "each tap, hold high; beside it, preset to 0.35 V, then pre low with hold high", flush=True)
    taps, hold = corner.part("taps"), corner.part("hold")
    params = {"segment": f"{SEGMENT:g}", "stop": f"{3 * SEGMENT:g}",
              "clock_on": f"{(SETTLE_CYCLES - CLOCK_LEAD) * REF_PERIOD:g}"}
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(sim.run, taps, "benches/preset.sp", "preset", params=params, outputs=["preset.dat"]),
                pool.submit(sim.run, hold, "benches/preset_hold.sp", "preset_hold", outputs=["preset_hold.dat"])]
        for run in runs:
            run.result()

    print("tap sequence", flush=True)
    time, vctrl, c1, up, dn, psel1, psel0, ref, fb = sim.read_columns(taps.folder / "preset.dat")
    if max(up.max(), dn.max()) > corner.vdd / 2:
        raise sim.SimError("up or down switched while hold was high")
    clocked_through(time, ref, fb, corner.vdd)

    # check each tap over its last two beats
    errors = []
    try:
        for index, (code, fraction) in enumerate(TAPS):
            start = index * SEGMENT + SETTLE_CYCLES * REF_PERIOD
            error = pfd_measure.tap_error(time, vctrl, fraction * corner.vdd, start, (index + 1) * SEGMENT)
            print(f"  code {code}: {fraction * corner.vdd:.4f} V ideal, worst error {1e3 * error:+.3f} mV", flush=True)
            errors.append(abs(error))

        # settle from the 0.45 V tap to the 0.25 V tap
        switch = measure.crossings(time, psel1, corner.vdd / 2, rising=False)
        switch = switch[switch > SEGMENT / 2][0]
        window = (time >= SEGMENT + SETTLE_CYCLES * REF_PERIOD) & (time <= 2 * SEGMENT)
        final = float(np.mean(vctrl[window]))
        step = (TAPS[0][1] - TAPS[1][1]) * corner.vdd
        settle = pfd_measure.settle_time(time, vctrl, switch, final, 0.005 * step, stop=2 * SEGMENT)
    except measure.MeasureError as problem:
        raise sim.SimError(f"preset taps: {problem}") from None
    print(f"  {1e3 * step:.0f} mV step settles to 0.5 % in {1e9 * settle:.1f} ns", flush=True)
    figures["tap_error_mv"] = 1e3 * max(errors)
    figures["tap_settle_ns"] = 1e9 * settle

    print("preset release", flush=True)
    time, vctrl, c1, up, dn, pre = sim.read_columns(hold.folder / "preset_hold.dat")
    if max(up.max(), dn.max()) > corner.vdd / 2:
        raise sim.SimError("up or down switched while hold was high")
    try:
        release = measure.crossings(time, pre, corner.vdd / 2, rising=False)[0]
        before = float(np.interp(release - 1e-9, time, vctrl))
        after = float(np.interp(release + DRIFT_DELAY, time, vctrl))
        drift = pfd_measure.drift_rate(time, vctrl, release + DRIFT_DELAY, time[-1])
    except (measure.MeasureError, IndexError) as problem:
        raise sim.SimError(f"preset release: {problem}") from None
    print(f"  release step {1e3 * (after - before):+.3f} mV, then {1e-3 * drift:+.4f} mV/us "
          f"over {1e9 * (time[-1] - release - DRIFT_DELAY):.0f} ns", flush=True)
    figures["hold_drift_mv_per_us"] = 1e-3 * drift
    return figures


if __name__ == "__main__":
    sim.main(measure_bench)
