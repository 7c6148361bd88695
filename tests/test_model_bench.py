# =============================================================================
# test_model_bench.py : model parameters from known sweeps and waveforms
# =============================================================================

import importlib.util
import math
import os

import numpy as np
import pytest

from measure import model, response, transfer
from measure.noise_ktc import BOLTZMANN, network_capacitors
from measure.wave import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
RATE = 8e6

# incremental 1/A of the sweep cases: d0 + d2 V^2 + d4 V^4
D0, D2, D4 = 2e-4, -1e-4, 4e-4


def design_params():
    spec = importlib.util.spec_from_file_location("design_params", os.path.join(ROOT, "model", "design_params.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def built_caps(corner="typ"):
    with open(os.path.join(ROOT, "circuits", "atalf_scnet.spice")) as handle:
        return model.capacitors(handle.read(), corner)


# -----------------------------------------------------------------------------
# Gain against output level
# -----------------------------------------------------------------------------
def test_fit_of_a_known_polynomial():
    level = np.linspace(-0.85, 0.85, 171)
    x = D0 * level + D2 * level ** 3 / 3 + D4 * level ** 5 / 5 + 3e-6
    sorted_level, inverse = model.inverse_gain(level[::-1].copy(), x[::-1].copy())
    assert np.all(np.diff(sorted_level) > 0)
    d0, d2, d4 = model.fit_inverse_gain(sorted_level, inverse)
    assert d0 == pytest.approx(D0, rel=1e-3)
    assert d2 == pytest.approx(D2, rel=2e-2)
    assert d4 == pytest.approx(D4, rel=2e-2)
    e0, e2, e4 = model.large_signal((d0, d2, d4))
    assert (e0, e2, e4) == pytest.approx((d0, d2 / 3, d4 / 5))


def test_sweep_files_give_the_polynomial():
    down = model.read_sweep(os.path.join(CASES, "model_sweep_down.dat"))
    up = model.read_sweep(os.path.join(CASES, "model_sweep_up.dat"))
    assert up[0][-1] == pytest.approx(0.85)
    assert up[1][-1] == pytest.approx(D0 * 0.85 + D2 * 0.85 ** 3 / 3 + D4 * 0.85 ** 5 / 5 + 1e-6)
    level, inverse = model.inverse_gain(np.concatenate((down[0][1:], up[0])),
                                        np.concatenate((down[1][1:], up[1])))
    d0, d2, d4 = model.fit_inverse_gain(level, inverse)
    assert d0 == pytest.approx(D0, rel=2e-2)
    assert d2 == pytest.approx(D2, rel=0.2)
    assert d4 == pytest.approx(D4, rel=0.2)


def test_gain_of_the_wrong_sign_fails():
    level = np.linspace(-0.85, 0.85, 35)
    with pytest.raises(MeasureError):
        model.inverse_gain(level, -D0 * level)


def test_short_sweep_fails():
    level = np.linspace(-0.5, 0.5, 21)
    with pytest.raises(MeasureError):
        model.fit_inverse_gain(level, np.full_like(level, D0))


@pytest.mark.parametrize("name", ["model_sweep_not_number.dat", "model_sweep_columns.dat",
                                  "model_sweep_extra_field.dat", "no_such_file.dat"])
def test_bad_sweep_files_fail(name):
    with pytest.raises(MeasureError):
        model.read_sweep(os.path.join(CASES, name))


# -----------------------------------------------------------------------------
# Settling share
# -----------------------------------------------------------------------------
def settling_waves(tau=10e-9, level=0.1, cycles=6, stretch=100e-9, common=0.6):
    """Phase-1 clock and outputs of an op-amp that settles exponentially from 0 each on phase."""
    time = np.arange(0.0, cycles * 125e-9 + stretch + 20e-9, 0.05e-9)
    clock = np.zeros_like(time)
    plus = np.full_like(time, 1.2)
    minus = np.full_like(time, 1.2)
    for cycle in range(cycles + 1):
        start = cycle * 125e-9 + 1e-9
        width = stretch if cycle == cycles else 57.5e-9
        rising = np.clip((time - start) / 1e-9, 0, 1)
        falling = np.clip((time - start - 1e-9 - width) / 1e-9, 0, 1)
        clock += 1.2 * (rising - falling)
        on = (time >= start + 0.5e-9) & (time <= start + 2.5e-9 + width)
        step = level * (1 - np.exp(-(time - start - 0.5e-9) / tau))
        plus = np.where(on, common + step / 2, plus)
        minus = np.where(on, common - step / 2, minus)
    return time, clock, plus, minus, np.full_like(time, 1.2)


def expected_share(tau, stretch=100e-9):
    # the ordinary sampling instant is 57.5 ns after the rising edge, the
    # settled level is read at the end of the stretched phase
    return (math.exp(-57.5e-9 / tau) - math.exp(-stretch / tau)) / (1 - math.exp(-stretch / tau))


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_settling_share_of_a_known_wave(tau):
    share = model.settle_share(*settling_waves(tau=tau))
    assert share == pytest.approx(expected_share(tau), rel=1e-2)


def test_settling_share_sign_and_scale():
    time, clock, plus, minus, supply = settling_waves(level=-0.2)
    share = model.settle_share(time, clock, plus, minus, supply)
    assert share == pytest.approx(expected_share(10e-9), rel=1e-2)


def test_unsettled_common_mode_fails():
    time, clock, plus, minus, supply = settling_waves(common=0.5)
    with pytest.raises(MeasureError):
        model.settle_share(time, clock, plus, minus, supply)


def test_no_stretched_phase_fails():
    time, clock, plus, minus, supply = settling_waves(stretch=57.5e-9)
    with pytest.raises(MeasureError):
        model.settle_share(time, clock, plus, minus, supply)


def test_no_step_fails():
    time, clock, plus, minus, supply = settling_waves(level=0.0)
    with pytest.raises(MeasureError):
        model.settle_share(time, clock, plus, minus, supply)


# -----------------------------------------------------------------------------
# Noise, capacitors and the model's reference
# -----------------------------------------------------------------------------
def test_noise_parameters():
    caps = {"c_in": 1e-12, "c_fb": 1e-12, "c_12": 1e-12, "c_d": 1e-12, "c_f1": 2e-12, "c_f2": 2e-12,
            "c_dc_x1": 1.5e-12, "c_dc_x2": 0.5e-12, "switched_x1": 4.5e-12, "switched_x2": 1.5e-12}
    noise = model.noise_parameters(caps, 300.0, {"a1": 4e-8, "a2": 1e-8})
    # two sides, each with kT/C in the sampling and the transfer phase
    assert noise["noise_q1"] == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.0 * 4.5e-12))
    assert noise["noise_q2"] == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.0 * 1.5e-12))
    # beta = 3 / (3 + 3.5) and 2 / (2 + 1.5)
    assert noise["noise_v1"] == pytest.approx(2e-4 * 3 / 6.5)
    assert noise["noise_v2"] == pytest.approx(1e-4 * 2 / 3.5)


def test_capacitors_of_the_built_network():
    caps, values = built_caps("wcs")
    assert values["c_in"] == pytest.approx(1.1 * 4 * 1.5e-3 * 12.9e-6 ** 2)
    assert (values["c_x1"], values["c_x2"]) == pytest.approx(transfer.x_side(caps))
    assert values["c_x2"] == pytest.approx(1.5 * values["c_12"])


def ideal_params(inverse_gain=0.0, settle=0.0):
    _, values = built_caps()
    values.update({"rate": RATE, "seed": 1, "noise_q1": 0.0, "noise_q2": 0.0, "noise_v1": 0.0, "noise_v2": 0.0})
    for amp in ("a1", "a2"):
        values[f"inv_gain_{amp}_0"] = inverse_gain
        values[f"inv_gain_{amp}_2"] = values[f"inv_gain_{amp}_4"] = 0.0
        values[f"settle_{amp}"] = settle
    return values


def test_reference_is_the_charge_model_when_ideal():
    params = ideal_params()
    caps, _ = built_caps()
    expected = transfer.impulse_responses(caps)["vin"]
    assert np.allclose(model.reference_impulse(params), expected, rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("inverse_gain, settle", [(1e-2, 0.0), (0.0, 5e-3), (1e-2, -2e-3)])
def test_reference_corner_against_the_closed_form(inverse_gain, settle):
    params = ideal_params(inverse_gain, settle)
    corner = response.corner_frequency(model.reference_impulse(params), RATE) / 1e3
    assert corner == pytest.approx(design_params().corner_khz(params), rel=1e-4)
    assert abs(corner - response.corner_frequency(model.reference_impulse(ideal_params()), RATE) / 1e3) > 0.5


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def test_response_deck_holds_the_netlist_alone():
    deck = model.response_deck("/run/header.spice", "/run/cells.spice", model.filter_text())
    assert "atalf_amp.spice" not in deck
    assert ".include benches/filter_fixture.inc" not in deck
    assert f"tran 2n {10 * 125e-9 + 122e-9 + model.RECORD * 125e-9:.6g}" in deck
    assert deck.splitlines()[0].startswith("ATALF response")


def test_settle_deck_stretches_both_phases():
    deck = model.settle_deck("/run/header.spice", "/run/cells.spice", model.filter_text())
    for name in ("Vck1l", "Vck2l", "Vrtzl"):
        assert deck.count(f"\n{name} ") == 1
    assert "atalf_amp.spice" not in deck


def test_filter_without_its_include_fails():
    with open(os.path.join(ROOT, model.FILTER)) as handle:
        text = handle.read()
    assert ".subckt atalf_filter" in model.filter_body(text)
    with pytest.raises(MeasureError):
        model.filter_body(text.replace(".include atalf_amp.spice", ""))
    with pytest.raises(MeasureError):
        model.filter_body(text.replace(".include atalf_amp.spice", ".include atalf_amp.spice\n.include other.spice"))


def test_deck_with_its_own_op_amp_fails():
    deck = model.response_deck("/run/header.spice", "/run/cells.spice", model.filter_text())
    with pytest.raises(MeasureError):
        model.check_deck(deck.replace(".include /run/cells.spice",
                                      ".include /run/cells.spice\n.include circuits/atalf_amp.spice"),
                         "/run/header.spice", "/run/cells.spice")
    with pytest.raises(MeasureError):
        model.check_deck(deck + "\n.subckt atalf_amp inp inn\n.ends\n", "/run/header.spice", "/run/cells.spice")
