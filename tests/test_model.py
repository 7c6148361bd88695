# =============================================================================
# test_model.py : real-number model, its self-check and its runner
# =============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import model_run, transfer
from measure.wave import MeasureError

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES  = os.path.join(ROOT, "tests", "cases")
FAULTS = os.path.join(ROOT, "tests", "faults")
sys.path.insert(0, os.path.join(ROOT, "model"))

import design_params                              # noqa: E402


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    return model_run.compile_testbench(str(tmp_path_factory.mktemp("model") / "tb.vvp"))


def copied_model(folder, patch=None):
    shutil.copytree(os.path.join(ROOT, "model"), os.path.join(folder, "model"),
                    ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        with open(os.path.join(FAULTS, patch)) as handle:
            subprocess.run(["patch", "-p1", "--quiet", "-d", str(folder)], stdin=handle, check=True)
    sources = [os.path.join(folder, "model", name) for name in ("atalf_filter.sv", "atalf_filter_tb.sv")]
    return model_run.compile_testbench(os.path.join(folder, "tb.vvp"), sources)


# -----------------------------------------------------------------------------
# Self-check
# -----------------------------------------------------------------------------
def test_clean_model_meets_both_corners(tmp_path):
    results = design_params.run_checks(copied_model(tmp_path), str(tmp_path))
    assert results["ideal"]["f3db_khz"] == pytest.approx(500.0, rel=1e-3)
    assert results["finite_gain"]["f3db_khz"] < 0.99 * results["ideal"]["f3db_khz"]
    for figures in results.values():
        assert figures["f3db_khz"] == pytest.approx(figures["expected_f3db_khz"], rel=1e-3)


@pytest.mark.parametrize("patch", ["model_cf1_cd_swapped.patch", "model_gain_error_doubled.patch",
                                   "model_x1_sign_flipped.patch"])
def test_planted_bug_fails_the_check(tmp_path, patch):
    testbench = copied_model(tmp_path, patch)
    with pytest.raises(MeasureError, match="from the expected"):
        design_params.run_checks(testbench, str(tmp_path))


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def reference(values, levels):
    """The charge equations stepped in Python, without noise."""
    def phase(charge, feedback, c_x, amp):
        e0, e2, e4 = (values[f"inv_gain_{amp}_{power}"] for power in (0, 2, 4))
        level = charge / feedback
        for _ in range(50):
            level = charge / (feedback + (feedback + c_x) * (e0 + e2 * level ** 2 + e4 * level ** 4))
        level *= 1 - values[f"settle_{amp}"]
        return level, (feedback * level - charge) / (feedback + c_x)

    a = values["c_f1"] + values["c_d"]
    level1 = level2 = x1 = x2 = 0.0
    outputs = []
    for level in levels:
        charge = values["c_f2"] * (level2 - x2) + values["c_12"] * level1
        level2, x2 = phase(charge, values["c_f2"], values["c_x2"], "a2")
        charge = (values["c_f1"] * (level1 - x1) + values["c_in"] * level
                  - values["c_fb"] * level2)
        level1, x1 = phase(charge, a, values["c_x1"], "a1")
        outputs.append(level2)
    return np.array(outputs)


def test_level_dependent_gain_follows_the_equations(testbench, tmp_path):
    values = design_params.checks()["finite_gain"]
    values.update({"inv_gain_a1_2": 0.04, "inv_gain_a1_4": 0.1,
                   "inv_gain_a2_2": 0.02, "inv_gain_a2_4": 0.05, "settle_a2": 5e-3})
    levels = 0.4 * np.sin(2 * np.pi * 100e3 / 8e6 * np.arange(300))
    outputs = model_run.samples(values, levels, str(tmp_path), testbench)
    assert outputs == pytest.approx(reference(values, levels), rel=1e-6, abs=1e-9)

    # the level dependence moves the large samples by far more than the tolerance
    linear = dict(values, inv_gain_a1_2=0.0, inv_gain_a1_4=0.0, inv_gain_a2_2=0.0, inv_gain_a2_4=0.0)
    assert np.max(np.abs(outputs - reference(linear, levels))) > 1e-4


@pytest.mark.parametrize("source, rms", [("q1", 2e-16), ("q2", 2e-16), ("v1", 1e-4), ("v2", 1e-4)])
def test_noise_variance_of_each_source(testbench, tmp_path, source, rms):
    caps, _ = design_params.network()
    values = design_params.parameters(caps, 0.0, 0.0)
    values[f"noise_{source}"] = rms
    values["seed"] = 7
    outputs = model_run.samples(values, np.zeros(8000), str(tmp_path), testbench)
    expected = rms ** 2 * np.sum(transfer.impulse_responses(caps)[source] ** 2)
    assert np.var(outputs[100:]) == pytest.approx(expected, rel=0.1)


def test_seed_sets_the_noise(testbench, tmp_path):
    caps, _ = design_params.network()
    values = design_params.parameters(caps, 0.0, 0.0)
    values["noise_v1"] = 1e-4
    first = model_run.samples(values, np.zeros(200), str(tmp_path), testbench)
    again = model_run.samples(values, np.zeros(200), str(tmp_path), testbench)
    other = model_run.samples(dict(values, seed=2), np.zeros(200), str(tmp_path), testbench)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------
def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_missing_figure_line_fails():
    with pytest.raises(MeasureError, match="gain_50k_db"):
        model_run.parse_figures(read_case("model_figures_missing.txt"))


def test_figure_not_a_number_fails():
    with pytest.raises(MeasureError, match="not a number"):
        model_run.parse_figures(read_case("model_figures_not_number.txt"))


def test_nonzero_exit_fails(testbench):
    with pytest.raises(MeasureError, match="exited with 1"):
        model_run.run(["vvp", "-n", testbench, f"+params={CASES}/model_unknown_name.params",
                       "+impulse"])


def test_short_sample_file_fails():
    with pytest.raises(MeasureError, match="2 samples for 3 inputs"):
        model_run.read_samples(os.path.join(CASES, "model_samples_short.out"), 3)


def test_incomplete_parameter_set_fails(tmp_path):
    values = design_params.checks()["ideal"]
    del values["c_x2"]
    with pytest.raises(MeasureError, match="c_x2"):
        model_run.write_parameters(str(tmp_path / "model.params"), values)
