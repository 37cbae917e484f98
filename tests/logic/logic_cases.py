"""Self-checking cases of legpll_logic around the model"""

import math
import os
from pathlib import Path

import cocotb

import expect
from model.analog import AnalogSide
from model.coldstart import Harness, settled
from model.params import Params

ROOT = Path(__file__).resolve().parents[2]
PARAMS = Path(os.environ.get("LEGPLL_LOGIC_PARAMS", ROOT / "tests" / "cases" / "model_tt.json"))
LOCK_TIME_LIMIT_S = 3e-6
SEQUENCE_CYCLES = 3000
TRACK_TIMEOUT = 2000
# the lock tolerance on frequency covers the control ripple of one reference cycle
FREQUENCY_TOLERANCE = 0.005
# the count difference of the fraction cases is off its true value by at most 1.9 counts, and their trim
# figure is placed 2.2 counts from a code boundary
QUANTISATION_ERRORS = (-1.9, -1.0, 0.0, 1.0, 1.9)
BOUNDARY_COUNTS = 2.2


def typical():
    return Params.from_json(PARAMS)


def log(dut, text):
    dut._log.info(text)


def margin_of(dut):
    return int(dut.BAND_MARGIN_PERMILLE.value)


async def start(dut, params, n):
    """Reset the logic around a fresh analog side and set N inside BIAS."""
    harness = Harness(dut, AnalogSide(params))
    await harness.reset()
    await harness.write("nsel", n - 8)
    harness.target = await harness.read("target")
    harness.margin = margin_of(dut)
    return harness


async def lock_up(dut, params, n):
    harness = await start(dut, params, n)
    await harness.run(SEQUENCE_CYCLES, until=settled)
    assert harness.outputs["lock"], f"no lock at N = {n}, ended in {harness.state}"
    return harness


def check_clean(harness):
    assert not harness.problems, "; ".join(harness.problems[:5])


def check_frequency(harness, n):
    frequency = harness.observed["freq_hz"]
    goal = n * harness.side.params.fref
    assert abs(frequency / goal - 1) < FREQUENCY_TOLERANCE, f"{frequency / 1e9:.4f} GHz in lock, not {goal / 1e9:g} GHz"


def check_codes(harness, params, n):
    """The band and trim the logic chose against those that the parameter set allows."""
    bands = expect.expected_bands(params, n, harness.margin)
    assert harness.outputs["band"] in bands, f"band {harness.outputs['band']}, expected {sorted(bands)}"
    trims = expect.expected_trims(params, n, harness.outputs["band"], harness.target)
    assert harness.outputs["trim"] in trims, f"trim {harness.outputs['trim']}, expected {sorted(trims)}"


async def cold_start(dut, n):
    params = typical()
    harness = await lock_up(dut, params, n)
    lock_time = harness.lock_cycle * harness.period
    await harness.run(100)
    log(dut, f"N {n}: lock after {harness.lock_cycle} cycles ({lock_time * 1e6:.3f} us), band "
             f"{harness.outputs['band']}, trim {harness.outputs['trim']}, vctrl {harness.observed['vctrl']:.4f} V "
             f"100 cycles later")
    assert harness.outputs["lock"], "lock lost after it was reached"
    assert lock_time <= LOCK_TIME_LIMIT_S, f"lock took {lock_time * 1e6:.3f} us"
    check_codes(harness, params, n)
    check_frequency(harness, n)
    vctrl = harness.observed["vctrl"]
    assert params.tap_volts[0] <= vctrl <= params.tap_volts[2], f"locked at vctrl {vctrl:.3f} V"
    assert not harness.outputs["lol"], "the loss-of-lock flag is set after a clean cold start"
    check_clean(harness)


@cocotb.test()
async def cold_start_n8(dut):
    """Cold start at N = 8 on the typical set: lock within 3 us, band and trim as the set predicts."""
    await cold_start(dut, 8)


@cocotb.test()
async def cold_start_n9(dut):
    """Cold start at N = 9 on the typical set."""
    await cold_start(dut, 9)


@cocotb.test()
async def cold_start_n10(dut):
    """Cold start at N = 10 on the typical set."""
    await cold_start(dut, 10)


async def band_edge(dut, fraction):
    """Scale every band so that the target lies a fraction of a band step above band b's low-tap frequency."""
    params = typical()
    n = 8
    margin = margin_of(dut)
    band = min(expect.expected_bands(params, n, margin))
    band = min(max(band, 2), expect.BANDS - 3)
    oscillator_low = [expect.window_count(params, code, params.tap_volts[0], 1) * params.fref for code in (band, band + 1)]
    edge = oscillator_low[0] + fraction * (oscillator_low[1] - oscillator_low[0])
    changed = expect.scaled(params, n * params.fref / edge)
    expected = expect.expected_bands(changed, n, margin)

    harness = await lock_up(dut, changed, n)
    await harness.run(100)
    log(dut, f"target {fraction:g} of a step past band {band}: band {harness.outputs['band']}, expected "
             f"{' or '.join(map(str, sorted(expected)))}, lock at vctrl {harness.observed['vctrl']:.3f} V")
    assert harness.outputs["band"] in expected, f"band {harness.outputs['band']}, expected {sorted(expected)}"
    check_frequency(harness, n)
    vctrl = harness.observed["vctrl"]
    assert changed.tap_volts[0] <= vctrl <= changed.tap_volts[2], f"locked at vctrl {vctrl:.3f} V"
    check_clean(harness)
    return band, expected


@cocotb.test()
async def band_edge_far(dut):
    """Target 0.9 of a step past band b at the 0.25 V tap (table scaled): the band that the margin rule keeps."""
    await band_edge(dut, 0.9)


@cocotb.test()
async def band_edge_inside_margin(dut):
    """Target 0.1 of a step past band b (table scaled), inside the margin: band b - 1 is kept."""
    band, expected = await band_edge(dut, 0.1)
    assert expected == {band - 1}, "the target is not inside the margin of band b"


def fraction_set(params, n, low_fraction, high_fraction, target, margin):
    """Replace the chosen band by a line whose gain counts are n_low + low_fraction and m + high_fraction.

    m is picked so that the true trim figure sits just over 1.9 counts from a code boundary, on the side
    toward which the count's quantisation pushes it, so that only a count good to that keeps the nearest code.
    """
    band = min(expect.expected_bands(params, n, margin))
    low_volts, middle_volts = params.tap_volts[0], params.tap_volts[1]
    per_count = params.fref / expect.GAIN_CYCLES
    low_count = math.floor(expect.window_count(params, band, low_volts, expect.GAIN_CYCLES))
    original = expect.window_count(params, band, middle_volts, expect.GAIN_CYCLES) - low_count
    # quantisation lowers the count difference when the fractions rise from low to high tap, and raises it otherwise
    rising = high_fraction > low_fraction
    goal = expect.GAIN_CYCLES * n
    best = None
    for difference in range(20, 600):
        true_difference = difference + high_fraction - low_fraction
        if low_count + difference + high_fraction < goal + 2 or true_difference <= BOUNDARY_COUNTS:
            continue
        code, position = expect.trim_position(true_difference, n, target)
        if not 1 <= code <= expect.TRIM_CODES - 2:
            continue
        if rising:
            wanted = -0.5 + math.log(true_difference / (true_difference - BOUNDARY_COUNTS)) / math.log(expect.TRIM_STEP)
        else:
            wanted = 0.5 - math.log((true_difference + BOUNDARY_COUNTS) / true_difference) / math.log(expect.TRIM_STEP)
        robust = all(expect.nearest_trim(true_difference + error, n, target) == code for error in QUANTISATION_ERRORS)
        if not robust:
            continue
        score = abs(position - wanted) + 0.001 * abs(difference - original)
        if best is None or score < best[0]:
            best = (score, difference, code)
    assert best is not None, "no count difference gives a trim figure clear of the code boundaries"
    _, difference, code = best
    points = ((low_volts, (low_count + low_fraction) * per_count),
              (middle_volts, (low_count + difference + high_fraction) * per_count))
    return expect.with_straight_band(params, band, points), band, low_count, low_count + difference, code


async def count_fractions(dut, low_fraction, high_fraction):
    params = typical()
    n = 8
    harness = await start(dut, params, n)
    changed, band, low_count, high_count, code = fraction_set(params, n, low_fraction, high_fraction, harness.target,
                                                               harness.margin)
    assert expect.expected_bands(changed, n, harness.margin) == {band}, "the straightened band is no longer the one chosen"
    true_difference = high_count + high_fraction - low_count - low_fraction
    log(dut, f"band {band}: counts {low_count} + {low_fraction:g} and {high_count} + {high_fraction:g}, "
             f"nearest trim {code}")

    # run on the changed set from a fresh start
    harness = await start(dut, changed, n)
    await harness.run(SEQUENCE_CYCLES, until=settled)
    gain = [window for window in harness.counts if window["length"] == expect.GAIN_CYCLES]
    log(dut, f"gain counts {[(window['tap'], window['count']) for window in gain]}, trim {harness.outputs['trim']}")
    assert harness.outputs["lock"], f"no lock, ended in {harness.state}"
    assert harness.outputs["band"] == band, f"band {harness.outputs['band']}, expected {band}"
    taps = {window["tap"]: window["count"] for window in gain}
    assert taps.get(0) in (low_count, low_count + 1), f"low-tap count {taps.get(0)}, expected {low_count} or one more"
    assert taps.get(1) in (high_count, high_count + 1), f"middle-tap count {taps.get(1)}, expected {high_count} or one more"
    assert harness.outputs["trim"] == code, f"trim {harness.outputs['trim']}, nearest code {code}"
    check_clean(harness)


@cocotb.test()
async def count_fractions_rising(dut):
    """Gain counts of n + 0.05 at the 0.25 V tap and m + 0.95 at 0.35 V (one band straightened): nearest trim."""
    await count_fractions(dut, 0.05, 0.95)


@cocotb.test()
async def count_fractions_falling(dut):
    """Gain counts of n + 0.95 at the 0.25 V tap and m + 0.05 at 0.35 V (one band straightened): nearest trim."""
    await count_fractions(dut, 0.95, 0.05)


async def cannot_calibrate(dut, factor_of_goal, tap, band):
    params = typical()
    n = 8
    reference = expect.window_count(params, band, params.tap_volts[tap], 1) * params.fref
    changed = expect.scaled(params, factor_of_goal * n * params.fref / reference)
    assert expect.cannot_calibrate(changed, n)

    harness = await start(dut, changed, n)
    await harness.run(SEQUENCE_CYCLES, until=settled)
    assert harness.outputs["cal_fail"], f"no CAL_FAIL, ended in {harness.state}"
    held = (harness.outputs["band"], harness.outputs["trim"])
    log(dut, f"CAL_FAIL after {harness.cycle} cycles with band {held[0]}, trim {held[1]}")
    for _ in range(200):
        await harness.step()
        assert harness.state == "CAL_FAIL", f"left CAL_FAIL for {harness.state}"
        assert (harness.outputs["band"], harness.outputs["trim"]) == held, "codes moved in CAL_FAIL"
        assert harness.outputs["hold"] == 1 and not harness.outputs["lock"]
    status = await harness.read("status")
    assert status & 0x04 and (status >> 4) & 0x7 == 7, f"status reads {status:#04x}"
    assert held[0] == band, f"band {held[0]} held, expected {band}"
    check_clean(harness)


@cocotb.test()
async def cal_fail_slowest_band(dut):
    """Every band scaled so that band 0 runs 5 % above the target at the 0.25 V tap: CAL_FAIL, hold high, codes held."""
    await cannot_calibrate(dut, 1.05, 0, 0)


@cocotb.test()
async def cal_fail_fastest_band(dut):
    """Every band scaled so that band 15 runs 5 % below the target at the 0.45 V tap: CAL_FAIL on band 15."""
    await cannot_calibrate(dut, 0.95, 2, 15)


@cocotb.test()
async def cal_fail_track_timeout(dut):
    """The late flag forced high from the end of calibration on (side disturbed): CAL_FAIL 2000 cycles into TRACK."""
    params = typical()
    harness = await start(dut, params, 8)

    def always_late(harness, pins, observed):
        if harness.state in ("TRACK", "LOCKED"):
            observed = dict(observed, late=1)
        return observed

    harness.disturb = always_late
    await harness.run(SEQUENCE_CYCLES, until=lambda harness: harness.state == "TRACK")
    entered = harness.cycle
    await harness.run(SEQUENCE_CYCLES, until=settled)
    log(dut, f"TRACK from cycle {entered}, ended in {harness.state} at cycle {harness.cycle}")
    assert harness.outputs["cal_fail"], f"no CAL_FAIL, ended in {harness.state}"
    assert harness.cycle - entered == TRACK_TIMEOUT, f"CAL_FAIL {harness.cycle - entered} cycles into TRACK"
    await harness.run(20)
    assert harness.outputs["hold"] == 1 and harness.state == "CAL_FAIL"
    check_clean(harness)


@cocotb.test()
async def loss_of_lock_sticky(dut):
    """A 0.5 ns reference phase step in lock (side disturbed): lock drops, the sticky flag stays until a 1 is written."""
    params = typical()
    harness = await lock_up(dut, params, 8)
    await harness.run(50)
    assert not harness.outputs["lol"]

    # phase step
    harness.side.reference_delay += 0.5e-9
    dropped = await harness.run(100, until=lambda harness: not harness.outputs["lock"])
    assert dropped, "lock held through a 0.5 ns phase step"
    assert harness.outputs["lol"], "lock dropped without the sticky flag"
    relocked = await harness.run(SEQUENCE_CYCLES, until=lambda harness: harness.outputs["lock"])
    assert relocked, f"no relock after the phase step, in {harness.state}"
    log(dut, f"relocked at cycle {harness.cycle}")
    assert harness.outputs["lol"], "the sticky flag cleared itself on relock"

    # only a 1 written to the flag's bit clears it
    await harness.write("status", 0x00)
    await harness.write("ldsel", 1)
    await harness.write("status", 0x01)
    await harness.step()
    assert harness.outputs["lol"], "the sticky flag cleared without a 1 written to it"
    await harness.write("status", 0x02)
    await harness.step()
    assert not harness.outputs["lol"], "writing 1 did not clear the sticky flag"
    assert harness.outputs["lock"]
    check_clean(harness)


@cocotb.test()
async def lock_kept_through_three_flags(dut):
    """Three flagged cycles in lock (side disturbed) keep lock and the flag clear, and four drop it."""
    params = typical()
    harness = await lock_up(dut, params, 8)
    await harness.run(50)

    for cycles, drops in ((3, False), (4, True)):
        remaining = [cycles]

        def flagged(harness, pins, observed):
            if remaining[0] > 0:
                remaining[0] -= 1
                return dict(observed, early=1)
            return observed

        harness.disturb = flagged
        await harness.run(cycles + 3)
        harness.disturb = None
        assert bool(harness.outputs["lol"]) == drops, f"{cycles} flagged cycles: sticky flag {harness.outputs['lol']}"
        assert bool(harness.outputs["lock"]) != drops, f"{cycles} flagged cycles: lock {harness.outputs['lock']}"
    check_clean(harness)


@cocotb.test()
async def n_write_in_lock(dut):
    """An N write while locked at N = 8: restart from PRESET, no sticky flag, relock at N = 10."""
    params = typical()
    harness = await lock_up(dut, params, 8)
    await harness.run(20)
    await harness.write("nsel", 2)
    await harness.step()
    assert harness.state == "PRESET", f"{harness.state} after the N write"
    assert harness.outputs["nsel"] == 2
    harness.lock_cycle = None
    start = harness.cycle
    await harness.run(SEQUENCE_CYCLES, until=settled)
    assert harness.outputs["lock"], f"no relock at N = 10, ended in {harness.state}"
    log(dut, f"relocked at N = 10 after {harness.cycle - start} cycles, band {harness.outputs['band']}")
    await harness.run(50)
    assert not harness.outputs["lol"], "the N write set the sticky flag"
    check_codes(harness, params, 10)
    check_frequency(harness, 10)
    check_clean(harness)


@cocotb.test()
async def recalibrate_in_lock(dut):
    """A recalibrate write while locked at N = 9: restart from PRESET, no sticky flag, codes as predicted again."""
    params = typical()
    harness = await lock_up(dut, params, 9)
    await harness.write("ctrl", 0x01)
    await harness.step()
    assert harness.state == "PRESET", f"{harness.state} after the recalibrate write"
    await harness.run(SEQUENCE_CYCLES, until=settled)
    assert harness.outputs["lock"], f"no relock, ended in {harness.state}"
    assert not harness.outputs["lol"], "recalibration set the sticky flag"
    check_codes(harness, params, 9)
    check_clean(harness)


@cocotb.test()
async def power_down_and_exit(dut):
    """pd high for 60 cycles in lock keeps hold high and lock low, and leaving it redoes calibration from BIAS."""
    params = typical()
    harness = await lock_up(dut, params, 9)
    harness.pd = 1
    for _ in range(60):
        await harness.step()
        assert harness.state == "BIAS" and harness.outputs["hold"] == 1 and not harness.outputs["lock"]
        assert not harness.outputs["calen"] and not harness.outputs["pre"]

    harness.pd = 0
    windows = len(harness.counts)
    harness.lock_cycle = None
    start = harness.cycle
    visited = []

    def watch(harness):
        if not visited or visited[-1] != harness.state:
            visited.append(harness.state)
        return settled(harness)

    await harness.run(SEQUENCE_CYCLES, until=watch)
    log(dut, f"after pd: {' '.join(visited)}, lock {harness.cycle - start} cycles after pd fell")
    assert visited[:6] == ["BIAS", "PRESET", "BAND", "GAIN", "TRIM", "TRACK"], f"sequence {visited}"
    assert harness.outputs["lock"], f"no relock after pd, ended in {harness.state}"
    assert len(harness.counts) - windows == 6, "calibration did not count again"
    check_codes(harness, params, 9)
    assert not harness.outputs["lol"], "power-down set the sticky flag"
    check_clean(harness)


@cocotb.test()
async def band_and_trim_override(dut):
    """Band and trim overrides, band one below the search's: the logic keeps both codes and locks."""
    params = typical()
    n = 8
    band = min(expect.expected_bands(params, n, margin_of(dut))) - 1
    harness = await start(dut, params, n)
    await harness.write("band_override", 0x80 | band)
    await harness.write("trim_override", 0x80 | 5)
    await harness.run(SEQUENCE_CYCLES, until=settled)
    assert harness.outputs["lock"], f"no lock, ended in {harness.state}"
    assert (harness.outputs["band"], harness.outputs["trim"]) == (band, 5)
    assert all(window["length"] == expect.GAIN_CYCLES for window in harness.counts), \
        "the band search ran under a band override"
    check_frequency(harness, n)
    check_clean(harness)


@cocotb.test()
async def inputs_during_trim(dut):
    """A TARGET write inside TRIM leaves that search on the old target, and pd inside TRIM keeps the previous trim."""
    params = typical()
    n = 8
    harness = await start(dut, params, n)
    await harness.run(SEQUENCE_CYCLES, until=lambda harness: harness.state == "TRIM")
    assert harness.state == "TRIM", f"no TRIM, ended in {harness.state}"
    await harness.write("target", 2 * harness.target)
    await harness.run(SEQUENCE_CYCLES, until=settled)
    assert harness.outputs["lock"], f"no lock, ended in {harness.state}"
    check_codes(harness, params, n)
    trim = harness.outputs["trim"]

    # power down two cycles into the next search
    await harness.write("ctrl", 0x01)
    await harness.run(SEQUENCE_CYCLES, until=lambda harness: harness.state == "TRIM")
    await harness.step()
    harness.pd = 1
    for _ in range(4):
        await harness.step()
        assert harness.outputs["trim"] == trim, f"trim {harness.outputs['trim']} in power-down, was {trim}"
    check_clean(harness)


@cocotb.test()
async def register_map(dut):
    """Reset values and read-back of every register, the stored width of each field, and the ldsel pin."""
    params = typical()
    harness = Harness(dut, AnalogSide(params))
    await harness.reset()
    default_target = int(dut.TRIM_TARGET.value)
    reset_values = {"nsel": 0x00, "ctrl": 0x00, "band_override": 0x00, "trim_override": 0x00, "ldsel": 0x01,
                    "target": default_target, "status": 0x00, "codes": 0x88, "count_lo": 0x00, "count_hi": 0x00,
                    "diff_lo": 0x00, "diff_hi": 0x00}
    for name, value in reset_values.items():
        read = await harness.read(name)
        assert read == value, f"{name} reads {read:#04x} after reset, expected {value:#04x}"
    for address in range(0xC, 0x10):
        harness.address = address
        outputs = await harness.step()
        assert outputs["rdata"] == 0, f"unused address {address:#x} reads {outputs['rdata']:#04x}"
    harness.address = 0x6
    assert harness.outputs["ldsel"] == 1

    # writes inside BIAS, which restart nothing
    writes = (("nsel", 0x03, 0x02), ("band_override", 0xFF, 0x8F), ("band_override", 0x7A, 0x0A),
              ("trim_override", 0xF5, 0x85), ("ldsel", 0xFF, 0x03), ("target", 0xA5, 0xA5), ("ctrl", 0x00, 0x00))
    for name, value, stored in writes:
        await harness.write(name, value)
        read = await harness.read(name)
        assert read == stored, f"{name} written {value:#04x} reads {read:#04x}, expected {stored:#04x}"
    assert harness.outputs["ldsel"] == 3 and harness.outputs["nsel"] == 2
    assert harness.state == "BIAS", f"{harness.state} after register writes inside BIAS"
    check_clean(harness)


@cocotb.test()
async def state_timing(dut):
    """State lengths and count windows of a cold start at N = 8 against the sequence's cycle budget."""
    params = typical()
    harness = await lock_up(dut, params, 8)
    runs = []
    for state in harness.trace["state"]:
        if runs and runs[-1][0] == state:
            runs[-1][1] += 1
        else:
            runs.append([state, 1])
    log(dut, "states " + ", ".join(f"{state} {length}" for state, length in runs))

    # BIAS also holds the cycle between reset release and the first traced edge
    expected = [("BIAS", 99), ("PRESET", 80), ("BAND", 4 * 42), ("GAIN", 2 * 226), ("TRIM", 4)]
    assert [tuple(run) for run in runs[:5]] == expected, f"state lengths {runs[:5]}"
    assert runs[5][0] == "TRACK" and runs[5][1] >= 40 + 32 and runs[6][0] == "LOCKED"
    windows = [(window["tap"], window["length"]) for window in harness.counts]
    assert windows[:4] == [(0, 32)] * 4, f"band windows {windows[:4]}"
    assert windows[4] == (1, 160) and windows[5] in ((0, 160), (2, 160)), f"gain windows {windows[4:]}"
    assert len(windows) == 6
    check_clean(harness)
