# =============================================================================
# tone.py : THD, gain and supply power from a coherent tone
# =============================================================================

import os

import numpy as np

from measure.cm import worst_signed
from measure.cmtone import levels
from measure.wave import (MeasureError, differential, main_guard, phase_ends, read_wrdata,
                          report, run_dir, sample)

COLUMNS = ["time", "v(phi1)", "v(phi2)", "v(vinp)", "v(vinn)", "v(voutp)", "v(voutn)",
           "v(xdut.o1p)", "v(xdut.o1n)", "v(vdd)", "i(vdd)"]
SETTLING = 40
SAMPLES = 80
CYCLES = 1

# each op-amp's output CM over the same 80 samples
CM_POSITIONS = [
    ("a1", "v(phi1)", "v(xdut.o1p)", "v(xdut.o1n)"),
    ("a2", "v(phi2)", "v(voutp)", "v(voutn)"),
]


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------
def spectrum(record, cycles):
    """Fundamental and harmonic amplitudes of a coherent record."""
    record = np.asarray(record, dtype=float)
    count = record.size
    if count < 4 or cycles < 1 or 2 * cycles >= count:
        raise MeasureError("the record cannot hold the tone")
    bins = np.fft.rfft(record - record.mean()) / count
    fundamental = abs(bins[cycles])
    if fundamental == 0:
        raise MeasureError("no tone in the record")
    harmonics = []
    order = 2
    while order * cycles <= count // 2:
        harmonics.append(abs(bins[order * cycles]))
        order += 1
    return fundamental, np.array(harmonics)


def thd_db(record, cycles=CYCLES):
    fundamental, harmonics = spectrum(record, cycles)
    distortion = np.sqrt(np.sum(harmonics ** 2))
    if distortion == 0:
        raise MeasureError("no distortion at all: the record is not a simulation")
    return 20 * np.log10(distortion / fundamental)


def gain_db(inputs, outputs, cycles=CYCLES):
    return 20 * np.log10(spectrum(outputs, cycles)[0] / spectrum(inputs, cycles)[0])


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------
def average_power(time, voltage, current, start, stop):
    """Mean power delivered by a source (ngspice gives its current flowing in)."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("the power window lies outside the waveform")
    window = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[window], [stop]))
    power = -np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return np.trapezoid(power, grid) / (stop - start)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def record_instants(columns, clock):
    instants = phase_ends(columns, clock)
    if instants.size < SETTLING + SAMPLES:
        raise MeasureError(f"{instants.size} ends of {clock}, {SETTLING + SAMPLES} needed")
    return instants[SETTLING:SETTLING + SAMPLES]


def cm_figures(columns):
    figures = []
    errors = []
    for name, clock, plus, minus in CM_POSITIONS:
        _, signed = levels(columns, record_instants(columns, clock), plus, minus)
        errors.append(float(np.max(np.abs(signed))))
        figures.append((f"cm_err_{name}_mv", errors[-1]))
        figures.append((f"cm_err_signed_{name}_mv", worst_signed(signed)))
    return figures + [("cm_err_mv", error) for error in errors]


def measure(columns):
    instants = record_instants(columns, "v(phi2)")
    period = np.median(np.diff(instants))
    time = columns["time"]
    inputs = sample(time, differential(columns, "v(vinp)", "v(vinn)"), instants)
    outputs = sample(time, differential(columns, "v(voutp)", "v(voutn)"), instants)
    power = average_power(time, columns["v(vdd)"], columns["i(vdd)"],
                          instants[-1] - SAMPLES * period, instants[-1])
    return [
        ("thd_db", thd_db(outputs)),
        ("gain_db", gain_db(inputs, outputs)),
        ("power_mw", power * 1e3),
        ("vout_pp_v", 2 * 2 * spectrum(outputs, CYCLES)[0]),
    ] + cm_figures(columns)


def main():
    columns = read_wrdata(os.path.join(run_dir(), "wave.dat"), COLUMNS)
    report(measure(columns))


if __name__ == "__main__":
    main_guard(main)
