import sys

import numpy as np


class BadWaveform(ValueError):
    pass


def read_columns(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise BadWaveform(f"can't read {path}: {error}") from None
    except ValueError as error:
        raise BadWaveform(f"{path}: unreadable number: {error}") from None
    if not header or header[0] != scale:
        raise BadWaveform(f"{path}: the first column is not {scale}")
    missing = [name for name in names if name not in header]
    if missing:
        raise BadWaveform(f"{path}: no column {', '.join(missing)}")
    if rows.shape[1] != len(header) or len(rows) < 10:
        raise BadWaveform(f"{path}: {len(rows)} rows of {rows.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise BadWaveform(f"{path}: a value is not a number")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise BadWaveform(f"{path}: {scale} does not increase")
    return {name: rows[:, header.index(name)] for name in [scale, *names]}


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, interpolated."""
    above = values > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise BadWaveform(f"no sample at {when * 1e6:.1f} us")
    return float(np.interp(when, time, values))


def mean_over(time, values, start, stop):
    """Time average of values over [start, stop], trapezoidal on the given samples."""
    if not time[0] <= start < stop <= time[-1]:
        raise BadWaveform(f"window {start * 1e6:.1f} to {stop * 1e6:.1f} us lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def mean_from_integral(time, integral, start, stop):
    """Time average over [start, stop] from a running integral that ngspice took on its own time points."""
    if not time[0] <= start < stop <= time[-1]:
        raise BadWaveform(f"window {start * 1e6:.1f} to {stop * 1e6:.1f} us lies outside the run")
    return float((np.interp(stop, time, integral) - np.interp(start, time, integral)) / (stop - start))


def print_figures(program, arguments, usage, compute):
    """Print 'name = value' lines from compute(*arguments); exit codes 2 for usage, 1 for a bad input."""
    if len(arguments) != len(usage.split()):
        print(f"usage: {program} {usage}", file=sys.stderr)
        return 2
    try:
        found = compute(*arguments)
    except BadWaveform as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
