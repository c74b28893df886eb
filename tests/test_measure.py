"""Measurement code against signals with known answers"""

import numpy as np
import pytest

from mocspan import codes, levels, power, waveforms


VDD = 1.8


def digital_record(events, stop=200e-9, step=0.1e-9):
    """Waveforms of EN, READY, DVALID, DOUT and DCH from (time, code, channel, ready) events."""
    time = np.arange(0, stop, step)
    waves = {"time": time, "en": np.where(time > 10e-9, VDD, 0.0)}
    names = ["dvalid", "ready", *(f"dout{bit}" for bit in range(7)), "dch0", "dch1"]
    for name in names:
        waves[name] = np.zeros_like(time)
    for start, code, channel, ready in events:
        held = (time >= start) & (time < start + 10e-9)
        after = time >= start
        waves["dvalid"][held] = VDD
        if ready:
            waves["ready"][after] = VDD
        for bit in range(7):
            waves[f"dout{bit}"][after] = VDD * ((code >> bit) & 1)
        for bit in range(2):
            waves[f"dch{bit}"][after] = VDD * ((channel >> bit) & 1)
    return waves


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def test_codes_read_at_each_valid_pulse():
    waves = digital_record([(40e-9, 5, 0, False), (70e-9, 100, 1, True), (100e-9, 37, 2, True)])
    found = codes.read_codes(waves, VDD)
    assert [(code, channel) for _, code, channel in found] == [(100, 1), (37, 2)]
    assert found[0][0] == pytest.approx(70e-9, abs=0.2e-9)


def test_bit_order_is_not_swapped():
    waves = digital_record([(40e-9, 1, 0, True), (70e-9, 64, 0, True)])
    assert [code for _, code, _ in codes.read_codes(waves, VDD)] == [1, 64]


def test_enable_to_first_code():
    waves = digital_record([(30e-9, 3, 0, False), (110e-9, 9, 0, True)])
    assert codes.first_code_delay(waves, VDD) == pytest.approx(100e-9, abs=0.2e-9)


def test_worst_error_in_both_orders():
    assert codes.worst_error([10, 20, 33], [10, 22, 32]) == (2, 1)
    assert codes.worst_error([33, 20, 10], [32, 22, 10]) == (2, 1)
    assert codes.worst_error([0, 127], [2, 126]) == (2, 0)


def test_worst_error_needs_equal_records():
    with pytest.raises(ValueError):
        codes.worst_error([1, 2], [1])
    with pytest.raises(ValueError):
        codes.worst_error([], [])


def test_undecided_bit_fails():
    waves = digital_record([(40e-9, 5, 0, True)])
    waves["dout3"][:] = VDD / 2
    with pytest.raises(waveforms.WaveformError):
        codes.read_codes(waves, VDD)


def test_code_centres_and_spread():
    assert levels.code_centre(0) == pytest.approx(3.90625e-3)
    assert levels.code_centre(127) == pytest.approx(0.99609375)
    assert levels.code_centre(64, full_scale=2.0) == pytest.approx(2 * 64.5 / 128)
    spread = levels.spread_codes(32)
    assert spread[0] == 0 and spread[-1] == 127 and len(set(spread)) == 32


def test_schedule_applies_each_level_before_its_sample():
    codes_applied, points = levels.schedule(100e-9, 30e-9, count=4)
    assert sorted(codes_applied) == sorted(levels.spread_codes(4))
    time = np.array([point[0] for point in points])
    volts = np.array([point[1] for point in points])
    for n, code in enumerate(codes_applied):
        sample = 100e-9 + 30e-9 * n
        assert np.interp(sample, time, volts) == pytest.approx(levels.code_centre(code))
        assert levels.level_at(codes_applied, 100e-9, 30e-9, sample) == code
    assert levels.level_at(codes_applied, 100e-9, 30e-9, 100e-9 + 2e-9) is None


def test_power_of_known_currents():
    time = np.linspace(0, 100e-9, 1001)
    supply = -1e-3 * np.ones_like(time)
    reference = np.where(time < 50e-9, -2e-3, 0.0)
    watts = power.mean_power(time, [(1.8, supply), (1.0, reference)], 0.0, 100e-9)
    assert watts == pytest.approx(1.8e-3 + 1.0e-3, rel=1e-3)
    assert power.mean_power(time, [(1.8, supply)], 60e-9, 80e-9) == pytest.approx(1.8e-3)


def test_power_window_must_lie_inside():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        power.mean_power(time, [(1.8, np.zeros_like(time))], 5e-9, 20e-9)
    with pytest.raises(ValueError):
        power.mean_power(time, [(1.8, np.zeros_like(time))], 5e-9, 5e-9)


def test_table_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_table(tmp_path / "run.dat", {"time": time, "v(a)": time * 2})
    table = waveforms.read_table(tmp_path / "run.dat", ["v(a)"])
    assert table["v(a)"] == pytest.approx(time * 2)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_table(tmp_path / "absent.dat", ["v(a)"])
    (tmp_path / "short.dat").write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_table(tmp_path / "short.dat", ["v(a)"])
    (tmp_path / "text.dat").write_text("time v(a)\n0 1\n1e-9 abc\n")
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_table(tmp_path / "text.dat", ["v(a)"])
    (tmp_path / "named.dat").write_text("time v(b)\n0 1\n1e-9 2\n")
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_table(tmp_path / "named.dat", ["v(a)"])
