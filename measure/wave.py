# =============================================================================
# wave.py : waveform files, clock edges and sampling instants
# =============================================================================

import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------
def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("SIGNOFF_DIR is not set")
    return path


def read_table(path, what="waveform"):
    """Header words and number rows of a wrdata file, each row as long as the header."""
    if not os.path.isfile(path):
        raise MeasureError(f"no {what} file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    return header, rows


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    header, rows = read_table(path)
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column is not time")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice steps below the printed resolution at breakpoints: keep the later row
    data = data[np.concatenate((steps > 0, [True]))]
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    return columns


# -----------------------------------------------------------------------------
# Edges and samples
# -----------------------------------------------------------------------------
def crossings(time, value, level, falling):
    """Times at which value crosses level, linearly interpolated."""
    above = value > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasureError("no sampling instant")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, value)


def phase_ends(columns, clock, lead=1e-9):
    """Sampling instants: lead seconds before each falling edge of a phase clock."""
    time = columns["time"]
    level = 0.5 * np.max(columns[clock])
    edges = crossings(time, columns[clock], level, falling=True)
    instants = edges - lead
    return instants[instants >= time[0]]


def differential(columns, plus, minus):
    return columns[plus] - columns[minus]


# -----------------------------------------------------------------------------
# Printing
# -----------------------------------------------------------------------------
def report(figures):
    for name, value in figures:
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main_guard(function):
    try:
        function()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
