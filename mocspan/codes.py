"""Output codes from the converter's digital pins"""

import numpy as np

from .waveforms import WaveformError, crossings, value_at


def read_codes(waves, vdd, bits=7, strobe=2e-9):
    """Return (time, code, channel) for every DVALID pulse while READY is high.

    DOUT and DCH are read strobe after DVALID rises.
    """
    time = waves["time"]
    threshold = vdd / 2
    edges = crossings(time, waves["dvalid"], threshold, rising=True)
    result = []
    for edge in edges:
        when = edge + strobe
        if when > time[-1]:
            break
        if value_at(time, waves["ready"], when) < threshold:
            continue
        code = 0
        for bit in range(bits):
            level = value_at(time, waves[f"dout{bit}"], when)
            if abs(level - threshold) < 0.25 * vdd:
                raise WaveformError(f"DOUT{bit} undecided at {when:.3e} s")
            code |= int(level > threshold) << bit
        channel = sum(int(value_at(time, waves[f"dch{bit}"], when) > threshold) << bit for bit in range(2))
        result.append((float(edge), code, channel))
    return result


def worst_error(measured, expected):
    """Largest absolute difference between paired codes, and its index."""
    if len(measured) != len(expected):
        raise ValueError(f"{len(measured)} codes against {len(expected)} expected")
    if not measured:
        raise ValueError("no codes to compare")
    errors = np.abs(np.asarray(measured, dtype=int) - np.asarray(expected, dtype=int))
    index = int(np.argmax(errors))
    return int(errors[index]), index


def first_code_delay(waves, vdd, enable="en"):
    """Seconds from EN crossing VDD/2 to the first DVALID with READY high."""
    time = waves["time"]
    starts = crossings(time, waves[enable], vdd / 2, rising=True)
    if len(starts) == 0:
        raise WaveformError("EN never rises")
    codes = read_codes(waves, vdd)
    if not codes:
        raise WaveformError("no code with READY high")
    return codes[0][0] - starts[0]
