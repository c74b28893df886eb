"""Calibration bench measurements against known answers"""

import numpy as np
import pytest

from mocspan import calibration
from mocspan.calibration import Decision, Reading


VDD = 1.8
SLICE = """* Comparator slice

.subckt slice INP IN_U IN_D ATOP T4 T3 T2 T1 T0 APPLY CLKC HRST SH SU SD ARST U3 U2 U1 U0 D3 D2 D1 D0
+ OUTP OUTN VCM VREF2 VDD VSS
xtrim INP T4 T3 T2 T1 T0 APPLY VREF2 VDD VSS trim_bank
xcomp INP INN CLKC OUTP OUTN VDD VSS comparator
xhold H HRST VCM VDD VSS hold
.ends slice
"""


def trim_record(codes, stop=100e-9, step=1e-9, change=50e-9):
    """T outputs at code 0 until change, then at the codes given."""
    time = np.arange(0, stop, step)
    waves = {"time": time}
    for k, code in enumerate(codes):
        for bit in range(5):
            waves[f"t{k}_{bit}"] = np.where(time >= change, VDD * ((code >> bit) & 1), 0.0)
    return waves


def level_at(points, when):
    times, values = zip(*points)
    return float(np.interp(when, times, values))


def test_noise_source_sits_in_series_with_inp():
    print("checking the noisy slice copy")
    text = calibration.noisy_slice(SLICE)
    assert "xcomp INP_NOISY INN CLKC" in text
    assert "Vnoise INP_NOISY INP TRRANDOM(2 10n 0 {noise_sigma} 0)" in text
    assert text.index("Vnoise") < text.index(".ends")
    assert "xtrim INP T4" in text
    text = calibration.noisy_slice(SLICE.replace("xcomp INP", "xcomp GATEP"))
    assert "xcomp GATEP_NOISY INN CLKC" in text
    assert "Vnoise GATEP_NOISY GATEP TRRANDOM" in text


def test_slice_without_one_comparator_fails():
    print("checking a slice with no comparator and with two")
    with pytest.raises(calibration.MeasurementError):
        calibration.noisy_slice(SLICE.replace("xcomp", "xother"))
    doubled = SLICE.replace("xhold", "xcomp INP INN CLKC P N VDD VSS comparator\nxhold")
    with pytest.raises(calibration.MeasurementError):
        calibration.noisy_slice(doubled)


def test_both_decks_share_solver_settings():
    print("checking that both decks run one solver and one time-step control")
    search = calibration.search_deck("h.spice", "n.spice", VDD, 1.0, 0.25)
    plan = calibration.schedule([(0, "trimmed", 0.5, 16)])
    staircase = calibration.staircase_deck("h.spice", "n.spice", VDD, 1.0, 0.25, plan, "coarse")
    assert calibration.SOLVER_OPTIONS in search and calibration.SOLVER_OPTIONS in staircase
    assert "trtol=1" in calibration.SOLVER_OPTIONS and "xtrtol" not in search + staircase
    assert search.count(".tran 0.1n ") == 1 and staircase.count(".tran 0.1n ") == 1
    assert "uic" in search and "uic" not in staircase
    assert ".ic v(xanalog.outp0)=0 v(xanalog.outn0)=1.8" in staircase
    supplies = "\n".join(calibration.supply_lines(VDD, 1.0, 0.25))
    assert supplies in search and supplies in staircase
    assert calibration.analog_instance() in search and calibration.analog_instance() in staircase


def test_trim_codes_and_bit_order():
    print("reading trim codes 1, 16 and 27")
    waves = trim_record([1, 16, 27])
    assert calibration.read_trim_codes(waves, VDD, 80e-9) == [1, 16, 27]
    assert calibration.read_trim_codes(waves, VDD, 20e-9) == [0, 0, 0]


def test_undecided_or_missing_trim_bit_fails():
    print("reading a half-supply trim bit and a missing one")
    waves = trim_record([5, 5, 5])
    waves["t1_2"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(calibration.MeasurementError):
        calibration.read_trim_codes(waves, VDD, 80e-9)
    del waves["t1_2"]
    with pytest.raises(KeyError):
        calibration.read_trim_codes(waves, VDD, 80e-9)


def search_record(trips, codes_by_step, stop=600e-9):
    """Search waves: TIE releases every 100 ns from 50 ns, TOP - H set by the trial code at 1.6 mV a code."""
    time = np.arange(0, stop, 0.1e-9)
    releases = [50e-9 + step * 100e-9 for step in range(5)]
    tie = np.full_like(time, VDD)
    for release in releases:
        tie[(time >= release) & (time < release + 90e-9)] = 0.0
    waves = {"time": time, "tie0": tie, "vcm": np.full_like(time, 0.5)}
    for k in range(3):
        waves[f"h{k}"] = np.full_like(time, 0.5)
        top = np.full_like(time, 0.5)
        bits = {bit: np.zeros_like(time) for bit in range(5)}
        for step, release in enumerate(releases):
            trial = codes_by_step[k][step]
            inside = (time >= release) & (time < release + 100e-9)
            top[inside] = 0.5 + (trial - 15.5) * 1.6e-3
            kept = (trial - 15.5) * 1.6e-3 < trips[k]
            final = trial if kept else trial & ~(1 << (4 - step))
            for bit in range(5):
                during = (time >= release - 10e-9) & (time < release + 84e-9)
                after = time >= release + 84e-9
                bits[bit][during] = VDD * ((trial >> bit) & 1)
                bits[bit][after] = VDD * ((final >> bit) & 1)
        waves[f"top{k}"] = top
        for bit in range(5):
            waves[f"t{k}_{bit}"] = bits[bit]
    return waves


def search_path(trip):
    """Trial codes of an ideal search that trips at TOP - H = trip with 1.6 mV a code."""
    code, trials = 0, []
    for step in range(5):
        trial = code | 1 << (4 - step)
        trials.append(trial)
        if (trial - 15.5) * 1.6e-3 < trip:
            code = trial
    return trials, code


def test_search_trips_and_final_codes():
    print("reading the search's own trip brackets and its final codes")
    trips = [4.1e-3, -7.3e-3, 0.2e-3]
    paths = [search_path(trip) for trip in trips]
    waves = search_record(trips, [trials for trials, _ in paths])
    assert calibration.final_codes(waves, VDD) == [code for _, code in paths]
    for (lower, upper), trip in zip(calibration.search_trips(waves, VDD), trips):
        assert lower < trip < upper
        assert upper - lower == pytest.approx(1.6e-3, abs=1e-6)


def test_search_with_too_few_steps_fails():
    print("reading a search record cut short")
    trips = [1e-3, 1e-3, 1e-3]
    waves = search_record(trips, [search_path(trip)[0] for trip in trips])
    short = waves["time"] < 380e-9
    with pytest.raises(calibration.MeasurementError):
        calibration.final_codes({name: value[short] for name, value in waves.items()}, VDD)


def test_first_release_reads_after_first_tie_fall():
    print("reading VCM and TOP - H at the first release")
    time = np.linspace(0, 200e-9, 2001)
    tie = np.where((time > 20e-9) & (time < 80e-9) | (time > 120e-9) & (time < 150e-9), VDD, 0.0)
    waves = {"time": time, "tie0": tie, "vcm": 0.49 + 0.1 * (time > 100e-9)}
    for k in range(3):
        waves[f"top{k}"] = 0.5 + 0.001 * (k + 1) * (time > 81e-9)
        waves[f"h{k}"] = np.full_like(time, 0.5)
    when, vcm, differences = calibration.first_release(waves, VDD)
    assert when == pytest.approx(82e-9, abs=0.2e-9)
    assert vcm == pytest.approx(0.49)
    assert differences == pytest.approx([1e-3, 2e-3, 3e-3])
    waves["tie0"] = np.full_like(time, VDD)
    with pytest.raises(calibration.MeasurementError):
        calibration.first_release(waves, VDD)


def test_decision_sequence_follows_conversion():
    print("checking one decision's control edges against conversion's bit 6")
    plan = calibration.schedule([(1, "trimmed", 0.5, 9)])
    waves = calibration.control_waves(plan, VDD)
    p0 = calibration.edge(plan[0].release - 1)
    delay = calibration.LOGIC_DELAY
    settled = delay + 0.2e-9

    def at(net, when):
        return level_at(waves[net], when)

    # before p0 the slice rests: H in reset, H branch on, bank and clock off, and TOP tracks for the operating point
    assert (at("track1", p0), at("hrst1", p0), at("sh1", p0), at("apply1", p0), at("cen1", p0)) == (VDD, VDD, VDD, 0, 0)
    assert at("track1", 0.0) == VDD and at("track0", 0.0) == 0
    # TRACK rises at p0's rising edge
    assert at("track1", p0 + settled) == VDD
    # SH falls at p0's falling edge
    assert at("sh1", p0 + 5e-9 + delay - 0.1e-9) == VDD and at("sh1", p0 + 5e-9 + settled) == 0
    # TRACK and HRST fall at p1's rising edge
    assert at("track1", p0 + 10e-9 + delay - 0.1e-9) == VDD
    assert at("track1", p0 + 10e-9 + settled) == 0 and at("hrst1", p0 + 10e-9 + settled) == 0
    # SH, APPLY and CEN rise at p1's falling edge and hold through p2's high phase
    for net in ("sh1", "apply1", "cen1"):
        assert at(net, p0 + 15e-9 + delay - 0.1e-9) == 0, net
        assert at(net, p0 + 15e-9 + settled) == VDD, net
        assert at(net, p0 + 25e-9 - 0.1e-9) == VDD, net
    assert at("hrst1", p0 + 25e-9) == 0
    # the other slices and TIE stay at rest
    assert at("track0", p0 + 12e-9) == 0 and at("tie1", p0 + 5e-9) == 0 and at("cen2", p0 + 20e-9) == 0
    # the code holds from the start
    assert [at(f"t1_{bit}", p0) for bit in range(5)] == [VDD, 0, 0, VDD, 0]


def test_array_and_untrimmed_and_tie_controls():
    print("checking the array, untrimmed and TIE decisions' controls")
    plan = calibration.schedule([(2, "array_low", 0.38, 16), (1, "untrimmed", 0.5, 16), (0, "tie", 0.5, 16)])
    waves = calibration.control_waves(plan, VDD)
    array, untrimmed, tie = plan
    times = calibration.phases(array.release, array.kind)
    middle = (times.connect + 0.3e-9 + times.rest) / 2
    assert level_at(waves["sh2"], middle) == 0
    assert level_at(waves["su2"], middle) == VDD and level_at(waves["sd2"], middle) == 0
    assert level_at(waves["arst0"], middle) == 0 and level_at(waves["arst1"], middle) == VDD
    assert level_at(waves["ad0_3"], times.move + 0.3e-9) == VDD and level_at(waves["au0_3"], times.move + 0.3e-9) == 0
    assert level_at(waves["ad0_0"], times.move - 0.1e-9) == 0
    enable = calibration.phases(untrimmed.release).enable
    assert level_at(waves["cen1"], enable + 1e-9) == VDD and level_at(waves["apply1"], enable + 1e-9) == 0
    times = calibration.phases(tie.release)
    assert level_at(waves["tie0"], times.track + 1e-9) == VDD and level_at(waves["track0"], times.track + 1e-9) == 0
    assert level_at(waves["tie0"], times.release + 1e-9) == 0


def test_array_sample_follows_conversion():
    print("checking an array sample's controls against the conversion's p0 to p4")
    plan = calibration.schedule([(1, "array_high", 0.62, 16)])
    waves = calibration.control_waves(plan, VDD)
    p1 = calibration.edge(plan[0].release)
    delay = calibration.LOGIC_DELAY
    settled = delay + 0.2e-9

    def at(net, when):
        return level_at(waves[net], when)

    times = calibration.phases(plan[0].release, "array_high")
    assert times.edges == (plan[0].release + 1, plan[0].release + 2, plan[0].release + 3)
    # H on INN and CEN from p1's falling edge, for the decisions at p2 and p3
    for when in (p1 + 5e-9 + settled, p1 + 20e-9 - 0.1e-9):
        assert (at("sh1", when), at("sd1", when), at("cen1", when), at("hrst1", when)) == (VDD, 0, VDD, 0)
    # array D out of reset from p3's rising edge, its bits still at rest
    assert at("arst1", p1 + 20e-9 + delay - 0.1e-9) == VDD and at("arst1", p1 + 20e-9 + settled) == 0
    assert at("au1_3", p1 + 25e-9 + delay - 0.1e-9) == 0
    # from p3's falling edge INN on array D and H in reset
    for when in (p1 + 25e-9 + settled, p1 + 35e-9 - 0.1e-9):
        assert (at("sh1", when), at("sd1", when), at("su1", when), at("hrst1", when)) == (0, VDD, 0, VDD)
    # all four up bits moved before p4, CEN held through p4's high phase
    assert at("au1_0", times.move + 0.3e-9) == VDD and at("ad1_0", times.move + 0.3e-9) == 0
    assert at("cen1", p1 + 35e-9 - 0.1e-9) == VDD and at("cen1", p1 + 35e-9 + settled) == 0
    assert at("arst0", p1 + 25e-9) == VDD and at("arst1", times.rest + 0.3e-9) == VDD


def test_later_decisions_track_for_one_clock():
    print("checking that TRACK is high only in p0 after a slice's first decision")
    plan = calibration.schedule([(0, "trimmed", 0.5, 16), (0, "trimmed", 0.5, 16)])
    waves = calibration.control_waves(plan, VDD)
    first, second = plan
    assert level_at(waves["track0"], calibration.phases(first.release).enable) == 0
    times = calibration.phases(second.release)
    assert level_at(waves["track0"], times.track - 0.1e-9) == 0
    assert level_at(waves["track0"], times.track + 0.3e-9) == VDD
    assert level_at(waves["track0"], times.release + 0.3e-9) == 0


def test_schedule_spacing():
    print("scheduling decisions by slice and array")
    requests = [(k, kind, 0.5 + 0.001 * k, 16) for kind in ("trimmed", "array_mid", "array_high")
                for _ in range(3) for k in range(3)]
    plan = calibration.schedule(requests)
    assert sorted((d.slice, d.kind, d.level) for d in plan) == sorted((k, kind, level) for k, kind, level, _ in requests)
    releases = [decision.release for decision in plan]
    assert releases[0] == calibration.FIRST_RELEASE and min(np.diff(releases)) >= 1
    for k in range(3):
        mine = [decision for decision in plan if decision.slice == k]
        for before, after in zip(mine, mine[1:]):
            assert after.release - before.release >= (5 if before.kind.startswith("array") else 3)
            assert calibration.phases(before.release, before.kind).rest < calibration.phases(after.release).track
    for j in (0, 1):
        uses = [decision.release for decision in plan
                if decision.kind.startswith("array") and calibration.ARRAY_OF_SLICE[decision.slice] == j]
        assert min(np.diff(uses)) >= 2
    # H decisions run one a clock, then each slice takes an array sample every five clocks
    assert releases[8] - releases[0] == 8
    assert releases[-1] - releases[9] == 5 * 5 + 2


def test_schedule_fills_gaps_with_later_requests():
    print("scheduling an H decision into a gap that the arrays leave")
    requests = [(0, "array_mid", 0.5, 16), (2, "array_mid", 0.5, 16), (2, "trimmed", 0.5, 16)]
    plan = calibration.schedule(requests)
    assert [(d.slice, d.kind, d.release) for d in plan] == [(0, "array_mid", 2), (2, "trimmed", 3), (2, "array_mid", 6)]


def test_input_levels_hold_through_tracking():
    print("checking that each level is in place while its slice tracks")
    requests = [(k, "trimmed", 0.49 + 0.001 * index, 16) for index in range(6) for k in range(3)][:7]
    plan = calibration.schedule(requests)
    points = calibration.input_wave(plan)
    for decision in plan:
        times = calibration.phases(decision.release)
        for when in np.linspace(times.track + calibration.INPUT_DELAY + 0.2e-9, times.release, 5):
            assert level_at(points, when) == pytest.approx(decision.level)


def test_code_moves_only_between_a_slices_decisions():
    print("checking when the bank's code moves")
    plan = calibration.schedule([(0, "trimmed", 0.5, 9), (0, "code0", 0.52, 0), (0, "code31", 0.47, 31)])
    waves = calibration.control_waves(plan, VDD)
    for decision in plan:
        times = calibration.phases(decision.release)
        for when in (times.track, times.release, times.enable + 1e-9, times.rest - 0.1e-9):
            code = sum(int(level_at(waves[f"t0_{bit}"], when) > VDD / 2) << bit for bit in range(5))
            assert code == decision.code


def test_fine_levels_inside_bracket():
    print("spreading the fine staircase")
    levels = calibration.fine_levels(0.495, 0.502, 6)
    assert levels == pytest.approx([0.496, 0.497, 0.498, 0.499, 0.500, 0.501])
    with pytest.raises(calibration.MeasurementError):
        calibration.fine_levels(0.5, 0.5)


def test_trip_bracket_from_staircase():
    print("bracketing ideal comparators above and below the centre")
    for trip in (0.5123, 0.4877):
        steps = [(level, level > trip) for level in np.linspace(0.48, 0.52, 41)]
        assert calibration.trip_level(steps) == pytest.approx(trip, abs=0.5e-3)
        lower, upper = calibration.trip_bracket(steps[::-1])
        assert lower < trip < upper


def test_trip_outside_levels_fails():
    print("bracketing trips beyond the levels")
    levels = np.linspace(0.49, 0.51, 5)
    with pytest.raises(calibration.MeasurementError):
        calibration.trip_level([(level, level > 0.6) for level in levels])
    with pytest.raises(calibration.MeasurementError):
        calibration.trip_level([(level, level > 0.4) for level in levels])
    with pytest.raises(calibration.MeasurementError):
        calibration.trip_level([])
    with pytest.raises(calibration.MeasurementError):
        calibration.trip_level([(0.50, True), (0.49, False), (0.48, True)])
    with pytest.raises(calibration.MeasurementError):
        calibration.trip_bracket([(0.5, True), (0.5, False)])
    assert calibration.trip_bracket([(0.4999, True), (0.5, False), (0.51, True)], 0.2e-3) == (0.4999, 0.5)
    with pytest.raises(calibration.MeasurementError):
        calibration.trip_bracket([(0.4997, True), (0.5, False), (0.51, True)], 0.2e-3)


def test_offset_sign():
    print("checking the offset sign")
    assert calibration.input_offset(0.503, 0.5) == pytest.approx(3e-3)
    assert calibration.input_offset(0.497, 0.5) == pytest.approx(-3e-3)
    assert calibration.input_offset(0.385, 0.5, -0.117) == pytest.approx(2e-3)


def staircase_record(plan, high_of, vcm=0.499, top_minus_inn=None, shift=-0.117, undecided=(), on_h=None):
    """Waveforms as the staircase deck saves them, for decisions given by high_of(decision).

    on_h(decision) gives the two decisions on H of an array sample, low and high when omitted.
    """
    time = np.arange(0, calibration.staircase_stop(plan) + 1e-9, 0.05e-9)
    waves = {"time": time, "vcm": np.full_like(time, vcm)}
    for k in range(3):
        waves[f"cmp{k}"] = np.zeros_like(time)
        waves[f"top{k}"] = np.full_like(time, vcm)
        waves[f"inn{k}"] = np.full_like(time, vcm)
    for index, decision in enumerate(plan):
        k = decision.slice
        times = calibration.phases(decision.release, decision.kind)
        level = VDD / 2 if index in undecided else VDD * high_of(decision)
        last = calibration.edge(times.edges[-1])
        waves[f"cmp{k}"][(time > last + 1e-9) & (time < times.rest)] = level
        difference = top_minus_inn(decision) if top_minus_inn else decision.level - vcm
        if decision.kind.startswith("array"):
            first, second = on_h(decision) if on_h else (False, True)
            waves[f"cmp{k}"][(time > last - 19e-9) & (time < last - 10e-9)] = VDD * first
            waves[f"cmp{k}"][(time > last - 9e-9) & (time < last)] = VDD * second
            inside = (time > times.enable) & (time < times.rest)
            waves[f"top{k}"][inside] = vcm + 0.1 + difference
            waves[f"inn{k}"][(time > times.enable) & (time < times.connect)] = vcm + 0.1
            waves[f"inn{k}"][(time > times.move) & (time < times.rest)] = vcm + shift
            waves[f"top{k}"][(time > times.move) & (time < times.rest)] = vcm + shift + difference
        else:
            waves[f"top{k}"][(time > times.enable) & (time < times.rest)] = vcm + difference
    return waves


def test_decisions_read_from_waveforms():
    print("reading decisions, TOP - INN and the array's step")
    plan = calibration.schedule([(0, "trimmed", 0.503, 16), (1, "array_low", 0.38, 16), (2, "trimmed", 0.497, 16)])
    waves = staircase_record(plan, lambda decision: decision.level > 0.5)
    readings = sorted(calibration.read_decisions(waves, plan, VDD), key=lambda reading: reading.decision.slice)
    assert [reading.high for reading in readings] == [True, False, False]
    assert readings[0].top_minus_inn == pytest.approx(0.004)
    assert readings[2].top_minus_inn == pytest.approx(-0.002)
    assert readings[1].array_shift == pytest.approx(-0.117) and readings[0].array_shift == 0.0
    assert readings[1].vcm == pytest.approx(0.499)
    assert readings[0].on_h == ()
    assert [high for _, high in readings[1].on_h] == [False, True]
    assert [difference for difference, _ in readings[1].on_h] == pytest.approx([-0.119, -0.119])


def test_undecided_decision_on_h_fails():
    print("reading an array sample whose second decision on H is metastable")
    plan = calibration.schedule([(1, "array_mid", 0.5, 16)])
    waves = staircase_record(plan, lambda decision: True)
    last = calibration.edge(calibration.phases(plan[0].release, "array_mid").edges[-1])
    time = waves["time"]
    waves["cmp1"][(time > last - 9e-9) & (time < last)] = VDD / 2
    with pytest.raises(calibration.MeasurementError):
        calibration.read_decisions(waves, plan, VDD)


def test_undecided_or_missing_decision_fails():
    print("reading a metastable decision and a missing vector")
    plan = calibration.schedule([(0, "trimmed", 0.503, 16), (1, "trimmed", 0.497, 16)])
    waves = staircase_record(plan, lambda decision: True, undecided=(1,))
    with pytest.raises(calibration.MeasurementError):
        calibration.read_decisions(waves, plan, VDD)
    waves = staircase_record(plan, lambda decision: True)
    del waves["inn1"]
    with pytest.raises(KeyError):
        calibration.read_decisions(waves, plan, VDD)


def ideal_slice(k, trip, steps, vcm=0.499, array_trip=None, tie_step=None, memory=0.0, kinds=None):
    """Readings of an ideal comparator that trips at TOP - INN = trip.

    steps maps a kind to what sampling and the bank add to TOP - INN. The second
    decision on H of an array sample trips memory higher than the first.
    """
    readings = []
    levels = np.linspace(-6e-3, 6e-3, 25)
    for kind in kinds or ("trimmed", "array_mid", "array_low", "array_high"):
        shift = {"array_low": -0.117, "array_high": 0.117}.get(kind, 0.0)
        own_trip = trip if kind == "trimmed" or array_trip is None else array_trip
        for offset in levels:
            level = vcm + shift + offset
            difference = level - vcm - shift + steps["trimmed"]
            decision = Decision(0, k, kind, float(level), 16)
            on_h = ()
            if kind.startswith("array"):
                on_h_difference = float(level - vcm + steps["trimmed"])
                on_h = ((on_h_difference, on_h_difference > trip), (on_h_difference, on_h_difference > trip + memory))
            readings.append(Reading(decision, bool(difference > own_trip), vcm, float(difference), shift, on_h))
    for kind in ("untrimmed", "code0", "code31"):
        level = vcm + 0.004
        difference = level - vcm + steps[kind]
        readings.append(Reading(Decision(0, k, kind, level, 16), bool(difference > trip), vcm, float(difference), 0.0))
    tie = steps["trimmed"] if tie_step is None else tie_step
    readings.append(Reading(Decision(0, k, "tie", 0.5, 16), bool(tie > trip), vcm, float(tie), 0.0))
    return readings


STEPS = {"trimmed": 1.0e-3, "untrimmed": -2.5e-3, "code0": -26e-3, "code31": 22e-3}


def test_slice_offsets_known_answer():
    print("deriving a slice's offsets from an ideal comparator")
    result = calibration.slice_offsets(ideal_slice(1, 3.0e-3, STEPS, array_trip=1.5e-3, tie_step=2.2e-3), 1)
    offsets = result.offsets
    assert offsets["trimmed"] == pytest.approx(2.0e-3, abs=0.3e-3)
    assert offsets["array_low"] == pytest.approx(0.5e-3, abs=0.3e-3)
    assert offsets["array_high"] == pytest.approx(0.5e-3, abs=0.3e-3)
    assert offsets["untrimmed"] == pytest.approx(5.5e-3, abs=0.3e-3)
    assert offsets["code0"] == pytest.approx(29e-3, abs=0.3e-3)
    assert offsets["code31"] == pytest.approx(-19e-3, abs=0.3e-3)
    assert result.trip_top_minus_inn == pytest.approx(3.0e-3, abs=0.3e-3)
    assert result.tie_minus_vin == pytest.approx(1.2e-3)


def test_slice_offsets_opposite_sign():
    print("deriving offsets of a comparator with the opposite offset")
    result = calibration.slice_offsets(ideal_slice(0, -3.0e-3, STEPS), 0)
    assert result.offsets["trimmed"] == pytest.approx(-4.0e-3, abs=0.3e-3)
    assert result.offsets["untrimmed"] == pytest.approx(-0.5e-3, abs=0.3e-3)
    assert result.offsets["code0"] > 0 > result.offsets["code31"]


def test_contradicting_or_missing_step_decision_fails():
    print("deriving offsets from a contradicting code-0 decision and from missing ones")
    readings = ideal_slice(2, 3.0e-3, STEPS)
    broken = [Reading(reading.decision, not reading.high, reading.vcm, reading.top_minus_inn, reading.array_shift)
              if reading.decision.kind == "code0" else reading for reading in readings]
    with pytest.raises(calibration.MeasurementError):
        calibration.slice_offsets(broken, 2)
    for kind in ("tie", "code31", "array_high"):
        with pytest.raises(calibration.MeasurementError):
            calibration.slice_offsets([reading for reading in readings if reading.decision.kind != kind], 2)
    with pytest.raises(calibration.MeasurementError):
        calibration.slice_offsets(readings, 0)


def test_worst_magnitude_in_both_orders():
    print("picking the worst offset")
    assert calibration.worst_magnitude([1e-3, -3e-3, 2e-3]) == (pytest.approx(3e-3), 1)
    assert calibration.worst_magnitude([2e-3, -3e-3, 1e-3]) == (pytest.approx(3e-3), 1)
    assert calibration.worst_magnitude([3e-3, -1e-3]) == (pytest.approx(3e-3), 0)
    assert calibration.worst_magnitude([-1e-3, 3e-3]) == (pytest.approx(3e-3), 1)
    with pytest.raises(calibration.MeasurementError):
        calibration.worst_magnitude([])
    with pytest.raises(calibration.MeasurementError):
        calibration.worst_magnitude([1e-3, float("nan")])


def test_trim_range_step_and_margin():
    print("deriving trim step and margin")
    step, margin = calibration.trim_range(0.030, -0.0184)
    assert step == pytest.approx(0.0484 / 31)
    assert margin == pytest.approx(0.0184)
    step, margin = calibration.trim_range(0.0184, -0.030)
    assert margin == pytest.approx(0.0184)
    _, margin = calibration.trim_range(-0.002, -0.050)
    assert margin == pytest.approx(-0.002)
    _, margin = calibration.trim_range(0.050, 0.003)
    assert margin == pytest.approx(-0.003)
    with pytest.raises(calibration.MeasurementError):
        calibration.trim_range(-0.024, 0.024)


def synthetic_results(worst_slice, worst_kind, worst=-3.1e-3):
    results = []
    for k in range(3):
        offsets = {"untrimmed": 5e-3 * (k - 1)}
        offsets["code0"] = offsets["untrimmed"] + 24e-3
        offsets["code31"] = offsets["untrimmed"] - 24e-3
        for kind in calibration.TRIMMED_KINDS:
            offsets[kind] = 0.4e-3
        if k == worst_slice:
            offsets[worst_kind] = worst
        widths = {kind: 0.2e-3 for kind in offsets}
        results.append(calibration.SliceResult(offsets, widths, 1e-3 * k, -0.5e-3))
    return results


def test_figures_pick_worst_slice_and_level():
    print("combining the figures")
    lsb = 1.0 / 128
    for slice_index, kind in ((0, "array_high"), (2, "trimmed"), (1, "array_low")):
        result, residuals = calibration.figures([16, 15, 17], 0.5, [1e-3, 0, -1e-3],
                                                synthetic_results(slice_index, kind), lsb)
        assert result["trimmed_offset_lsb"] == pytest.approx(3.1e-3 / lsb)
        assert result["trim_margin_mv"] == pytest.approx(19.0)
        assert result["code_slice2"] == 17
        assert result["trim_step_mv_slice1"] == pytest.approx(48 / 31)
        assert result["tie_minus_vin_mv_slice1"] == pytest.approx(-0.5)
        assert result["trip_top_minus_h_mv_slice2"] == pytest.approx(2.0)
    result, residuals = calibration.figures([16, 15, 17], 0.5, [0, 0, 0], synthetic_results(2, "trimmed", 2.0e-3), lsb)
    assert residuals[2] == pytest.approx(2.0 / (48 / 31))
    assert result["h_minus_array_mv_slice2"] == pytest.approx(1.6)


def test_missing_measurement_fails():
    print("combining figures with a measurement missing")
    results = synthetic_results(0, "trimmed")
    del results[1].offsets["array_mid"]
    with pytest.raises(KeyError):
        calibration.figures([16, 15, 17], 0.5, [0, 0, 0], results, 1.0 / 128)


def test_coarse_and_fine_plans_cover_every_measurement():
    print("checking the coarse and fine staircases")
    codes = [20, 9, 16]
    requests = calibration.coarse_requests(codes, 1.0, 0.25)
    for k in range(3):
        kinds = [kind for slice_index, kind, _, _ in requests if slice_index == k]
        for kind in calibration.STAIRCASE_KINDS[1:]:
            assert kinds.count(kind) == calibration.COARSE_LEVELS
        assert "trimmed" not in kinds
        for kind in calibration.STEP_KINDS + ("tie",):
            assert kinds.count(kind) == 1
    code0 = [request for request in requests if request[:2] == (0, "code0")][0]
    assert code0[2] == pytest.approx(0.5 + 20 * calibration.NOMINAL_STEP) and code0[3] == 0
    code31 = [request for request in requests if request[:2] == (1, "code31")][0]
    assert code31[2] == pytest.approx(0.5 - 22 * calibration.NOMINAL_STEP) and code31[3] == 31
    low = [level for k, kind, level, _ in requests if (k, kind) == (2, "array_low")]
    assert np.mean(low) == pytest.approx(0.5 - 0.25 * 15 / 32 + calibration.NOMINAL_STEP / 2)
    middle = sorted(level for k, kind, level, _ in requests if (k, kind) == (1, "array_mid"))
    assert middle == pytest.approx([0.5 + 0.78e-3 - 5e-3, 0.5 + 0.78e-3, 0.5 + 0.78e-3 + 5e-3])

    brackets = {(k, kind): (0.49 + 0.001 * k, 0.497 + 0.001 * k) for k in range(3) for kind in calibration.STAIRCASE_KINDS}
    brackets[1, "trimmed"] = (0.495, 0.5)
    fine = calibration.fine_requests(codes, brackets)
    assert len(fine) == (3 * 3 + 1) * calibration.FINE_LEVELS
    assert {k for k, kind, _, _ in fine if kind == "trimmed"} == {1}
    for k, kind, level, code in fine:
        lower, upper = brackets[k, kind]
        assert lower < level < upper and code == codes[k]


def test_first_decisions_on_h_join_the_trimmed_staircase():
    print("adding the array samples' first decisions on H to the trimmed staircase")
    readings = ideal_slice(0, 2.0e-3, STEPS, kinds=("array_mid", "array_low", "array_high"))
    result = calibration.slice_offsets(readings, 0)
    assert result.offsets["trimmed"] == pytest.approx(1.0e-3, abs=0.3e-3)
    added = [reading for reading in calibration.first_on_h(readings) if reading.decision.kind == "trimmed"]
    assert len(added) == 25 and all(reading.array_shift == 0.0 for reading in added)
    broken = [Reading(reading.decision, reading.high, reading.vcm, reading.top_minus_inn, reading.array_shift, ())
              for reading in readings]
    with pytest.raises(calibration.MeasurementError):
        calibration.first_on_h(broken)


def test_memory_effect_known_answer():
    print("measuring the second decision's trip against the first")
    for memory in (1.5e-3, -1.5e-3):
        (first, first_width), (second, second_width) = calibration.memory_effect(
            ideal_slice(2, 2.0e-3, STEPS, memory=memory), 2)
        assert first == pytest.approx(2.0e-3, abs=0.3e-3) and first_width == pytest.approx(0.25e-3)
        assert second - first == pytest.approx(memory, abs=0.5e-3)
    trips = calibration.memory_effect(ideal_slice(2, 2.0e-3, STEPS), 2)
    assert trips[0] == pytest.approx(trips[1])
    with pytest.raises(calibration.MeasurementError):
        calibration.memory_effect(ideal_slice(2, 2.0e-3, STEPS), 1)
    with pytest.raises(calibration.MeasurementError):
        calibration.memory_effect(ideal_slice(2, 20e-3, STEPS), 2)


def test_repeat_sample_controls():
    print("checking a repeat sample's six decisions on H")
    plan = calibration.schedule([(0, "repeat", 0.5, 16), (0, "repeat", 0.501, 16)])
    waves = calibration.control_waves(plan, VDD)
    first, second = plan
    times = calibration.phases(first.release, "repeat")
    assert times.edges == tuple(range(first.release + 1, first.release + 1 + calibration.REPEATS))
    last = calibration.edge(times.edges[-1])
    assert level_at(waves["cen0"], last + 1e-9) == VDD and level_at(waves["cen0"], times.rest + 0.3e-9) == 0
    assert level_at(waves["sh0"], last) == VDD and level_at(waves["su0"], last) == 0
    assert level_at(waves["hrst0"], last) == 0
    assert second.release - first.release == calibration.REPEATS + 2
    assert times.rest < calibration.phases(second.release).track


def repeat_readings(k, trip, memory, levels):
    """Repeat samples of a comparator that trips memory / 2 higher after a high decision, lower after a low.

    The samples take the levels in the order given, one every eight clocks.
    """
    readings, previous = [], False
    for index, level in enumerate(levels):
        decisions = []
        for _ in range(calibration.REPEATS):
            previous = bool(level > trip + (memory / 2 if previous else -memory / 2))
            decisions.append((float(level), previous))
        difference, high = decisions[-1]
        readings.append(Reading(Decision(2 + 8 * index, k, "repeat", 0.5 + level, 16), high, 0.5, difference, 0.0,
                                tuple(decisions[:-1])))
    return readings[::-1]


def test_trips_after_known_answer():
    print("measuring the trip after a low and after a high decision")
    ordered = np.linspace(-6e-3, 6e-3, 49)
    levels = [ordered[index] for index in calibration.sweep_order(49)]
    for memory in (2e-3, -2e-3):
        readings = repeat_readings(1, 1e-3, memory, levels) + repeat_readings(0, -3e-3, 0.0, levels)
        (after_low, low_width), (after_high, high_width) = calibration.trips_after(readings, 1)
        assert after_low == pytest.approx(1e-3 - memory / 2, abs=0.3e-3)
        assert after_high == pytest.approx(1e-3 + memory / 2, abs=0.3e-3)
        assert low_width < 0.26e-3 and high_width < 0.26e-3
        (after_low, low_width), (after_high, high_width) = calibration.trips_after(readings, 0)
        assert after_low == pytest.approx(-3e-3, abs=0.3e-3) and after_high == pytest.approx(-3e-3, abs=0.3e-3)
        assert low_width < 0.26e-3 and high_width < 0.26e-3
    with pytest.raises(calibration.MeasurementError):
        calibration.trips_after(repeat_readings(1, 1e-3, 2e-3, levels), 2)

    # a flip at one TOP - H marks the trip; one 0.2 mV against the rest does not
    readings = repeat_readings(1, 1e-3, 0.0, levels)
    flipped = [Reading(reading.decision, False, reading.vcm, reading.top_minus_inn, 0.0, reading.on_h)
               if reading.top_minus_inn == pytest.approx(1.25e-3) else reading for reading in readings]
    (after_low, _), (after_high, high_width) = calibration.trips_after(flipped, 1)
    assert after_high == pytest.approx(1.25e-3) and high_width == 0.0
    assert after_low == pytest.approx(1e-3, abs=0.3e-3)
    readings[0] = Reading(readings[0].decision, True, 0.5, 0.75e-3, 0.0,
                          tuple((0.75e-3, True) for _ in range(calibration.REPEATS - 1)))
    with pytest.raises(calibration.MeasurementError):
        calibration.trips_after(readings, 1)
    with pytest.raises(calibration.MeasurementError):
        calibration.trips_after(repeat_readings(1, 20e-3, 0.0, levels), 1)


def test_memory_levels_around_trimmed_trip():
    print("placing the repeat samples")
    requests = calibration.memory_requests([16, 18, 17], 1.0)
    assert len(requests) == 3 * calibration.MEMORY_LEVELS
    levels = sorted(level for k, kind, level, code in requests if k == 2 and kind == "repeat" and code == 17)
    assert levels[0] == pytest.approx(0.5 + 0.78e-3 - 5e-3) and levels[-1] == pytest.approx(0.5 + 0.78e-3 + 5e-3)
    mine = [level - 0.5 - 0.78e-3 for k, _, level, _ in requests if k == 0]
    assert mine == pytest.approx([-5e-3, -2.5e-3, 0, 2.5e-3, 5e-3, 3.75e-3, 1.25e-3, -1.25e-3, -3.75e-3])
    assert calibration.sweep_order(4) == [0, 2, 3, 1] and calibration.sweep_order(5) == [0, 2, 4, 3, 1]
