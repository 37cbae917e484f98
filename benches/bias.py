"""Bias bench: start-up from a supply ramp and the reference currents."""

import numpy as np

from legpll import cp_measure, measure, sim

RAMP_START = 1e-9
FINAL_WINDOW = 20e-9


def measure_bench(corner):
    print("supply ramp", flush=True)
    sim.run(corner, "benches/bias.sp", "bias", outputs=["bias.dat"])
    time, icp, ivco, supply, vdd = sim.read_columns(corner.folder / "bias.dat")

    # settled values over the end of the run
    final = time >= time[-1] - FINAL_WINDOW
    icp_final = float(np.mean(icp[final]))
    ivco_final = float(np.mean(ivco[final]))
    supply_final = float(np.mean(supply[final]))
    vdd_final = float(np.mean(vdd[final]))
    print(f"  icp_ref {1e6 * icp_final:.3f} uA, ivco_ref {1e6 * ivco_final:.3f} uA, "
          f"bias supply {1e6 * supply_final:.2f} uA at {vdd_final:.3f} V", flush=True)

    try:
        startup = max(cp_measure.settle_time(time, icp, RAMP_START, icp_final),
                      cp_measure.settle_time(time, ivco, RAMP_START, ivco_final))
    except measure.MeasureError as problem:
        raise sim.SimError(f"start-up: {problem}") from None

    # the reference branches sink from their loads, so they are counted here too
    power = vdd_final * (supply_final + icp_final + ivco_final)
    return {
        "startup_ns": 1e9 * startup,
        "icp_ref_ua": 1e6 * icp_final,
        "ivco_ref_ua": 1e6 * ivco_final,
        "icp_ref_x_rscale_ua": 1e6 * icp_final * corner.rscale,
        "power_bias_uw": 1e6 * power,
    }


if __name__ == "__main__":
    sim.main(measure_bench)
