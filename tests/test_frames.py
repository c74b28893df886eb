"""Power-cycled frames bench: timing, input levels and checks on made-up records"""

import numpy as np
import pytest

from mocspan import frames, levels
from mocspan.bench import CLOCK, FIRST_EDGE
from mocspan.convert import LATENCY, SAMPLE_PERIOD

VDD = 1.8
STEP = 0.1e-9


def clock_phase(when):
    return (when - FIRST_EDGE) % CLOCK


def test_enable_edges_fall_while_clock_is_high():
    times = frames.frame_times()
    for name in ("fall", "rise"):
        assert 0.1 * CLOCK < clock_phase(times[name]) < 0.4 * CLOCK


def test_first_frame_codes_are_out_before_enable_falls():
    times = frames.frame_times()
    last_code = times["first_sample"] + (frames.FIRST_CODES - 1) * SAMPLE_PERIOD + LATENCY
    assert last_code < times["fall"] - 2e-9
    assert times["stop"] > times["second_sample"] + (frames.SECOND_CODES - 1) * SAMPLE_PERIOD + LATENCY + 2e-9


def test_each_sample_sees_its_own_level():
    times = frames.frame_times()
    first, second, points = frames.input_points(times, 1.0)
    moments = np.array([when for when, _ in points])
    assert np.all(np.diff(moments) > 0)
    volts = np.array([level for _, level in points])

    # a start one clock early or late must still find each level settled
    for start, codes in ((times["first_sample"], first), (times["second_sample"], second)):
        for shift in (-CLOCK, 0.0, CLOCK):
            for index in range(len(codes)):
                sample = start + index * SAMPLE_PERIOD + shift
                expected = levels.level_at(codes, start, SAMPLE_PERIOD, sample)
                if expected is None:
                    continue
                assert np.interp(sample, moments, volts) == pytest.approx(levels.code_centre(expected))


def test_enable_source_has_three_edges():
    line = frames.enable_source(frames.frame_times(), VDD)
    values = [float(field) for field in line.split("PWL(")[1].rstrip(")").split()]
    volts = values[1::2]
    assert volts == [0, 0, VDD, VDD, 0, 0, VDD]


def record(shift=0.0, wrong=None, ready_stays=False, no_partial=False):
    """Waves of a two-frame run in which every code is its level, one optionally off by two."""
    times = frames.frame_times()
    first, second, _ = frames.input_points(times, 1.0)
    time = np.arange(0, times["stop"], STEP)
    en = np.where(((time > times["enable"]) & (time < times["fall"])) | (time > times["rise"]), VDD, 0.0)
    phase = (time - FIRST_EDGE) % CLOCK
    clock = np.where(phase < CLOCK / 2, VDD, 0.0) * (en > 0)
    if no_partial:
        clock[(time > times["rise"]) & (time < times["rise"] + CLOCK / 2)] = 0.0
    waves = {"time": time, "v(en)": en, "v(clkl)": clock, "v(xanalog.vcm)": np.full_like(time, 0.99)}
    for name in ["dvalid", "ready", "dch0", "dch1", *(f"dout{bit}" for bit in range(7))]:
        waves[f"v({name})"] = np.zeros_like(time)

    events = [(times["first_sample"], first, times["fall"]), (times["second_sample"] + shift, second, times["stop"])]
    count = 0
    for start, codes, end in events:
        for index, level in enumerate(codes):
            edge = start + index * SAMPLE_PERIOD + LATENCY
            code = level + 2 if count == wrong else level
            count += 1
            held = (time >= edge) & (time < edge + CLOCK)
            after = (time >= edge) & (time < end)
            waves["v(dvalid)"][held] = VDD
            waves["v(ready)"][after] = VDD
            for bit in range(7):
                waves[f"v(dout{bit})"][after] = VDD * ((code >> bit) & 1)
    if ready_stays:
        waves["v(ready)"][(time > times["fall"]) & (time < times["rise"])] = VDD
    return waves, times, first, second


def test_clean_record_passes():
    waves, times, first, second = record()
    figures, pairs, failures = frames.evaluate(waves, times, first, second, VDD)
    assert failures == []
    assert figures["failures"] == 0
    assert figures["first_frame_codes"] == frames.FIRST_CODES
    assert figures["second_frame_codes"] == frames.SECOND_CODES
    assert figures["second_frame_error_lsb"] == 0
    assert figures["second_frame_delay_us"] == pytest.approx((times["second_sample"] + LATENCY - times["rise"]) * 1e6, abs=1e-3)
    assert 0 < figures["partial_pulse_ns"] < CLOCK / 2 * 1e9


def test_second_frame_a_clock_early_still_pairs():
    waves, times, first, second = record(shift=-CLOCK)
    figures, _, failures = frames.evaluate(waves, times, first, second, VDD)
    assert failures == []
    assert figures["second_frame_codes"] == frames.SECOND_CODES


def test_wrong_code_in_second_frame_fails():
    waves, times, first, second = record(wrong=frames.FIRST_CODES + 3)
    figures, _, failures = frames.evaluate(waves, times, first, second, VDD)
    assert figures["failures"] == 1
    assert figures["second_frame_error_lsb"] == 2
    assert "second frame" in failures[0]


def test_ready_through_power_down_fails():
    waves, times, first, second = record(ready_stays=True)
    _, _, failures = frames.evaluate(waves, times, first, second, VDD)
    assert any("READY" in text for text in failures)


def test_missing_partial_pulse_fails():
    waves, times, first, second = record(no_partial=True)
    figures, _, failures = frames.evaluate(waves, times, first, second, VDD)
    assert "partial_pulse_ns" not in figures
    assert any("partial clock pulse" in text for text in failures)
