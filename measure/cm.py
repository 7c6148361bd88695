# =============================================================================
# cm.py : op-amp output common mode at the sampling instants
# =============================================================================

import os

import numpy as np

from measure.wave import MeasureError, main_guard, phase_ends, read_wrdata, report, run_dir, sample

POSITIONS = [
    ("a1", "v(phi1)", "v(xdut.o1p)", "v(xdut.o1n)"),
    ("a2", "v(phi2)", "v(xdut.o2p)", "v(xdut.o2n)"),
]
COLUMNS = ["time", "v(vdd)"] + sorted({name for position in POSITIONS for name in position[1:]})
LAST = 10


def cm_error_mv(columns, clock, plus, minus, last=LAST):
    """Worst distance of the common mode from half the supply over the last samples."""
    time = columns["time"]
    instants = phase_ends(columns, clock)
    if instants.size < last:
        raise MeasureError(f"{instants.size} sampling instants on {clock}, {last} needed")
    instants = instants[-last:]
    common = 0.5 * (sample(time, columns[plus], instants) + sample(time, columns[minus], instants))
    half = 0.5 * sample(time, columns["v(vdd)"], instants)
    return float(np.max(np.abs(common - half)) * 1e3)


def measure(columns):
    figures = []
    errors = []
    for name, clock, plus, minus in POSITIONS:
        error = cm_error_mv(columns, clock, plus, minus)
        figures.append((f"err_{name}_mv", error))
        errors.append(error)
    # one err_mv for each op-amp, so that the row judges both
    figures += [("err_mv", error) for error in errors]
    return figures


def main():
    columns = read_wrdata(os.path.join(run_dir(), "wave.dat"), COLUMNS)
    report(measure(columns))


if __name__ == "__main__":
    main_guard(main)
