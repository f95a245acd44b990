"""Waveform measurements"""

import numpy as np


class MeasureError(Exception):
    """A waveform is missing, garbled or too short to measure."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Map the header to columns
    header = lines[0].split()
    columns = {name.lower(): index for index, name in enumerate(header)}
    wanted = ["time"] + [name.lower() for name in names]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")

    # Parse every row, refusing anything that is not a number
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, columns["time"]]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, columns[name]] for name in wanted}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_frequency(edges, cycles=None):
    """Mean frequency over the last `cycles` periods of a list of edge times."""
    edges = np.asarray(edges, dtype=float)
    if cycles is None:
        cycles = len(edges) - 1
    if cycles < 1 or len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} edges cannot give {cycles} periods")
    return cycles / (edges[-1] - edges[-1 - cycles])


def cycle_counts(clock_edges, divider_edges):
    """Clock edges that fall in each divider period."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    divider_edges = np.asarray(divider_edges, dtype=float)
    if len(divider_edges) < 2:
        raise MeasureError("fewer than two divider edges")
    positions = np.searchsorted(clock_edges, divider_edges)
    return np.diff(positions)


def mean_power(time, current, supply, start, stop):
    """Mean power drawn from a supply of fixed voltage over a window, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    charge = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return supply * charge / (stop - start)
