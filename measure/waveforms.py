"""Reading ngspice wrdata tables and finding threshold crossings."""

import sys
from pathlib import Path

import numpy as np

CARRIER_HZ = 6.78e6
CYCLE_S = 1.0 / CARRIER_HZ


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked for."""


def read_table(path, needed):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a sample is not a finite number")
    columns = dict(zip(names, data.T))
    missing = [name for name in needed if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    time = columns[names[0]]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    columns["time"] = time
    return columns


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    above = np.asarray(value) > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossings_of(time, value, reference, direction):
    """Times at which value crosses a moving reference in the given direction."""
    return crossings(time, np.asarray(value) - np.asarray(reference), 0.0, direction)


def value_at(time, value, when):
    return float(np.interp(when, time, value))


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, with the ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def print_figures(bench, arguments, columns, figures):
    """Command-line entry of a measurement: one waveform file in, `name = value` lines out."""
    if len(arguments) != 1:
        print(f"usage: python3 -m measure.{bench} WAVEFORM_FILE", file=sys.stderr)
        return 2
    try:
        found = figures(read_table(arguments[0], columns))
    except MeasurementError as error:
        print(f"{bench} measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0

