# =============================================================================
# test_long_record.py : long-record THD, SFDR and noise density
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

import synth
from measure import long_record, model_run, transfer
from measure.long_record import (density, floor_db, integrate, kept, read_figures, read_parameters,
                                 sfdr_db, thd_db, tone_bins)
from measure.wave import MeasureError

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import design_params                              # noqa: E402

COUNT = long_record.RECORD
CYCLES = long_record.CYCLES
PHASE = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT


# -----------------------------------------------------------------------------
# THD and SFDR
# -----------------------------------------------------------------------------
def harmonic_record(levels, tone=0.25):
    """A coherent tone with the given harmonic amplitudes relative to it, from the 2nd on."""
    record = tone * np.sin(PHASE + 0.3) + 0.01
    for order, level in enumerate(levels, start=2):
        record += level * tone * np.cos(order * PHASE + 0.2 * order)
    return record


def test_known_harmonics():
    levels = [1e-3, 3e-3, 0.0, 5e-4]
    fundamental, harmonics, _ = tone_bins(harmonic_record(levels), CYCLES)
    assert fundamental == pytest.approx(0.25, rel=1e-9)
    assert harmonics / fundamental == pytest.approx(levels, abs=1e-12)
    expected = 10 * math.log10(sum(level ** 2 for level in levels))
    assert thd_db(harmonic_record(levels), CYCLES) == pytest.approx(expected, abs=0.01)
    assert sfdr_db(harmonic_record(levels), CYCLES) == pytest.approx(-20 * math.log10(3e-3), abs=0.01)


def test_doubled_or_swapped_harmonic_moves_the_figures():
    levels = [1e-3, 3e-3, 0.0, 5e-4]
    reference_thd = thd_db(harmonic_record(levels), CYCLES)
    doubled = thd_db(harmonic_record([2e-3, 6e-3, 0.0, 1e-3]), CYCLES)
    assert doubled - reference_thd == pytest.approx(6.02, abs=0.01)

    swapped = harmonic_record([3e-3, 1e-3, 0.0, 5e-4])
    assert tone_bins(swapped, CYCLES)[1][0] / 0.25 == pytest.approx(3e-3, rel=1e-9)
    assert tone_bins(swapped, CYCLES)[1][1] / 0.25 == pytest.approx(1e-3, rel=1e-9)


def test_spur_sets_sfdr_but_not_thd():
    levels = [1e-4, 1e-4, 0.0, 0.0]
    record = harmonic_record(levels) + 0.25 * 2e-3 * np.sin(2 * np.pi * 700 * np.arange(COUNT) / COUNT)
    assert thd_db(record, CYCLES) == pytest.approx(20 * math.log10(math.sqrt(2) * 1e-4), abs=0.01)
    assert sfdr_db(record, CYCLES) == pytest.approx(-20 * math.log10(2e-3), abs=0.01)


def test_harmonics_fold_into_the_first_zone():
    count, cycles = 64, 13
    phase = 2 * np.pi * cycles * np.arange(count) / count
    record = np.sin(phase) + 0.01 * np.sin(3 * phase)
    _, harmonics, spectrum = tone_bins(record, cycles)
    assert harmonics[1] == pytest.approx(0.01, rel=1e-9)
    assert spectrum[25] == pytest.approx(0.01, rel=1e-9)


def test_harmonic_on_dc_or_tone_fails():
    with pytest.raises(MeasureError, match="falls on DC"):
        tone_bins(np.sin(2 * np.pi * 16 * np.arange(64) / 64), 16)


def test_floor_of_white_noise():
    generator = np.random.default_rng(3)
    noise = 1e-4 * generator.standard_normal(COUNT)
    record = 0.25 * np.sin(PHASE) + noise
    # each bin's peak amplitude squared averages 4 sigma^2 / N
    expected = 10 * math.log10(len(long_record.ORDERS) * 4 * 1e-8 / COUNT / 0.25 ** 2)
    assert floor_db(record, CYCLES, span=200) == pytest.approx(expected, abs=0.4)


def test_record_without_tone_fails():
    with pytest.raises(MeasureError, match="no tone"):
        thd_db(np.zeros(COUNT), CYCLES)


# -----------------------------------------------------------------------------
# Noise density
# -----------------------------------------------------------------------------
def test_white_noise_density_and_band():
    sigma = 1e-4
    generator = np.random.default_rng(11)
    records = sigma * generator.standard_normal((16, long_record.NOISE_LENGTH))
    frequency, values = density(records)
    assert frequency[1] == pytest.approx(long_record.RATE / long_record.SEGMENT)
    assert np.median(values[1:-1]) == pytest.approx(sigma ** 2 / 4e6, rel=0.03)
    band = integrate(frequency, values)
    assert band == pytest.approx(sigma ** 2 * (499e3 / 4e6), rel=0.02)


def test_density_of_a_sine_holds_its_power():
    amplitude = 0.01
    index = np.arange(long_record.NOISE_LENGTH)
    records = [amplitude * np.sin(2 * np.pi * 100.3e3 / long_record.RATE * index + phase)
               for phase in (0.0, 1.0)]
    frequency, values = density(records)
    assert integrate(frequency, values, (50e3, 150e3)) == pytest.approx(amplitude ** 2 / 2, rel=0.01)


def test_integral_of_a_known_density():
    frequency = np.linspace(0, 4e6, 4001)
    assert integrate(frequency, np.full_like(frequency, 2e-15)) == pytest.approx(2e-15 * 499e3, rel=1e-9)
    assert integrate(frequency, frequency) == pytest.approx((500e3 ** 2 - 1e3 ** 2) / 2, rel=1e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        integrate(frequency[frequency < 400e3], frequency[frequency < 400e3])


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    return model_run.compile_testbench(str(tmp_path_factory.mktemp("model") / "tb.vvp"))


def test_model_records_integrate_to_the_charge_equations(testbench, tmp_path, monkeypatch):
    monkeypatch.setattr(model_run, "TESTBENCH", testbench)
    caps, _ = design_params.network()
    values = design_params.parameters(caps, 0.0, 0.0)
    sigmas = {"q1": 3e-16, "q2": 1.5e-16, "v1": 1.2e-4, "v2": 8e-5}
    values.update({f"noise_{source}": sigma for source, sigma in sigmas.items()})
    records = np.array([kept(model_run.samples(dict(values, seed=seed), np.zeros(long_record.STARTUP + 8192),
                                               str(tmp_path), testbench), 8192)
                        for seed in (1, 2, 3, 4)])
    frequency, values_density = density(records)

    responses = transfer.impulse_responses(caps)
    grid = np.linspace(1e3, 500e3, 2001)
    expected = sum(sigma ** 2 / 4e6 * np.trapezoid(np.abs(transfer.gain(responses[source], grid, 8e6)) ** 2, grid)
                   for source, sigma in sigmas.items())
    assert integrate(frequency, values_density) == pytest.approx(expected, rel=0.05)


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
def test_parameter_file_is_read():
    values = read_parameters(os.path.join(CASES, "long_params.txt"))
    assert values["seed"] == 1
    assert values["c_in"] == pytest.approx(1.006716e-12)
    assert set(model_run.NAMES) <= set(values)


def test_missing_parameter_or_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing seed"):
        read_parameters(os.path.join(CASES, "long_params_no_seed.txt"))
    with pytest.raises(MeasureError, match="no parameter file"):
        read_parameters(str(tmp_path / "params.txt"))
    with pytest.raises(MeasureError, match="unknown parameter gain_a1_0"):
        read_parameters(os.path.join(CASES, "model_unknown_name.params"))


def test_bench_figures_are_read_and_a_missing_one_fails(tmp_path):
    figures = read_figures(os.path.join(CASES, "long_noise.log"), long_record.NOISE_FIGURES)
    assert figures["opamp_flicker_uvrms"] == pytest.approx(118.7)
    assert figures["out_uvrms"] == pytest.approx(278.3)
    with pytest.raises(MeasureError, match="no opamp_flicker_uvrms"):
        read_figures(os.path.join(CASES, "long_noise_no_flicker.log"), long_record.NOISE_FIGURES)
    with pytest.raises(MeasureError, match="no bench output"):
        read_figures(str(tmp_path / "command.log"), long_record.NOISE_FIGURES)


def test_short_records_fail():
    with pytest.raises(MeasureError, match="4607 output samples, 4608 needed"):
        kept(np.zeros(long_record.STARTUP + COUNT - 1), COUNT)
    with pytest.raises(MeasureError, match="shorter than one segment"):
        density(np.zeros((16, long_record.SEGMENT - 1)))
    with pytest.raises(MeasureError, match="at least 8"):
        thd_db(np.ones(4), 1)


def test_transistor_tone_needs_its_waveform_and_phases(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        long_record.transistor_tone(str(tmp_path))
    periods = 30
    grid = synth.grid(periods)
    columns = {name: np.zeros_like(grid) for name in long_record.tone.COLUMNS}
    columns["time"] = grid
    columns["v(phi2)"] = synth.resample(synth.clock(periods, synth.PHASE2), grid)
    synth.write(str(tmp_path / "wave.dat"), columns)
    with pytest.raises(MeasureError, match="30 phase-2 ends, 120 needed"):
        long_record.transistor_tone(str(tmp_path))


def test_cells_name_the_op_amp(tmp_path):
    with pytest.raises(MeasureError, match="no cells.spice"):
        long_record.netlist_of(str(tmp_path))
    ports = "inp inn outp outn on onb vbp vbn vbc vdd vss"
    flat = (f".subckt atalf_amp {ports}\nX0 outp cmc vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    (tmp_path / "cells.spice").write_text(flat)
    assert long_record.netlist_of(str(tmp_path)) == "extracted op-amp"
    (tmp_path / "cells.spice").write_text(".subckt atalf_opamp inp inn outp outn cmc on onb vbp vbn vbc vdd vss\n.ends\n")
    assert long_record.netlist_of(str(tmp_path)) == "schematic"
    (tmp_path / "cells.spice").write_text(flat.replace("cmc", "net1"))
    with pytest.raises(MeasureError, match="neither"):
        long_record.netlist_of(str(tmp_path))


def test_reltol_is_the_last_set_before_the_transient(tmp_path):
    with pytest.raises(MeasureError, match="no run.sp"):
        long_record.run_reltol(str(tmp_path))
    deck = ("ATALF tone\n.option seed=1 method=gear reltol=1e-4\n.control\noption numdgt=12\n"
            "option reltol=1e-3\ntran 2n 15.28u\noption reltol=1e-6\n.endc\n.end\n")
    (tmp_path / "run.sp").write_text(deck)
    assert long_record.run_reltol(str(tmp_path)) == 1e-3
    assert long_record.tolerance_text(long_record.run_reltol(str(tmp_path))) == "1e-3"
    (tmp_path / "run.sp").write_text(deck.replace("option reltol=1e-3\n", ""))
    assert long_record.run_reltol(str(tmp_path)) == 1e-4
    (tmp_path / "run.sp").write_text("ATALF tone\n.control\ntran 2n 15.28u\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="sets no reltol"):
        long_record.run_reltol(str(tmp_path))


def test_run_temperature_comes_from_the_header(tmp_path):
    with pytest.raises(MeasureError, match="no header.spice"):
        long_record.run_temperature(str(tmp_path))
    (tmp_path / "header.spice").write_text("* tt temp=85\n.option seed=1\n.temp 85\n.param vdd=1.2\n")
    assert long_record.run_temperature(str(tmp_path)) == 85
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    with pytest.raises(MeasureError, match="0 .temp lines"):
        long_record.run_temperature(str(tmp_path))
