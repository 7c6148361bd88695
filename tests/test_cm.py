# =============================================================================
# test_cm.py : common mode and CMFB offset at the sampling instants
# =============================================================================

import numpy as np
import pytest

import synth
from measure.cm import COLUMNS, LAST, cm_error_mv, input_offset_mv, measure, worst_signed
from measure.wave import MeasureError, read_wrdata


def cm_waves(offset1, offset2, periods=60, sum1=0.0, sum2=0.0):
    grid = synth.grid(periods)
    half = 0.6
    signal = 0.1 * np.sin(np.arange(periods))
    # the CMFB input holds its level in the on phase and is reset near 0 V while off
    return {
        "time": grid,
        "v(vdd)": np.full_like(grid, 1.2),
        "v(phi1)": synth.resample(synth.clock(periods, synth.PHASE1), grid),
        "v(phi2)": synth.resample(synth.clock(periods, synth.PHASE2), grid),
        "v(xdut.o1p)": synth.resample(synth.rtz(half + offset1 + signal, synth.VALID1), grid),
        "v(xdut.o1n)": synth.resample(synth.rtz(half + offset1 - signal, synth.VALID1), grid),
        "v(xdut.o2p)": synth.resample(synth.rtz(half + offset2 + signal, synth.VALID2), grid),
        "v(xdut.o2n)": synth.resample(synth.rtz(half + offset2 - signal, synth.VALID2), grid),
        "v(xdut.xa1.xcmfb_sum)": synth.resample(
            synth.level(np.broadcast_to(sum1, periods), synth.VALID1, 0.02), grid),
        "v(xdut.xa2.xcmfb_sum)": synth.resample(
            synth.level(np.broadcast_to(sum2, periods), synth.VALID2, 0.02), grid),
    }


def test_known_offsets_each_position():
    offsets1 = np.full(60, 0.020)
    offsets2 = np.full(60, -0.035)
    result = measure(cm_waves(offsets1, offsets2, sum1=0.0021, sum2=-0.0047))
    figures = dict(result)
    assert figures["err_a1_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["err_a2_mv"] == pytest.approx(35.0, abs=1e-6)
    assert figures["err_signed_a1_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["err_signed_a2_mv"] == pytest.approx(-35.0, abs=1e-6)
    assert figures["cmfb_offset_a1_mv"] == pytest.approx(2.1, abs=1e-6)
    assert figures["cmfb_offset_a2_mv"] == pytest.approx(-4.7, abs=1e-6)
    assert sorted(value for name, value in result if name == "err_mv") == pytest.approx([20.0, 35.0])


def test_offsets_are_not_swapped():
    figures = dict(measure(cm_waves(np.full(60, 0.01), np.full(60, 0.03), sum1=0.001, sum2=0.004)))
    assert figures["err_a1_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["err_a2_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["cmfb_offset_a1_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["cmfb_offset_a2_mv"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_of_the_last_samples_either_order(rising):
    ramp = np.linspace(0.005, 0.030, LAST)
    tail = ramp if rising else ramp[::-1]
    offsets = np.concatenate((np.full(60 - LAST, 0.2), tail))
    columns = cm_waves(offsets, np.zeros(60))
    assert cm_error_mv(columns, "v(phi1)", "v(xdut.o1p)", "v(xdut.o1n)") == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("values, expected", [([3.0, -7.0, 5.0], -7.0), ([-3.0, 7.0, -5.0], 7.0),
                                              ([7.0, -3.0], 7.0), ([-3.0, -7.0], -7.0)])
def test_worst_signed_keeps_the_sign(values, expected):
    assert worst_signed(values) == expected


def test_offset_read_in_the_on_phase_only():
    # 2 mV in phase 1 of A1, reset to 20 mV below while off: the reading is 2 mV, not an average
    columns = cm_waves(np.zeros(60), np.zeros(60), sum1=0.002)
    assert input_offset_mv(columns, "v(phi1)", "v(xdut.xa1.xcmfb_sum)") == pytest.approx(2.0, abs=1e-6)


def test_too_few_samples_fail():
    columns = cm_waves(np.zeros(1), np.zeros(1), periods=1)
    with pytest.raises(MeasureError):
        measure(columns)


def test_missing_offset_column_fails(tmp_path):
    columns = cm_waves(np.zeros(60), np.zeros(60))
    del columns["v(xdut.xa2.xcmfb_sum)"]
    path = tmp_path / "wave.dat"
    synth.write(path, columns)
    with pytest.raises(MeasureError):
        read_wrdata(str(path), COLUMNS)
