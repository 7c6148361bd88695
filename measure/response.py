# =============================================================================
# response.py : corner and gains from the sampled step response
# =============================================================================

import os

import numpy as np

from measure.wave import (MeasureError, crossings, differential, main_guard, phase_ends,
                          read_wrdata, report, run_dir, sample)

COLUMNS = ["time", "v(phi2)", "v(vinp)", "v(vinn)", "v(voutp)", "v(voutn)", "v(xdut.p2)"]
RECORD = 44


# -----------------------------------------------------------------------------
# Impulse response
# -----------------------------------------------------------------------------
def impulse_from_step(inputs, outputs, count=RECORD):
    """Impulse response of a sampled system from one input step.

    inputs and outputs are taken at the same instants; the first output sample
    used is the one taken together with the first input sample after the step.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 4:
        raise MeasureError("input and output records differ in length or are too short")
    jumps = np.abs(np.diff(inputs))
    step_index = int(np.argmax(jumps))
    amplitude = inputs[step_index + 1] - inputs[step_index]
    if amplitude == 0:
        raise MeasureError("the input has no step")
    before = inputs[:step_index + 1]
    after = inputs[step_index + 1:]
    flat = max(np.ptp(before), np.ptp(after))
    if flat > 0.01 * abs(amplitude):
        raise MeasureError("the input is not a single step")
    start = step_index + 1
    if outputs.size < start + count:
        raise MeasureError(f"only {outputs.size - start} output samples after the step, {count} needed")
    baseline = outputs[step_index]
    step_response = (outputs[start:start + count] - baseline) / amplitude
    return np.diff(step_response, prepend=0.0)


def frequency_response(impulse, frequency, rate):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    index = np.arange(len(impulse))
    phase = -2j * np.pi * np.outer(frequency / rate, index)
    return np.exp(phase) @ impulse


def corner_frequency(impulse, rate):
    """First frequency at which the gain is 3 dB below the DC gain."""
    dc = abs(frequency_response(impulse, 0.0, rate)[0])
    if dc == 0:
        raise MeasureError("zero DC gain")
    target = dc / np.sqrt(2.0)
    grid = np.linspace(0.0, rate / 2, 4001)
    gain = np.abs(frequency_response(impulse, grid, rate))
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        raise MeasureError("the gain never falls 3 dB below its DC value")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(frequency_response(impulse, middle, rate)[0]) < target:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# -----------------------------------------------------------------------------
# Input timing (design review R9)
# -----------------------------------------------------------------------------
def input_moved_pct(columns, instants, switch, plus, minus, step, supply):
    """Largest move of the differential input between the sampling instant and
    the opening of the sampling switch, in percent of the input step.

    Only cycles that carry the step are read. The switch's own feedthrough is
    common mode and cancels here.
    """
    time = columns["time"]
    opening = crossings(time, columns[switch], 0.25 * supply, falling=True)
    signal = columns[plus] - columns[minus]
    worst = None
    for instant in instants:
        later = opening[opening > instant]
        if later.size == 0:
            continue
        valid = sample(time, signal, [instant])[0]
        if abs(valid) < 0.5 * abs(step):
            continue
        moved = sample(time, signal, [later[0]])[0]
        value = abs(moved - valid) / abs(step) * 100.0
        worst = value if worst is None else max(worst, value)
    if worst is None:
        raise MeasureError("no sampling instant with the step is followed by a switch opening")
    return worst


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def sampled_step(columns):
    """Sampling instants, rate, and differential input and output at the ends of phase 2."""
    instants = phase_ends(columns, "v(phi2)")
    rate = 1.0 / np.median(np.diff(instants))
    time = columns["time"]
    inputs = sample(time, differential(columns, "v(vinp)", "v(vinn)"), instants)
    outputs = sample(time, differential(columns, "v(voutp)", "v(voutn)"), instants)
    return instants, rate, inputs, outputs


def measure(columns):
    instants, rate, inputs, outputs = sampled_step(columns)
    impulse = impulse_from_step(inputs, outputs)
    step = inputs[-1] - inputs[0]
    dc = frequency_response(impulse, 0.0, rate)[0].real
    if dc <= 0:
        raise MeasureError("the output moves against the input")
    gain_50k, gain_2m = np.abs(frequency_response(impulse, [50e3, 2e6], rate))
    supply = np.max(columns["v(phi2)"])
    moved = input_moved_pct(columns, instants, "v(xdut.p2)", "v(vinp)", "v(vinn)", step, supply)
    return [
        ("f3db_khz", corner_frequency(impulse, rate) / 1e3),
        ("gain_50k_db", 20 * np.log10(gain_50k)),
        ("atten_2m_db", 20 * np.log10(gain_50k / gain_2m)),
        ("dc_gain_db", 20 * np.log10(dc)),
        ("input_moved_pct", moved),
    ]


def main():
    columns = read_wrdata(os.path.join(run_dir(), "wave.dat"), COLUMNS)
    report(measure(columns))


if __name__ == "__main__":
    main_guard(main)
