# =============================================================================
# test_response.py : corner and gains from a known sampled system
# =============================================================================

import numpy as np
import pytest

import synth
from measure.response import (corner_frequency, frequency_response, impulse_from_step,
                              input_moved_pct, measure)
from measure.wave import MeasureError

RATE = 8e6
# matched-z Butterworth poles of the first cut: r^2 = 0.574, 2 r cos(theta) = 1.457
FEEDBACK1, FEEDBACK2 = 1.457, 0.574
GAIN = 1 - FEEDBACK1 + FEEDBACK2


def closed_form(frequency):
    w = 2 * np.pi * np.asarray(frequency) / RATE
    z1 = np.exp(-1j * w)
    return GAIN * z1 / (1 - FEEDBACK1 * z1 + FEEDBACK2 * z1 ** 2)


def closed_form_corner():
    grid = np.linspace(1e3, RATE / 2, 2_000_001)
    gain = np.abs(closed_form(grid))
    return grid[np.nonzero(gain < 1 / np.sqrt(2))[0][0]]


def filter_waves(periods=150, step_cycle=20, step=0.1, polarity=1.0, scale=1.0,
                 input_return=125e-9):
    inputs = np.where(np.arange(periods) > step_cycle, step, 0.0)
    outputs = polarity * scale * synth.biquad(inputs, FEEDBACK1, FEEDBACK2, GAIN)
    grid = synth.grid(periods)
    common = 0.6
    window_in = (synth.VALID2[0], input_return)
    columns = {
        "time": grid,
        "v(phi1)": synth.resample(synth.clock(periods, synth.PHASE1), grid),
        "v(phi2)": synth.resample(synth.clock(periods, synth.PHASE2), grid),
        "v(xdut.p2)": synth.resample(synth.clock(periods, (64e-9, 123.5e-9)), grid),
        "v(vinp)": synth.resample(synth.rtz(common + inputs / 2, window_in), grid),
        "v(vinn)": synth.resample(synth.rtz(common - inputs / 2, window_in), grid),
        "v(voutp)": synth.resample(synth.rtz(common + outputs / 2, synth.VALID2), grid),
        "v(voutn)": synth.resample(synth.rtz(common - outputs / 2, synth.VALID2), grid),
    }
    return columns


def figures(columns):
    return dict(measure(columns))


def test_known_system():
    result = figures(filter_waves())
    assert result["f3db_khz"] == pytest.approx(closed_form_corner() / 1e3, rel=1e-3)
    assert result["gain_50k_db"] == pytest.approx(20 * np.log10(abs(closed_form(50e3))), abs=0.01)
    expected_atten = 20 * np.log10(abs(closed_form(50e3)) / abs(closed_form(2e6)))
    assert result["atten_2m_db"] == pytest.approx(expected_atten, abs=0.05)
    assert result["dc_gain_db"] == pytest.approx(0.0, abs=0.01)
    assert result["input_moved_pct"] == pytest.approx(0.0, abs=1e-9)


def test_corner_of_the_first_cut_poles():
    # the plan quotes about 500 kHz for these poles
    assert 480e3 < closed_form_corner() < 520e3


def test_gain_factor_of_two():
    result = figures(filter_waves(scale=2.0))
    assert result["gain_50k_db"] == pytest.approx(20 * np.log10(2 * abs(closed_form(50e3))), abs=0.01)
    assert result["dc_gain_db"] == pytest.approx(6.02, abs=0.01)


def test_inverted_output_fails():
    with pytest.raises(MeasureError):
        measure(filter_waves(polarity=-1.0))


def test_step_size_does_not_matter():
    small = figures(filter_waves(step=0.02))
    large = figures(filter_waves(step=0.2))
    assert small["f3db_khz"] == pytest.approx(large["f3db_khz"], rel=1e-6)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        measure(filter_waves(periods=60))


def test_no_step_fails():
    with pytest.raises(MeasureError):
        impulse_from_step(np.zeros(200), np.zeros(200))


def test_two_steps_fail():
    inputs = np.zeros(200)
    inputs[20:] = 0.1
    inputs[60:] = 0.15
    with pytest.raises(MeasureError):
        impulse_from_step(inputs, np.zeros(200))


def test_first_order_corner():
    # y[n] = 0.5 y[n-1] + 0.5 x[n-1]: |H| = 0.5 / |1 - 0.5 e^-jw|
    impulse = np.array([0.0] + [0.5 * 0.5 ** k for k in range(127)])
    # |H|^2 = 0.25 / (1.25 - cos w) = 0.5 at the 3 dB point
    w = np.arccos(0.75)
    expected = w / (2 * np.pi) * RATE
    assert corner_frequency(impulse, RATE) == pytest.approx(expected, rel=1e-6)
    assert abs(frequency_response(impulse, 0.0, RATE)[0]) == pytest.approx(1.0, rel=1e-9)


def test_early_input_return_is_seen():
    # the input leaves its valid level 1 ns before the sampling switch opens
    result = figures(filter_waves(input_return=122.5e-9))
    assert result["input_moved_pct"] > 0.1


@pytest.mark.parametrize("moved_side", ["v(vinp)", "v(vinn)"])
def test_input_moved_is_differential(moved_side):
    columns = filter_waves()
    other = "v(vinn)" if moved_side == "v(vinp)" else "v(vinp)"
    time = columns["time"]
    instants = np.arange(30, 40) * synth.PERIOD + 121.5e-9
    # 6 mV on one side and 1.2 mV on the other just before the switch opens:
    # 4.8 mV of differential move against a 0.1 V step
    bump = ((time % synth.PERIOD) > 123.0e-9) & ((time % synth.PERIOD) < 124.5e-9)
    columns[moved_side] = columns[moved_side] + 6e-3 * bump
    columns[other] = columns[other] + 1.2e-3 * bump
    moved = input_moved_pct(columns, instants, "v(xdut.p2)", "v(vinp)", "v(vinn)", 0.1, 1.2)
    assert moved == pytest.approx(4.8, rel=1e-6)


def test_common_feedthrough_is_not_a_move():
    columns = filter_waves()
    time = columns["time"]
    bump = ((time % synth.PERIOD) > 123.0e-9) & ((time % synth.PERIOD) < 124.5e-9)
    columns["v(vinp)"] = columns["v(vinp)"] + 5e-3 * bump
    columns["v(vinn)"] = columns["v(vinn)"] + 5e-3 * bump
    assert figures(columns)["input_moved_pct"] == pytest.approx(0.0, abs=1e-9)


def test_input_moved_needs_a_step_cycle():
    columns = filter_waves()
    instants = np.arange(5, 15) * synth.PERIOD + 121.5e-9
    with pytest.raises(MeasureError):
        input_moved_pct(columns, instants, "v(xdut.p2)", "v(vinp)", "v(vinn)", 0.1, 1.2)
