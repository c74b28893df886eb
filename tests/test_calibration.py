"""Calibration bench measurements against known answers"""

import numpy as np
import pytest

from mocspan import calibration
from mocspan.calibration import CLOCK, LOGIC_DELAY, Sample, edge

VDD = 1.8


def level(points, when):
    times, values = zip(*points)
    return float(np.interp(when, times, values))


def test_schedule_spacing():
    print("checking one release an edge, slice and array spacing")
    plan = calibration.schedule()
    releases = [sample.release for sample in plan]
    assert len(set(releases)) == len(releases)
    for k in range(calibration.SLICES):
        mine = [sample for sample in plan if sample.slice == k]
        for before, after in zip(mine, mine[1:]):
            assert after.release - before.release >= 4
    for j in range(2):
        used = [sample.release for sample in plan if calibration.ARRAY_OF_SLICE[sample.slice, sample.kind] == j]
        assert min(np.diff(used)) >= 2


def test_schedule_covers_every_trip_each_round():
    print("checking the rounds")
    plan = calibration.schedule(rounds=3)
    for k in range(calibration.SLICES):
        for kind in calibration.SAMPLE_KINDS:
            assert sum(1 for sample in plan if (sample.slice, sample.kind) == (k, kind)) == (4 if kind == "mid" else 3)


def test_array_sample_follows_conversion():
    print("checking an array sample's controls")
    sample = Sample(1, "low", 10)
    waves = calibration.control_waves([Sample(0, "mid", 5), sample], [16, 5, 31], VDD)
    released = edge(10) + LOGIC_DELAY
    connect = edge(11) + CLOCK / 2 + LOGIC_DELAY

    # tracks, then TOP and H open together
    assert level(waves["track1"], released - 1e-9) == VDD
    assert level(waves["track1"], released + 0.2e-9) == 0.0
    assert level(waves["hrst1"], released - 1e-9) == VDD
    assert level(waves["hrst1"], released + 0.2e-9) == 0.0

    # APPLY, the half-step unit and the comparator clock from the falling edge after the release
    for net in ("apply1", "half1", "cen1"):
        assert level(waves[net], released + CLOCK / 2 - 0.1e-9) == 0.0
        assert level(waves[net], released + CLOCK / 2 + 0.2e-9) == VDD

    # the array's reset opens half a clock before the mux turns to it and H returns to reset
    assert level(waves["arst1"], edge(11) + LOGIC_DELAY + 0.2e-9) == 0.0
    assert level(waves["sh1"], connect + 0.2e-9) == 0.0
    assert level(waves["sd1"], connect + 0.2e-9) == VDD
    assert level(waves["su1"], connect + 0.2e-9) == 0.0
    assert level(waves["hrst1"], connect + 0.2e-9) == VDD

    # a low sample moves the four down bits of array D, and nothing of array U
    moved = connect + calibration.ARRAY_MOVE_DELAY + 0.2e-9
    assert all(level(waves[f"ad1_{bit}"], moved) == VDD for bit in range(4))
    assert all(level(waves[f"au1_{bit}"], moved) == 0.0 for bit in range(4))
    assert all(level(waves[f"ad0_{bit}"], moved) == 0.0 for bit in range(4))

    # every switch is back after the array decision
    back = sample.rest + 0.2e-9
    assert level(waves["sh1"], back) == VDD and level(waves["sd1"], back) == 0.0
    assert level(waves["arst1"], back) == VDD and level(waves["apply1"], back) == 0.0


def test_trim_codes_hold_with_bit_order():
    print("checking the trim codes' bit order")
    waves = calibration.control_waves([Sample(0, "mid", 5)], [0b10011, 0, 31], VDD)
    assert [waves[f"t0_{bit}"][0][1] for bit in range(5)] == [VDD, VDD, 0.0, 0.0, VDD]
    assert all(waves[f"t2_{bit}"][0][1] == VDD for bit in range(5))
    assert all(waves[f"tie{k}"] == [(0.0, 0.0)] for k in range(3))


def test_overlapping_windows_fail():
    print("checking overlapping control windows")
    with pytest.raises(calibration.MeasurementError):
        calibration.control_waves([Sample(0, "mid", 5), Sample(0, "low", 7)], [0, 0, 0], VDD)


def test_each_level_is_set_before_its_sample_and_read_after_its_decision():
    print("checking the bisection's event order")
    plan = calibration.schedule(rounds=2)
    found = calibration.events(plan)
    assert [time for time, *_ in found] == sorted(time for time, *_ in found)
    for time, action, index, trip, _ in found:
        sample = plan[index]
        if action == 1:
            assert edge(sample.release - 1) + LOGIC_DELAY < time < edge(sample.release - 1) + calibration.TRACK_START
        else:
            assert any(edge(decision) + CLOCK / 2 < time < edge(decision + 1) for decision in sample.decisions)

    # a trip's next level is set only after its last decision was read
    for trip in range(12):
        mine = [(time, action) for time, action, _, owner, _ in found if owner == trip]
        sets = [time for time, action in mine if action == 1]
        for first, second in zip(sets, sets[1:]):
            assert any(action == 2 and first < time < second for time, action in mine)


def test_brackets_read_from_the_printout():
    print("reading brackets, garbled and missing ones")
    text = "".join(f"bracket {trip} 0.{500 + trip} 0.{501 + trip} 1 1\n" for trip in range(12))
    brackets = calibration.read_brackets(text)
    assert brackets[3] == (0.503, 0.504, 1.0, 1.0)
    with pytest.raises(calibration.MeasurementError):
        calibration.read_brackets(text.replace("bracket 7 ", "bracket 70 "))
    with pytest.raises(calibration.MeasurementError):
        calibration.read_brackets(text.replace("0.505 0.506", "0.505 nan_x"))
    with pytest.raises(calibration.MeasurementError):
        calibration.read_brackets(text + "undecided slice 1 at 3e-07\n")


def test_trip_level_and_unconfirmed_ends():
    print("checking bracket middles")
    assert calibration.trip_level((0.500, 0.502, 1, 1)) == pytest.approx((0.501, 0.001))
    assert calibration.trip_level((0.500, 0.506, 1, 0)) == (0.506, float("inf"))
    assert calibration.trip_level((0.494, 0.500, 0, 1)) == (0.494, float("inf"))
    assert calibration.trip_level((0.502, 0.500, 1, 1)) == pytest.approx((0.501, -0.001))
    with pytest.raises(calibration.MeasurementError):
        calibration.trip_level((0.502, 0.500, 1, 0))
    with pytest.raises(calibration.MeasurementError):
        calibration.trip_level((0.494, 0.506, 0, 0))


def test_offset_sign_and_array_move():
    print("checking offset signs")
    brackets = [(0.5029, 0.5031, 1, 1), (0.4969, 0.4971, 1, 1), (0.3799, 0.3801, 1, 1), (0.6199, 0.6201, 1, 1)] * 3
    found = calibration.offsets(brackets, {(k, kind): shift for k in range(3) for kind, shift in
                                           (("low", -0.118), ("high", 0.1175))}, 0.5)
    assert found[0, "h"][0] == pytest.approx(3e-3)
    assert found[1, "mid"][0] == pytest.approx(-3e-3)
    assert found[2, "low"][0] == pytest.approx(-2e-3)
    assert found[2, "high"][0] == pytest.approx(2.5e-3)


def test_trim_range_step_and_margin():
    print("checking the trim range from a shift line")
    # shift of code c is (2c - 31) x 0.8 mV: 1.6 mV a code, -24.8 mV at code 0
    at_code0, at_code31, margin = calibration.trim_range(5e-3, 1.6e-3, -24.8e-3)
    assert at_code0 == pytest.approx(29.8e-3)
    assert at_code31 == pytest.approx(-19.8e-3)
    assert margin == pytest.approx(19.8e-3)
    assert calibration.trim_range(-5e-3, 1.6e-3, -24.8e-3)[2] == pytest.approx(19.8e-3)
    assert calibration.trim_range(30e-3, 1.6e-3, -24.8e-3)[2] < 0
    with pytest.raises(calibration.MeasurementError):
        calibration.trim_range(5e-3, -1.6e-3, 24.8e-3)


def test_worst_magnitude_in_both_orders():
    print("checking the worst pick")
    assert calibration.worst_magnitude([1.0, -3.0, 2.0]) == (3.0, 1)
    assert calibration.worst_magnitude([2.0, -3.0, 1.0][::-1]) == (3.0, 1)
    assert calibration.worst_magnitude([-1.0, 3.5, -3.0]) == (3.5, 1)
    with pytest.raises(calibration.MeasurementError):
        calibration.worst_magnitude([])
    with pytest.raises(calibration.MeasurementError):
        calibration.worst_magnitude([1.0, float("nan")])


def search_table(codes, slope=1.6e-3, intercept=-24.8e-3, releases=5):
    """A search record: TIE falls five times, the trial codes step, TOP steps at APPLY."""
    time = np.arange(0, 750e-9, 0.1e-9)
    first = edge(calibration.first_edge_after_enable() + calibration.SEARCH_START_EDGE + 1) + LOGIC_DELAY
    starts = [first + step * calibration.STEP_CLOCKS * CLOCK for step in range(releases)]
    table = {"time": time, "v(tie0)": np.full_like(time, VDD), "v(xanalog.vcm)": np.full_like(time, 0.5003),
             "v(apply0)": np.zeros_like(time)}
    for start in starts:
        table["v(tie0)"][(time >= start) & (time < start + 8 * CLOCK)] = 0.0
    for k, final in enumerate(codes):
        trials = [16, 8 | (final & 16), (final & 24) | 4, (final & 28) | 2, (final & 30) | 1]
        code = np.full(time.shape, 16)
        top = np.full_like(time, 0.5)
        for start, trial in zip(starts, trials):
            code[time >= start - 5e-9] = trial
            applied = (time >= start + CLOCK / 2) & (time < start + 8 * CLOCK)
            top[applied] = 0.5 + intercept + slope * trial
        code[time >= starts[-1] + 8.5 * CLOCK] = final
        for bit in range(5):
            table[f"v(t{k}_{bit})"] = VDD * ((code >> bit) & 1).astype(float)
        table[f"v(xanalog.xchannel{k}.top)"] = top
        table[f"v(xanalog.xchannel{k}.xslice.h)"] = np.full_like(time, 0.4985 + k * 1e-3)
    return table


def test_search_codes_and_shift_line():
    print("reading a synthetic search")
    codes, vcm, fits = calibration.read_search(search_table([19, 7, 28]), VDD)
    assert codes == [19, 7, 28]
    assert vcm == pytest.approx(0.5003)
    for k, (at_release, slope, intercept) in enumerate(fits):
        assert at_release == pytest.approx(1.5e-3 - k * 1e-3)
        assert slope == pytest.approx(1.6e-3)
        assert intercept == pytest.approx(-24.8e-3)


def test_search_with_missing_step_fails():
    print("checking a search with four releases")
    with pytest.raises(calibration.MeasurementError):
        calibration.read_search(search_table([19, 7, 28], releases=4), VDD)


def test_figures_pick_worst_slice_and_level():
    print("checking the figures of a run")
    fits = [(0.0, 1.6e-3, -24.8e-3)] * 3
    found = {(k, kind): (0.2e-3, 0.2e-3) for k in range(3) for kind in calibration.KINDS}
    found[2, "high"] = (-2.4e-3, 0.2e-3)
    found[1, "h"] = (0.5e-3, 0.2e-3)
    result = calibration.figures([16, 20, 12], 0.5, fits, found, [0.8e-3] * 3, 1.0)
    assert result["trimmed_offset_lsb"] == pytest.approx(2.4e-3 * 128)
    # untrimmed: trimmed on H plus the bank's shift at the code plus the half step
    assert result["untrimmed_mv_slice1"] == pytest.approx((0.5e-3 + (-24.8e-3 + 1.6e-3 * 20) + 0.8e-3) * 1e3)
    assert result["half_step_in_steps_slice0"] == pytest.approx(0.5)
    assert result["high_minus_low_mv_slice2"] == pytest.approx(-2.6)
    assert result["residual_steps_slice1"] == pytest.approx(0.5 / 1.6)

    # a trip that moved with history by 0.6 mV either way counts at its farther end
    found[0, "low"] = (-2.0e-3, -0.6e-3)
    result = calibration.figures([16, 20, 12], 0.5, fits, found, [0.8e-3] * 3, 1.0)
    assert result["trimmed_offset_lsb"] == pytest.approx(2.6e-3 * 128)
