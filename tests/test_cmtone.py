# =============================================================================
# test_cmtone.py : output common mode over a tone's record
# =============================================================================

import numpy as np
import pytest

import synth
from measure.cmtone import COLUMNS, SAMPLES_MIN, measure
from measure.wave import MeasureError, read_wrdata

PERIODS = 49


def tone_waves(cm1, cm2, slope1=0.0, slope2=0.0, amplitude1=0.065, amplitude2=0.135,
               delay=2.5, periods=PERIODS, early=0.0):
    """A1 and A2 carrying a 32-sample tone, each CM at cm plus slope times its level (V)."""
    grid = synth.grid(periods)
    cycle = np.arange(periods)
    # as in the filter: A2's trough 27.5 periods after the tone starts, A1's 8 earlier
    level2 = -amplitude2 * np.cos(2 * np.pi * (cycle - delay - 27.5) / 32)
    level1 = -amplitude1 * np.cos(2 * np.pi * (cycle - delay - 19.5) / 32)
    common1 = 0.6 + cm1 + slope1 * 2 * level1
    common2 = 0.6 + cm2 + slope2 * 2 * level2
    # the bias has not settled in the first periods
    common1[:10] += early
    common2[:10] += early
    return {
        "time": grid,
        "v(vdd)": np.full_like(grid, 1.2),
        "v(phi1)": synth.resample(synth.clock(periods, synth.PHASE1), grid),
        "v(phi2)": synth.resample(synth.clock(periods, synth.PHASE2), grid),
        "v(xdut.o1p)": synth.resample(synth.rtz(common1 + level1, synth.VALID1), grid),
        "v(xdut.o1n)": synth.resample(synth.rtz(common1 - level1, synth.VALID1), grid),
        "v(xdut.o2p)": synth.resample(synth.rtz(common2 + level2, synth.VALID2), grid),
        "v(xdut.o2n)": synth.resample(synth.rtz(common2 - level2, synth.VALID2), grid),
    }


def test_known_offsets_each_position():
    result = measure(tone_waves(0.012, -0.035))
    figures = dict(result)
    assert figures["err_a1_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["err_a2_mv"] == pytest.approx(35.0, abs=1e-6)
    assert figures["err_signed_a1_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["err_signed_a2_mv"] == pytest.approx(-35.0, abs=1e-6)
    assert sorted(value for name, value in result if name == "err_mv") == pytest.approx([12.0, 35.0])


def test_output_swing():
    assert dict(measure(tone_waves(0.0, 0.0)))["vout_pp_v"] == pytest.approx(0.54, abs=2e-3)


@pytest.mark.parametrize("slope", [0.02, -0.02])
def test_worst_at_either_extreme(slope):
    # 20 mV/V of 0.27 V peak moves the CM by 5.4 mV at one extreme, whichever the sign
    figures = dict(measure(tone_waves(0.0, -0.030, slope2=slope)))
    assert figures["err_a2_mv"] == pytest.approx(35.4, abs=0.05)
    assert figures["err_signed_a2_mv"] == pytest.approx(-35.4, abs=0.05)


@pytest.mark.parametrize("slope", [0.05, -0.05])
def test_first_op_amp_at_either_extreme(slope):
    figures = dict(measure(tone_waves(0.010, 0.0, slope1=slope)))
    assert figures["err_a1_mv"] == pytest.approx(16.5, abs=0.05)
    assert figures["err_a2_mv"] == pytest.approx(0.0, abs=1e-6)


def test_settling_periods_are_not_judged():
    figures = dict(measure(tone_waves(0.005, 0.005, early=0.2)))
    assert figures["err_a1_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures["err_a2_mv"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("delay, name", [(-7.5, "a2"), (12.5, "a1")])
def test_extreme_at_the_end_of_the_record_fails(delay, name):
    # A2's trough on the record's first sample, or A1's crest on its last
    with pytest.raises(MeasureError, match=name):
        measure(tone_waves(0.0, 0.0, delay=delay))


def test_small_swing_fails():
    with pytest.raises(MeasureError):
        measure(tone_waves(0.0, 0.0, amplitude2=0.12))


def test_short_record_fails():
    with pytest.raises(MeasureError):
        measure(tone_waves(0.0, 0.0, periods=20 + SAMPLES_MIN - 1))


def test_missing_column_fails(tmp_path):
    columns = tone_waves(0.0, 0.0)
    del columns["v(xdut.o1n)"]
    path = tmp_path / "wave.dat"
    synth.write(path, columns)
    with pytest.raises(MeasureError):
        read_wrdata(str(path), COLUMNS)
