# =============================================================================
# cm.py : op-amp output common mode at the sampling instants
# =============================================================================

import os

import numpy as np

from measure.wave import MeasureError, main_guard, phase_ends, read_wrdata, report, run_dir, sample

POSITIONS = [
    ("a1", "v(phi1)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.xa1.xcmfb_sum)"),
    ("a2", "v(phi2)", "v(xdut.o2p)", "v(xdut.o2n)", "v(xdut.xa2.xcmfb_sum)"),
]
COLUMNS = ["time", "v(vdd)"] + sorted({name for position in POSITIONS for name in position[1:]})
LAST = 2


# -----------------------------------------------------------------------------
# Common mode
# -----------------------------------------------------------------------------
def last_instants(columns, clock, last=LAST):
    instants = phase_ends(columns, clock)
    if instants.size < last:
        raise MeasureError(f"{instants.size} sampling instants on {clock}, {last} needed")
    return instants[-last:]


def cm_errors_mv(columns, clock, plus, minus, last=LAST):
    """Signed distance of the common mode from half the supply at the last samples."""
    time = columns["time"]
    instants = last_instants(columns, clock, last)
    common = 0.5 * (sample(time, columns[plus], instants) + sample(time, columns[minus], instants))
    half = 0.5 * sample(time, columns["v(vdd)"], instants)
    return (common - half) * 1e3


def cm_error_mv(columns, clock, plus, minus, last=LAST):
    """Worst distance of the common mode from half the supply over the last samples."""
    return float(np.max(np.abs(cm_errors_mv(columns, clock, plus, minus, last))))


def worst_signed(values):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def input_offset_mv(columns, clock, node, last=LAST):
    """CMFB integrator input at the end of the on phase, the mean of the last samples.

    The amplifier's other input is ground, so the settled level is its offset.
    """
    instants = last_instants(columns, clock, last)
    return float(np.mean(sample(columns["time"], columns[node], instants)) * 1e3)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def measure(columns):
    figures = []
    errors = []
    for name, clock, plus, minus, node in POSITIONS:
        signed = cm_errors_mv(columns, clock, plus, minus)
        errors.append(float(np.max(np.abs(signed))))
        figures.append((f"err_{name}_mv", errors[-1]))
        figures.append((f"err_signed_{name}_mv", worst_signed(signed)))
        figures.append((f"cmfb_offset_{name}_mv", input_offset_mv(columns, clock, node)))
    # one err_mv for each op-amp, so that the row judges both
    figures += [("err_mv", error) for error in errors]
    return figures


def main():
    columns = read_wrdata(os.path.join(run_dir(), "wave.dat"), COLUMNS)
    report(measure(columns))


if __name__ == "__main__":
    main_guard(main)
