# =============================================================================
# test_tone.py : THD, gain and power from known records
# =============================================================================

import numpy as np
import pytest

import synth
from measure.tone import SAMPLES, SETTLING, average_power, gain_db, measure, thd_db
from measure.wave import MeasureError

PHASE = 2 * np.pi * np.arange(SAMPLES) / SAMPLES


def test_known_harmonics():
    record = np.sin(PHASE + 0.3) + 0.01 * np.sin(2 * PHASE) + 0.003 * np.cos(3 * PHASE)
    assert thd_db(record) == pytest.approx(20 * np.log10(np.hypot(0.01, 0.003)), abs=0.01)


def test_offset_is_not_distortion():
    record = 0.25 + np.sin(PHASE) + 0.001 * np.sin(5 * PHASE)
    assert thd_db(record) == pytest.approx(-60.0, abs=0.01)


def test_half_gain():
    assert gain_db(np.sin(PHASE), 0.5 * np.sin(PHASE - 0.1)) == pytest.approx(-6.0206, abs=1e-3)
    assert gain_db(0.5 * np.sin(PHASE), np.sin(PHASE)) == pytest.approx(6.0206, abs=1e-3)


def test_no_tone_fails():
    with pytest.raises(MeasureError):
        thd_db(np.zeros(SAMPLES))
    with pytest.raises(MeasureError):
        thd_db(np.ones(3))


def test_power_of_a_known_source():
    time = np.linspace(0.0, 1e-6, 1001)
    voltage = np.full_like(time, 1.2)
    # ngspice reports the current into the source's positive node: negative when it delivers
    current = np.where(time < 0.5e-6, -100e-6, -300e-6)
    assert average_power(time, voltage, current, 0.0, 1e-6) == pytest.approx(240e-6, rel=1e-3)
    assert average_power(time, voltage, current, 0.0, 0.4e-6) == pytest.approx(120e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        average_power(time, voltage, current, 0.0, 2e-6)


def tone_waves(amplitude=0.25, second=0.002, periods=SETTLING + SAMPLES + 2, cm1=0.0, cm2=0.0,
               slope2=0.0):
    """The output's CM is cm2 plus slope2 times its differential level (V); A1's is cm1."""
    grid = synth.grid(periods)
    index = np.arange(periods)
    inputs = amplitude * np.sin(2 * np.pi * index / SAMPLES)
    outputs = amplitude * np.sin(2 * np.pi * (index - 1) / SAMPLES)
    outputs = outputs + second * amplitude * np.cos(4 * np.pi * (index - 1) / SAMPLES)
    first = 0.4 * amplitude * np.cos(2 * np.pi * (index - 1) / SAMPLES)
    common = 0.6
    output_common = common + cm2 + slope2 * outputs
    return {
        "time": grid,
        "v(phi1)": synth.resample(synth.clock(periods, synth.PHASE1), grid),
        "v(phi2)": synth.resample(synth.clock(periods, synth.PHASE2), grid),
        "v(vinp)": synth.resample(synth.rtz(common + inputs / 2, synth.VALID2), grid),
        "v(vinn)": synth.resample(synth.rtz(common - inputs / 2, synth.VALID2), grid),
        "v(voutp)": synth.resample(synth.rtz(output_common + outputs / 2, synth.VALID2), grid),
        "v(voutn)": synth.resample(synth.rtz(output_common - outputs / 2, synth.VALID2), grid),
        "v(xdut.o1p)": synth.resample(synth.rtz(common + cm1 + first / 2, synth.VALID1), grid),
        "v(xdut.o1n)": synth.resample(synth.rtz(common + cm1 - first / 2, synth.VALID1), grid),
        "v(vdd)": np.full_like(grid, 1.2),
        "i(vdd)": np.full_like(grid, -500e-6),
    }


def test_bench_figures():
    result = dict(measure(tone_waves()))
    assert result["thd_db"] == pytest.approx(20 * np.log10(0.002), abs=0.05)
    assert result["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert result["power_mw"] == pytest.approx(0.6, rel=1e-3)
    assert result["vout_pp_v"] == pytest.approx(0.5, rel=1e-3)


def test_bench_too_short_fails():
    with pytest.raises(MeasureError):
        measure(tone_waves(periods=SETTLING + SAMPLES - 5))


def test_swing_is_the_output_peak_to_peak():
    columns = tone_waves(amplitude=0.265, second=0.0005)
    # halve the output only: the swing follows the output, not the input
    for name in ("v(voutp)", "v(voutn)"):
        columns[name] = 0.6 + 0.5 * (columns[name] - 0.6)
    result = dict(measure(columns))
    assert result["vout_pp_v"] == pytest.approx(0.265, rel=1e-3)
    assert result["gain_db"] == pytest.approx(-6.0206, abs=0.01)


def test_common_mode_of_each_op_amp():
    result = measure(tone_waves(cm1=0.011, cm2=-0.034))
    figures = dict(result)
    assert figures["cm_err_a1_mv"] == pytest.approx(11.0, abs=1e-6)
    assert figures["cm_err_signed_a2_mv"] == pytest.approx(-34.0, abs=1e-6)
    assert sorted(value for name, value in result if name == "cm_err_mv") == pytest.approx([11.0, 34.0])


@pytest.mark.parametrize("slope", [0.02, -0.02])
def test_common_mode_worst_at_either_extreme(slope):
    # 20 mV/V of a 0.25 V peak: 5 mV more at one extreme of the 80 samples
    figures = dict(measure(tone_waves(cm2=-0.030, slope2=slope)))
    assert figures["cm_err_a2_mv"] == pytest.approx(35.0, abs=0.01)
