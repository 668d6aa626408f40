"""Reading waveforms that ngspice writes with wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file is missing, unreadable, or shorter than the run it should hold."""


def read_wrdata(path, names, until=None):
    """Return {"time": t, name: values} from a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames.

    The first line names the columns, time first. until is the end time the run was asked for;
    a file that stops short of it is truncated.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if not line.startswith("#")]
    if not lines:
        raise WaveformError(f"{path}: empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: the first line does not name the columns, time first")
    if missing := [name for name in names if name not in header]:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()], ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: not a table of numbers ({error})") from None
    if len(data) < 3 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {len(data)} rows of {data.shape[1] if data.size else 0} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if until is not None and time[-1] < until * (1 - 1e-6) - 1e-12:
        raise WaveformError(f"{path}: ends at {time[-1]:.6g} s, the run was to reach {until:.6g} s")
    found = {"time": time}
    for name in names:
        found[name] = data[:, header.index(name)]
    return found


def average(time, values, start, stop):
    """Time average of a piecewise-linear waveform between start and stop."""
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-9)):
        raise WaveformError(f"the window {start:.6g} to {stop:.6g} s lies outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    level = np.interp(grid, time, values)
    return float(np.trapezoid(level, grid) / (stop - start))


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"{when:.6g} s lies outside the waveform")
    result = float(np.interp(when, time, values))
    if math.isnan(result):
        raise WaveformError(f"no value at {when:.6g} s")
    return result
