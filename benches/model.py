"""Model bench"""

import sys
from pathlib import Path

# Python puts this script's folder first on the path, where this file would shadow the model
# package of the same name, so drop it.
if sys.path and Path(sys.path[0]).resolve() == Path(__file__).resolve().parent:
    sys.path.pop(0)

from legpll import sim  # noqa: E402
from model import fit  # noqa: E402
from model import loop as model_loop  # noqa: E402

def measure_bench(corner):
    source = f"model bench (benches/model.py) at {corner.name}, wl {corner.wl:g}, on {sim.commit_label()}"
    params = fit.fit(corner, source)
    params.to_json(corner.folder / "model_params.json")
    print(f"parameters in {corner.folder / 'model_params.json'}", file=sys.stderr, flush=True)

    # divider against the fastest band at the top tap, the table's last level
    f_osc_max = max(row[-1] for row in params.band_table)
    figures = {"div_headroom_pct": 100 * (params.div_fmax_hz / f_osc_max - 1),
               "div_fmax_ghz": params.div_fmax_hz / 1e9, "osc_max_ghz": f_osc_max / 1e9}
    if params.div_fmax_hz >= fit.DIV_LIMIT:
        print(f"the divider counts right at the search limit of {fit.DIV_LIMIT / 1e9:g} GHz, so the headroom "
              "is at least the figure given", file=sys.stderr, flush=True)

    try:
        figures |= model_loop.loop_figures(params)
    except model_loop.ModelError as problem:
        raise sim.SimError(str(problem)) from None
    return figures


if __name__ == "__main__":
    sim.main(measure_bench)
