"""Lock detector bench: window thresholds by bounded bisection."""

import numpy as np

from legpll import lockdet_measure, sim
from legpll.measure import MeasureError

DECK = "benches/lockdet.sp"
DEFAULT_CODE = 1

# trial timing; the deck's run of 5.8 ns ends just after the last read
START = 0.3e-9
PERIOD = 2.5e-9
CYCLES = 3
READ_DELAY = 0.45e-9

# default code's search in ps, and the other codes' expected share of its threshold
DEFAULT_RANGE = (8.0, 72.0)
DEFAULT_STEPS = 5
EXPECTED_RATIO = {0: 0.5, 2: 1.7, 3: 2.25}


def sample_times():
    return START + np.arange(CYCLES) * PERIOD + READ_DELAY


class Trials:
    """Runs of the deck, one a code and round, with fb early in one trial and late in the other."""

    def __init__(self, corner, label=""):
        self.corner = corner
        self.label = label
        self.count = 0
        self.cpu_seconds = 0.0

    def __call__(self, code, errors):
        params = {"sel1": code >> 1, "sel0": code & 1, "start": f"{START * 1e9:g}n", "period": f"{PERIOD * 1e9:g}n"}
        # a side whose search is over still runs, at 30 ps, and its result is dropped
        for side in ("early", "late"):
            params[side] = f"{errors.get(side, 30.0):.3f}p"
        self.count += 1
        name = f"lockdet_{self.count:02d}"
        wanted = ", ".join(f"{side} {error:.2f} ps" for side, error in errors.items())
        print(f"  {self.label}code {code:02b}: {wanted}", flush=True)
        sim.run(self.corner, DECK, name, params=params, outputs=["lockdet.dat"])
        self.cpu_seconds += sim.last_cpu()
        time, early, late, stray_early, stray_late = sim.read_columns(self.corner.folder / "lockdet.dat")
        samples = sample_times()
        vdd = self.corner.vdd
        try:
            results = {"early": lockdet_measure.asserted_every_cycle(time, early, samples, vdd),
                       "late": lockdet_measure.asserted_every_cycle(time, late, samples, vdd)}
            for side, stray in (("late", stray_early), ("early", stray_late)):
                if not lockdet_measure.quiet_every_cycle(time, stray, samples, vdd):
                    raise MeasureError(f"the other flag is asserted in the {side} trial")
        except MeasureError as problem:
            raise sim.SimError(f"{name}: {problem}") from None
        print(f"    {self.label}" + ", ".join(f"{side} {'trips' if results[side] else 'quiet'}" for side in errors),
              flush=True)
        return {side: results[side] for side in errors}


def search(trials, code, ranges, steps):
    print(f"window code {code:02b}, {steps} steps", flush=True)
    try:
        return lockdet_measure.search_thresholds(lambda errors: trials(code, errors), ranges, steps)
    except MeasureError as problem:
        raise sim.SimError(f"code {code:02b}: {problem}") from None


def measure_bench(corner):
    trials = Trials(corner)

    # default window
    default = search(trials, DEFAULT_CODE, {"early": DEFAULT_RANGE, "late": DEFAULT_RANGE}, DEFAULT_STEPS)
    trip_min, trip_max = lockdet_measure.trip_span(default["early"], default["late"])
    figures = {"trip_min_ps": trip_min, "trip_max_ps": trip_max,
               "trip_early_ps": default["early"], "trip_late_ps": default["late"]}

    print(f"{trials.count} runs, {trials.cpu_seconds:.0f} s of ngspice CPU", flush=True)
    return figures


if __name__ == "__main__":
    sim.main(measure_bench)
