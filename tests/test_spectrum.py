"""Spectrum, SNDR, SFDR and DNL against known records"""

import numpy as np
import pytest

from mocspan import spectrum as measure

SAMPLES = 4096
CYCLES = 601
AMPLITUDE = 64 * 10 ** (-1 / 20)


def sine(samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE, phase=0.3):
    """Input in LSB, centred on mid-scale."""
    time = np.arange(samples)
    return 64 + amplitude * np.sin(2 * np.pi * cycles * time / samples + phase)


def quantise(level, edges=None):
    """Ideal 7-bit codes, or codes through the 127 given transition levels."""
    if edges is None:
        return np.clip(np.floor(level), 0, 127).astype(int)
    return np.searchsorted(edges, level, side="right")


def tone(frequency, dbc, phase=0.7, samples=SAMPLES):
    """A tone at a frequency in bins, its level in dBc against the -1 dBFS signal."""
    time = np.arange(samples)
    return AMPLITUDE * 10 ** (-dbc / 20) * np.sin(2 * np.pi * frequency * time / samples + phase)


def ideal_edges():
    return np.arange(1, 128, dtype=float)


def test_spectrum_scale():
    print("checking the signal bin and total power in LSB^2")
    codes = quantise(sine())
    power = measure.spectrum(codes)

    # Compare against the sine's mean power
    assert power[CYCLES] == pytest.approx(AMPLITUDE**2 / 2, rel=0.01)
    assert power.sum() == pytest.approx(np.var(codes), rel=1e-9)
    assert power[0] == 0


@pytest.mark.parametrize("phase", [0.0, 0.3, 1.1, 2.5])
def test_ideal_sndr(phase):
    # Expect a sine of A = 64 x 10^(-1/20) LSB to carry A^2/2 = 1627 LSB^2
    # against 1/12 LSB^2 of quantisation noise, which is 42.91 dB, the same
    # as 6.02 x 7 + 1.76 - 1 dB. The error of a pure sine is not exactly
    # uniform, and at this amplitude it carries 0.088 LSB^2, so the record
    # reads 0.25 dB low. A doubled power would read 3 dB off, and amplitude in
    # place of power would read half the dB.
    expected = 10 * np.log10((AMPLITUDE**2 / 2) / (1 / 12))
    assert expected == pytest.approx(6.02 * 7 + 1.76 - 1, abs=0.02)
    print(f"checking an ideal -1 dBFS sine at phase {phase} against {expected:.2f} dB")

    # Measure the ideal record
    sndr = measure.sndr_db(quantise(sine(phase=phase)), CYCLES)
    print(f"  SNDR {sndr:.2f} dB")
    assert sndr == pytest.approx(expected, abs=0.5)


def test_sndr_of_added_noise():
    print("checking SNDR with 1 LSB rms of seeded noise added")
    noise = np.random.default_rng(7).normal(0, 1, SAMPLES)

    # Expect quantisation plus 1 LSB^2
    expected = 10 * np.log10((AMPLITUDE**2 / 2) / (1 / 12 + 1))
    sndr = measure.sndr_db(quantise(sine() + noise), CYCLES)
    print(f"  SNDR {sndr:.2f} dB against {expected:.2f} dB")
    assert sndr == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("frequency, dbc", [(SAMPLES / 3, 40.0), (SAMPLES / 3 - CYCLES, 45.0)])
def test_spur_between_bins(frequency, dbc):
    print(f"checking a {dbc} dBc spur at bin {frequency:.2f}")
    codes = quantise(sine() + tone(frequency, dbc))

    # Measure with leaked bins summed
    sfdr = measure.sfdr_dbc(codes, CYCLES)
    print(f"  SFDR {sfdr:.2f} dBc")
    assert sfdr == pytest.approx(dbc, abs=0.5)

    # Read the largest bin alone
    power = measure.spectrum(codes)
    nearest = int(np.rint(frequency))
    single = 10 * np.log10(power[CYCLES] / power[nearest - 3 : nearest + 4].max())
    print(f"  largest single bin reads {single:.2f} dBc")
    assert single > dbc + 1.0
    assert sfdr < single - 1.0


@pytest.mark.parametrize("third, harmonic", [(42.0, 48.0), (48.0, 42.0)])
def test_sfdr_takes_the_larger_spur(third, harmonic):
    print(f"checking fs/3 at {third} dBc against the third harmonic at {harmonic} dBc")
    codes = quantise(sine() + tone(SAMPLES / 3, third) + tone(3 * CYCLES, harmonic))

    # Expect the larger of the two
    sfdr = measure.sfdr_dbc(codes, CYCLES)
    print(f"  SFDR {sfdr:.2f} dBc")
    assert sfdr == pytest.approx(min(third, harmonic), abs=0.5)


def test_folded_spur_windows():
    print("checking the expected spur bins for 601 cycles")
    bins = measure.spur_bins(CYCLES, SAMPLES)

    # Check fs/3, its images and folded harmonics
    for expected in (1365, 1966, 764, 1202, 1803, 1692, 1091, 490):
        assert expected in bins


def shifted_edges(code, shift):
    """Move the upper edge of one code, so it widens and its neighbour narrows."""
    edges = ideal_edges()
    edges[code] += shift
    return edges


def overdriven(source, samples=65536):
    if source == "sine":
        return sine(samples, cycles=4099, amplitude=66)
    return np.linspace(-2, 130, samples)


@pytest.mark.parametrize("source", ["sine", "ramp"])
def test_wide_and_narrow_code(source):
    print(f"checking a 1.5 LSB code beside a 0.5 LSB code from a {source}")
    code = 40
    codes = quantise(overdriven(source), shifted_edges(code, 0.5))
    result = measure.dnl_inl(codes, source)

    # Look up both codes
    wide = int(np.flatnonzero(result.codes == code)[0])
    print(f"  DNL {result.dnl[wide]:+.3f} at code {code}, {result.dnl[wide + 1]:+.3f} at code {code + 1}")
    assert result.dnl[wide] == pytest.approx(0.5, abs=0.03)
    assert result.dnl[wide + 1] == pytest.approx(-0.5, abs=0.03)

    # Check the other codes and INL
    others = np.delete(result.dnl, [wide, wide + 1])
    assert np.abs(others).max() < 0.03
    assert result.inl[wide] == pytest.approx(0.5, abs=0.03)
    assert np.abs(np.delete(result.inl, wide)).max() < 0.03
    assert len(result.codes) == 126 and result.codes[0] == 1 and result.codes[-1] == 126


def test_ideal_sine_dnl():
    print("checking an ideal overdriven sine of 601 cycles in 4096 samples")
    result = measure.dnl_inl(quantise(sine(amplitude=66)))
    print(f"  largest DNL {np.abs(result.dnl).max():.3f} LSB, INL {np.abs(result.inl).max():.3f} LSB")
    assert np.abs(result.dnl).max() < 0.15
    assert np.abs(result.inl).max() < 0.15


def test_worst_dnl_in_both_orders():
    print("checking the worst DNL over two records in both orders")
    level = overdriven("sine")
    wide = quantise(level, shifted_edges(40, 0.5))

    # Narrow one code to 0.3 LSB, so its worst is -0.7
    edges = ideal_edges()
    edges[69] += 0.35
    edges[70] -= 0.35
    narrow = quantise(level, edges)

    # Expect the narrow record either way
    worst, index = measure.worst_dnl([wide, narrow])
    print(f"  {worst:.3f} LSB in record {index}")
    assert worst == pytest.approx(0.7, abs=0.03) and index == 1
    worst, index = measure.worst_dnl([narrow, wide])
    print(f"  {worst:.3f} LSB in record {index}")
    assert worst == pytest.approx(0.7, abs=0.03) and index == 0


def garbled_records():
    good = quantise(sine(amplitude=66)).astype(float)
    nan = good.copy()
    nan[100] = np.nan
    infinite = good.copy()
    infinite[5] = np.inf
    above = good.copy()
    above[200] = 128
    below = good.copy()
    below[300] = -1
    fraction = good.copy()
    fraction[400] = 12.5
    return {
        "missing": None,
        "empty": [],
        "nan": nan,
        "infinite": infinite,
        "code 128": above,
        "code -1": below,
        "fraction": fraction,
        "text": ["a"] * SAMPLES,
        "two rows": np.vstack([good, good]),
        "short": good[: SAMPLES - 1],
    }


MEASUREMENTS = {
    "spectrum": lambda record: measure.spectrum(record),
    "sndr": lambda record: measure.sndr_db(record, CYCLES),
    "sfdr": lambda record: measure.sfdr_dbc(record, CYCLES),
    "dnl": lambda record: measure.dnl_inl(record),
    "worst dnl": lambda record: measure.worst_dnl([quantise(sine(amplitude=66)), record]),
}


@pytest.mark.parametrize("name", list(MEASUREMENTS))
def test_bad_records_fail(name):
    for kind, record in garbled_records().items():
        # Skip the short case for DNL, which takes any length
        if kind == "short" and name in ("dnl", "worst dnl"):
            continue
        print(f"checking that {name} fails on the {kind} record")
        with pytest.raises(ValueError):
            MEASUREMENTS[name](record)


def test_short_and_uncovered_records_fail_dnl():
    print("checking that DNL fails on too few hits per code")
    with pytest.raises(ValueError, match="hits"):
        measure.dnl_inl(quantise(sine(1024, cycles=151, amplitude=66)))

    print("checking that DNL fails when the end codes are never reached")
    with pytest.raises(ValueError, match="end codes"):
        measure.dnl_inl(quantise(sine()))

    print("checking that worst DNL fails on no records")
    with pytest.raises(ValueError):
        measure.worst_dnl([])
    with pytest.raises(ValueError):
        measure.worst_dnl(None)


def test_wrong_signal_bin_fails():
    print("checking that SNDR and SFDR fail on a signal away from its bin")
    codes = quantise(sine())
    for cycles in (600, 0, 2048, 601.5):
        with pytest.raises(ValueError):
            measure.sndr_db(codes, cycles)
        with pytest.raises(ValueError):
            measure.sfdr_dbc(codes, cycles)

    print("checking that a constant record fails")
    with pytest.raises(ValueError):
        measure.sndr_db(np.full(SAMPLES, 64), CYCLES)
