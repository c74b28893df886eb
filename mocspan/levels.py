"""Test levels at code centres"""

import numpy as np

from . import BITS, LSB_VOLTS


def code_centre(code, full_scale=1.0):
    """Input voltage at the centre of a code."""
    return (code + 0.5) * full_scale / 2**BITS


def spread_codes(count=32):
    """Codes spread evenly from 0 to full scale, ends included."""
    top = 2**BITS - 1
    return [int(round(k * top / (count - 1))) for k in range(count)]


def bit_reversed(count):
    """Order 0..count-1 by bit reversal, so neighbouring samples lie far apart."""
    width = int(np.log2(count))
    if 2**width != count:
        raise ValueError("count must be a power of two")
    return [int(format(k, f"0{width}b")[::-1], 2) for k in range(count)]


def schedule(first_sample, period, count=32, full_scale=1.0, hold_after=5e-9, edge=100e-12):
    """Codes in applied order and the PWL points that apply them.

    Level n is applied from hold_after after sample n-1 until hold_after after sample n, so the input
    has period - hold_after - edge to settle before its own sampling instant.
    """
    codes = [spread_codes(count)[k] for k in bit_reversed(count)]
    points = [(0.0, code_centre(codes[0], full_scale))]
    for n in range(1, count):
        change = first_sample + (n - 1) * period + hold_after
        points.append((change, code_centre(codes[n - 1], full_scale)))
        points.append((change + edge, code_centre(codes[n], full_scale)))
    return codes, points


def level_at(codes, first_sample, period, when, hold_after=5e-9, guard=3e-9):
    """Code applied at time when, or None within guard of a change."""
    position = (when - first_sample - hold_after) / period
    index = int(np.floor(position)) + 1
    offset = (position - np.floor(position)) * period
    if offset < guard or period - offset < guard:
        return None
    if index < 0 or index >= len(codes):
        return None
    return codes[index]


