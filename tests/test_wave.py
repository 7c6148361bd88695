# =============================================================================
# test_wave.py : waveform reading, edges and sampling
# =============================================================================

import os

import numpy as np
import pytest

import synth
from measure.wave import MeasureError, crossings, phase_ends, read_wrdata, sample

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("name", ["wave_extra_field.dat", "wave_not_number.dat", "wave_nan.dat",
                                  "wave_no_time_first.dat", "wave_empty.dat", "wave_time_backwards.dat",
                                  "no_such_file.dat"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, name), ["time"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.dat"
    synth.write(path, {"time": np.array([0.0, 1e-9]), "v(a)": np.array([0.0, 1.0])})
    assert read_wrdata(str(path), ["time", "v(a)"])["v(a)"][1] == 1.0
    with pytest.raises(MeasureError):
        read_wrdata(str(path), ["time", "v(b)"])


def test_crossings_direction_and_place():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, value, 0.25, falling=False) == pytest.approx([0.25])
    assert crossings(time, value, 0.25, falling=True) == pytest.approx([2.75])


def test_phase_ends_pick_the_named_phase():
    periods = 4
    grid = synth.grid(periods)
    columns = {"time": grid,
               "v(phi1)": synth.resample(synth.clock(periods, synth.PHASE1), grid),
               "v(phi2)": synth.resample(synth.clock(periods, synth.PHASE2), grid)}
    ends2 = phase_ends(columns, "v(phi2)")
    ends1 = phase_ends(columns, "v(phi1)")
    # falling edges end at 123 ns and 60.5 ns, so their midpoints are 0.5 ns earlier
    assert ends2 == pytest.approx(np.arange(periods) * synth.PERIOD + 122.5e-9 - 1e-9, abs=1e-12)
    assert ends1 == pytest.approx(np.arange(periods) * synth.PERIOD + 60e-9 - 1e-9, abs=1e-12)


def test_sample_outside_fails():
    with pytest.raises(MeasureError):
        sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])
    with pytest.raises(MeasureError):
        sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [])


def test_repeated_time_keeps_the_later_row(tmp_path):
    path = tmp_path / "wave.dat"
    synth.write(path, {"time": np.array([0.0, 1e-9, 1e-9, 2e-9]), "v(a)": np.array([0.0, 0.4, 0.6, 1.0])})
    columns = read_wrdata(str(path), ["time", "v(a)"])
    assert list(columns["time"]) == [0.0, 1e-9, 2e-9]
    assert list(columns["v(a)"]) == [0.0, 0.6, 1.0]
