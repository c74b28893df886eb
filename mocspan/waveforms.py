"""ngspice wrdata tables"""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, wanted):
    """Return {name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    # map header names to columns
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: first column is not time")
    columns = {}
    for name in ["time", *wanted]:
        key = name.lower()
        if key not in header:
            raise WaveformError(f"{path}: no vector {name}")
        columns[name] = header.index(key)

    # parse every row; a short or non-numeric row is an error
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: table[:, column] for name, column in columns.items()}


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in one direction, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    """Linear interpolation of signal at the times given."""
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise WaveformError("sample time outside the waveform")
    return np.interp(when, time, signal)
