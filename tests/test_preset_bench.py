"""The preset bench's checked part and clock check"""

import numpy as np
import pytest

from benches import preset
from legpll import sim

VDD = 0.7
STEP = 50e-12


def clocks(ref_stop=None, fb_stop=None):
    """Square ref and fb from each segment's clock start to its end, as the deck drives them; a clock
    can be cut off at an absolute time."""
    time = np.arange(0, len(preset.TAPS) * preset.SEGMENT + STEP / 2, STEP)
    waves = []
    for period, stop in ((preset.REF_PERIOD, ref_stop), (preset.FB_PERIOD, fb_stop)):
        offset = time % preset.SEGMENT - (preset.SETTLE_CYCLES - preset.CLOCK_LEAD) * preset.REF_PERIOD
        high = (offset >= 0) & (offset % period < period / 2)
        if stop is not None:
            high &= time < stop
        waves.append(np.where(high, VDD, 0.0))
    return time, *waves


def test_checked_part_holds_two_whole_beats():
    beat = preset.REF_PERIOD * preset.FB_PERIOD / (preset.REF_PERIOD - preset.FB_PERIOD)
    checked = preset.SEGMENT - preset.SETTLE_CYCLES * preset.REF_PERIOD
    print(f"checked part {checked * 1e9:.1f} ns, beat {beat * 1e9:.2f} ns")
    assert checked == pytest.approx(100e-9)
    assert checked / beat == pytest.approx(2.0, abs=2e-3)
    assert preset.SEGMENT == pytest.approx(260e-9)


def test_clocks_through_every_checked_part_pass():
    preset.clocked_through(*clocks(), VDD)


@pytest.mark.parametrize("cut", [{"fb_stop": 2 * preset.SEGMENT + 200e-9}, {"ref_stop": preset.SEGMENT - 30e-9}])
def test_a_clock_that_stops_early_fails(cut):
    name = "fb" if "fb_stop" in cut else "ref"
    print(f"{name} cut at {1e9 * next(iter(cut.values())):.0f} ns")
    with pytest.raises(sim.SimError, match=f"^{name} rose"):
        preset.clocked_through(*clocks(**cut), VDD)


def test_a_clock_that_never_runs_fails():
    time, ref, fb = clocks()
    with pytest.raises(sim.SimError, match="fb rose 0 times"):
        preset.clocked_through(time, ref, np.zeros_like(fb), VDD)
