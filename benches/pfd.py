"""Phase detector bench."""

from legpll import measure, pfd_measure, sim

SETTLE = 6e-9


def measure_bench(corner):
    print("zero phase error, 400 MHz into the pump", flush=True)
    sim.run(corner, "benches/pfd.sp", "pfd", outputs=["pfd.dat"])
    time, ref, fb, up, upb, dn, dnb, vctrl = sim.read_columns(corner.folder / "pfd.dat")
    half = corner.vdd / 2

    # measure at the 50 % points after start-up
    try:
        pulses = pfd_measure.overlaps(time, up, dn, half, after=SETTLE)
        skew_up = pfd_measure.complement_skew(time, up, upb, half, after=SETTLE)
        skew_dn = pfd_measure.complement_skew(time, dn, dnb, half, after=SETTLE)
        input_offset = measure.edge_offsets(measure.crossings(time, ref, half)[-8:],
                                            measure.crossings(time, fb, half))
    except measure.MeasureError as problem:
        raise sim.SimError(f"pfd waveforms: {problem}") from None
    print(f"  {pulses.size} cycles, overlap {1e12 * pulses.min():.1f} to {1e12 * pulses.max():.1f} ps", flush=True)
    print(f"  ref to fb edge offset {1e12 * abs(input_offset).max():.2f} ps, vctrl {vctrl[-1]:.3f} V", flush=True)

    return {
        "reset_pulse_ps": 1e12 * float(pulses.mean()),
        "skew_up_upb_ps": 1e12 * skew_up,
        "skew_dn_dnb_ps": 1e12 * skew_dn,
    }


if __name__ == "__main__":
    sim.main(measure_bench)
