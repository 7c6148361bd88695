# =============================================================================
# test_cm.py : common mode at the sampling instants
# =============================================================================

import numpy as np
import pytest

import synth
from measure.cm import cm_error_mv, measure
from measure.wave import MeasureError


def cm_waves(offset1, offset2, periods=60):
    grid = synth.grid(periods)
    half = 0.6
    signal = 0.1 * np.sin(np.arange(periods))
    return {
        "time": grid,
        "v(vdd)": np.full_like(grid, 1.2),
        "v(phi1)": synth.resample(synth.clock(periods, synth.PHASE1), grid),
        "v(phi2)": synth.resample(synth.clock(periods, synth.PHASE2), grid),
        "v(xdut.o1p)": synth.resample(synth.rtz(half + offset1 + signal, synth.VALID1), grid),
        "v(xdut.o1n)": synth.resample(synth.rtz(half + offset1 - signal, synth.VALID1), grid),
        "v(xdut.o2p)": synth.resample(synth.rtz(half + offset2 + signal, synth.VALID2), grid),
        "v(xdut.o2n)": synth.resample(synth.rtz(half + offset2 - signal, synth.VALID2), grid),
    }


def test_known_offsets_each_position():
    offsets1 = np.full(60, 0.020)
    offsets2 = np.full(60, -0.035)
    result = measure(cm_waves(offsets1, offsets2))
    figures = dict(result)
    assert figures["err_a1_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["err_a2_mv"] == pytest.approx(35.0, abs=1e-6)
    assert sorted(value for name, value in result if name == "err_mv") == pytest.approx([20.0, 35.0])


@pytest.mark.parametrize("rising", [True, False])
def test_worst_of_the_last_samples_either_order(rising):
    ramp = np.linspace(0.005, 0.030, 10)
    tail = ramp if rising else ramp[::-1]
    offsets = np.concatenate((np.full(50, 0.2), tail))
    columns = cm_waves(offsets, np.zeros(60))
    assert cm_error_mv(columns, "v(phi1)", "v(xdut.o1p)", "v(xdut.o1n)") == pytest.approx(30.0, abs=1e-6)


def test_too_few_samples_fail():
    columns = cm_waves(np.zeros(5), np.zeros(5), periods=5)
    with pytest.raises(MeasureError):
        measure(columns)
