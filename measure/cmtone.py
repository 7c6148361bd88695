# =============================================================================
# cmtone.py : op-amp output common mode over a tone's record
# =============================================================================

import os

import numpy as np

from measure.cm import worst_signed
from measure.wave import MeasureError, main_guard, phase_ends, read_wrdata, report, run_dir, sample

POSITIONS = [
    ("a1", "v(phi1)", "v(xdut.o1p)", "v(xdut.o1n)"),
    ("a2", "v(phi2)", "v(xdut.o2p)", "v(xdut.o2n)"),
]
COLUMNS = ["time", "v(vdd)"] + sorted({name for position in POSITIONS for name in position[1:]})

# From 20 periods after the supply ramp starts, the output CM lies within
# 1 mV of its settled level, and the record judged runs from there to the end
# of the run.
SETTLED = 2.5e-6
SAMPLES_MIN = 29
SWING_MIN = 0.5


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
def record_instants(columns, clock, start=SETTLED, count=SAMPLES_MIN):
    instants = phase_ends(columns, clock)
    instants = instants[instants >= start]
    if instants.size < count:
        raise MeasureError(f"{instants.size} sampling instants on {clock} after {start:g} s, {count} needed")
    return instants


def levels(columns, instants, plus, minus):
    """Differential level and signed CM error (mV) at each sampling instant."""
    time = columns["time"]
    high = sample(time, columns[plus], instants)
    low = sample(time, columns[minus], instants)
    half = 0.5 * sample(time, columns["v(vdd)"], instants)
    return high - low, (0.5 * (high + low) - half) * 1e3


def check_extremes(name, level):
    """Both extremes of the tone must lie inside the record, not at its ends."""
    last = level.size - 1
    for index, which in ((int(np.argmax(level)), "highest"), (int(np.argmin(level)), "lowest")):
        if index in (0, last):
            raise MeasureError(f"the {which} level of {name} lies at the end of the record")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def measure(columns):
    figures = []
    errors = []
    for name, clock, plus, minus in POSITIONS:
        level, signed = levels(columns, record_instants(columns, clock), plus, minus)
        check_extremes(name, level)
        errors.append(float(np.max(np.abs(signed))))
        figures.append((f"err_{name}_mv", errors[-1]))
        figures.append((f"err_signed_{name}_mv", worst_signed(signed)))
        if name == "a2":
            swing = float(np.ptp(level))
            if swing < SWING_MIN:
                raise MeasureError(f"the output swings {swing:.3f} Vpp, under {SWING_MIN} Vpp")
            figures.append(("vout_pp_v", swing))
    # one err_mv for each op-amp, so that the row judges both
    figures += [("err_mv", error) for error in errors]
    return figures


def main():
    columns = read_wrdata(os.path.join(run_dir(), "wave.dat"), COLUMNS)
    report(measure(columns))


if __name__ == "__main__":
    main_guard(main)
