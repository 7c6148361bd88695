# =============================================================================
# synth.py : clocked return-to-zero waveforms for measurement tests
# =============================================================================

import numpy as np

PERIOD = 125e-9
SUPPLY = 1.2
EDGE = 1e-9

# phase windows within one period (start of rise, end of fall)
PHASE1 = (1e-9, 60.5e-9)
PHASE2 = (63.5e-9, 123e-9)
# a return-to-zero signal valid in phase 2 leaves VDD here and returns at 125 ns
VALID2 = (65.5e-9, 125e-9)
VALID1 = (3e-9, 62.5e-9)


def _pulse_points(window, low, high, edge):
    start, stop = window
    return [(start, low), (start + edge, high), (stop - edge, high), (stop, low)]


def clock(periods, window):
    points = []
    for cycle in range(periods):
        base = cycle * PERIOD
        points += [(base + t, v) for t, v in _pulse_points(window, 0.0, SUPPLY, EDGE)]
    return points


def rtz(values, window, edge=2e-9):
    """Signal at VDD that takes values[k] inside window of cycle k."""
    return level(values, window, SUPPLY, edge)


def resample(points, grid):
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    return np.interp(grid, times, values, left=values[0], right=values[-1])


def grid(periods, step=0.25e-9):
    return np.arange(0.0, periods * PERIOD + 3e-9, step)


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<14}" for name in names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value: .7e}" for value in row) + "\n")


def biquad(values, feedback1, feedback2, gain):
    """y[n] = gain x[n-1] + feedback1 y[n-1] - feedback2 y[n-2]."""
    output = np.zeros(len(values))
    for n in range(len(values)):
        previous = values[n - 1] if n >= 1 else 0.0
        y1 = output[n - 1] if n >= 1 else 0.0
        y2 = output[n - 2] if n >= 2 else 0.0
        output[n] = gain * previous + feedback1 * y1 - feedback2 * y2
    return output


def level(values, window, rest, edge=2e-9):
    """Signal at rest that takes values[k] inside window of cycle k."""
    points = []
    for cycle, value in enumerate(values):
        base = cycle * PERIOD
        start, stop = window
        points += [(base + start, rest), (base + start + edge, value),
                   (base + stop, value), (base + stop + edge, rest)]
    return points
