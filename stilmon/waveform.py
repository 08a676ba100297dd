"""Reading ngspice waveform tables and finding events in them."""

from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. A missing file, a missing header,
    a short or non-numeric row, or fewer than two rows raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty waveform file")
    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise ValueError(f"{path}: no column names on the first line")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two samples")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite sample")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, at):
    """Signal linearly interpolated at one time inside the record."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"time {at} lies outside the record {time[0]} to {time[-1]}")
    return float(np.interp(at, time, signal))


def average(time, signal, start, stop):
    """Time average of signal from start to stop by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"interval {start} to {stop} is empty or outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))
