"""Supply power over a window"""

import numpy as np


def _integral(values, grid):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def mean_power(time, supplies, start, stop):
    """Mean power in W drawn from the supplies over [start, stop].

    supplies is a list of (volts, current) with current as ngspice gives it for a
    source: negative when the source delivers power.
    """
    if not stop > start:
        raise ValueError("empty power window")
    if start < time[0] or stop > time[-1]:
        raise ValueError("power window outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    energy = 0.0
    for volts, current in supplies:
        values = np.interp(grid, time, current)
        energy -= volts * _integral(values, grid)
    return energy / (stop - start)
