"""Reading ngspice wrdata tables and finding edges in them."""
import os
import pathlib
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path, needed):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path} is not a table of numbers: {error}") from error
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise MeasurementError(f"{path} has {data.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    missing = [name for name in needed if name not in names]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    columns = {name: data[:, k] for k, name in enumerate(names)}
    if "time" in columns and np.any(np.diff(columns["time"]) < 0):
        raise MeasurementError(f"{path} time runs backwards")
    return columns


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in one direction."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, value, instants):
    return np.interp(instants, time, value)


def window_peak(time, value, start, stop):
    inside = (time >= start) & (time < stop)
    if not np.any(inside):
        raise MeasurementError(f"no sample between {start:.4g} s and {stop:.4g} s")
    return np.max(value[inside])


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def report(bench, table, needed, measure):
    """Measures a bench's table in its run folder and prints each figure; 1 if it can't."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(read_table(folder / table, needed))
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{bench}: no finite {name}", file=sys.stderr)
    return 0
