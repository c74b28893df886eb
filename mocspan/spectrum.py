"""Spectrum and code-density measurements"""

from collections import namedtuple

import numpy as np

from . import BITS

CODES = 2**BITS
RECORD_SAMPLES = 4096
SIGNAL_CYCLES = 601
HARMONICS = range(2, 10)
INTERLEAVE = 3

# A tone between bins spreads over its neighbours, so each expected spur is
# summed over plus and minus 3 bins around its nearest bin. That window holds
# 96% of a tone a third of a bin off, against 68% in the nearest bin alone.
SPUR_HALF_WIDTH = 3

MINIMUM_HITS = 16

Linearity = namedtuple("Linearity", "codes dnl inl")


def check_record(codes, samples=None):
    """Return a record as an integer array, or raise ValueError."""
    if codes is None:
        raise ValueError("no record")

    # Convert to numbers
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"record is not numeric: {error}") from None

    # Check shape and length
    if values.ndim != 1:
        raise ValueError(f"record has {values.ndim} dimensions, not 1")
    if values.size == 0:
        raise ValueError("record is empty")
    if samples is not None and values.size != samples:
        raise ValueError(f"record has {values.size} samples, not {samples}")

    # Check every code
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds a value that is not finite")
    if np.any(values != np.round(values)):
        raise ValueError("record holds a value that is not a whole code")
    if values.min() < 0 or values.max() > CODES - 1:
        raise ValueError(f"record holds a code outside 0 to {CODES - 1}")
    return values.astype(int)


def check_cycles(cycles, samples):
    try:
        whole = not isinstance(cycles, bool) and int(cycles) == cycles
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole:
        raise ValueError(f"signal cycles {cycles} are not a whole number")
    if not 0 < cycles < samples // 2:
        raise ValueError(f"signal cycles {cycles} are outside 1 to {samples // 2 - 1}")
    return int(cycles)


def spectrum(codes, samples=RECORD_SAMPLES):
    """One-sided power spectrum of a coherent code record in LSB^2 per bin.

    The record is not windowed. Bin k is k cycles in the record, the DC bin
    is set to zero, and the bins sum to the record's variance.
    """
    if samples < 4 or samples % 2:
        raise ValueError(f"record length {samples} must be even and at least 4")
    values = check_record(codes, samples).astype(float)

    # Transform and drop DC
    power = np.abs(np.fft.rfft(values) / samples) ** 2
    power[0] = 0.0

    # Fold negative frequencies
    power[1:-1] *= 2
    return power


def signal_power(power, cycles):
    """Power in the signal bin, which must be the largest."""
    if power[cycles] <= 0:
        raise ValueError(f"no signal at bin {cycles}")
    largest = int(np.argmax(power))
    if largest != cycles:
        raise ValueError(f"largest tone is at bin {largest}, not at the signal's bin {cycles}")
    return power[cycles]


def sndr_db(codes, cycles=SIGNAL_CYCLES, samples=RECORD_SAMPLES):
    """Signal in its own bin against every other bin except DC, in dB."""
    cycles = check_cycles(cycles, samples)
    power = spectrum(codes, samples)
    signal = signal_power(power, cycles)

    # Sum noise and distortion
    noise = power.sum() - signal
    if noise <= 0:
        raise ValueError("record has no noise or distortion to measure")
    return float(10 * np.log10(signal / noise))


def fold(frequency, samples):
    """Fold a frequency in bins into the first Nyquist zone."""
    frequency = frequency % samples
    return samples - frequency if frequency > samples / 2 else frequency


def spur_bins(cycles, samples):
    """Nearest bins of the harmonics, fs/3 and fs/3 plus and minus the signal."""
    third = samples / INTERLEAVE
    centres = [fold(order * cycles, samples) for order in HARMONICS]
    centres += [fold(third, samples), fold(third + cycles, samples), fold(third - cycles, samples)]
    return sorted({int(np.rint(centre)) for centre in centres})


def spurs(codes, cycles=SIGNAL_CYCLES, samples=RECORD_SAMPLES):
    """Signal power and every spur candidate as (bins, power), in LSB^2."""
    cycles = check_cycles(cycles, samples)
    power = spectrum(codes, samples)
    signal = signal_power(power, cycles)
    last = samples // 2

    # Sum each expected spur over its window
    candidates = []
    grouped = set()
    for centre in spur_bins(cycles, samples):
        bins = [
            k
            for k in range(centre - SPUR_HALF_WIDTH, centre + SPUR_HALF_WIDTH + 1)
            if 0 < k <= last and k != cycles
        ]
        candidates.append((bins, float(power[bins].sum())))
        grouped.update(bins)

    # Add every other bin alone
    for k in range(1, last + 1):
        if k != cycles and k not in grouped:
            candidates.append(([k], float(power[k])))
    return float(signal), candidates


def sfdr_dbc(codes, cycles=SIGNAL_CYCLES, samples=RECORD_SAMPLES):
    """Signal against the largest spur, each spur summed over its leaked bins, in dBc."""
    signal, candidates = spurs(codes, cycles, samples)
    largest = max(spur for _, spur in candidates)
    if largest <= 0:
        raise ValueError("record has no spur to measure")
    return float(10 * np.log10(signal / largest))


def dnl_inl(codes, source="sine", minimum_hits=MINIMUM_HITS):
    """DNL and INL in LSB of codes 1 to 126 from a code-density histogram.

    The source is an overdriven sine sampled evenly in phase ("sine") or a
    ramp ("ramp") that runs past both ends. The end codes are dropped, and the
    gain is fitted through the end points, so DNL averages to zero and INL,
    the running sum of DNL, is the error of each code's upper edge.
    """
    if source not in ("sine", "ramp"):
        raise ValueError(f"unknown source {source!r}, not sine or ramp")
    values = check_record(codes)
    hits = np.bincount(values, minlength=CODES)

    # Require both end codes
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("record does not reach both end codes, so the code range is not covered")

    # Place transitions from the cumulative histogram
    cumulative = np.cumsum(hits)[:-1] / values.size
    edges = -np.cos(np.pi * cumulative) if source == "sine" else cumulative
    widths = np.diff(edges)
    width = widths.mean()

    # Check the sparsest expected code
    if source == "sine":
        expected = values.size * width / np.pi
    else:
        expected = values.size * width
    if expected < minimum_hits:
        raise ValueError(f"about {expected:.1f} hits in the sparsest code, fewer than {minimum_hits}")

    # Normalise to the mean width
    dnl = widths / width - 1
    inl = np.cumsum(dnl)
    return Linearity(np.arange(1, CODES - 1), dnl, inl)


def worst_dnl(records, source="sine", minimum_hits=MINIMUM_HITS):
    """Largest absolute DNL over a list of records, and the record's index."""
    if records is None or len(records) == 0:
        raise ValueError("no records")
    worst = [float(np.abs(dnl_inl(record, source, minimum_hits).dnl).max()) for record in records]
    index = int(np.argmax(worst))
    return worst[index], index
