# =============================================================================
# test_noise.py : network tracing, charge model and noise weighting
# =============================================================================

import os

import numpy as np
import pytest

from measure import transfer
from measure.noise import feedback_factors, output_noise
from measure.noise_ktc import BOLTZMANN, charge_variance, network_capacitors
from measure.wave import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
UNIT = 0.15e-12   # a 10 um square of cap_cmim at typical
RATE = 8e6


def small_netlist():
    with open(os.path.join(CASES, "scnet_small.spice")) as handle:
        return handle.read()


FIRST_CUT = {"c_in": 1e-12, "c_fb": 1e-12, "c_12": 1e-12, "c_f1": 1.96e-12, "c_d": 1.46e-12,
             "c_f2": 2.5e-12, "c_dc_x1": 1.73e-12, "c_dc_x2": 0.5e-12,
             "switched_x1": 5.19e-12, "switched_x2": 1.5e-12}


def test_roles_of_the_small_network():
    caps = network_capacitors(small_netlist(), "typ")
    expected = {"c_in": 1, "c_fb": 1, "c_d": 2, "c_12": 1, "c_f1": 3, "c_f2": 4,
                "c_dc_x1": 0.5, "switched_x1": 4.5, "switched_x2": 1}
    for role, units in expected.items():
        assert caps[role] == pytest.approx(units * UNIT, rel=1e-9), role


def test_corner_scales_capacitance():
    typical = network_capacitors(small_netlist(), "typ")["c_in"]
    assert network_capacitors(small_netlist(), "wcs")["c_in"] == pytest.approx(1.1 * typical)
    assert network_capacitors(small_netlist(), "bcs")["c_in"] == pytest.approx(0.9 * typical)
    with pytest.raises(MeasureError):
        network_capacitors(small_netlist(), "nominal")


def test_missing_cell_or_port_fails():
    with pytest.raises(MeasureError):
        network_capacitors(small_netlist().replace("atalf_scnet", "other_cell"), "typ")
    with pytest.raises(MeasureError):
        network_capacitors(small_netlist().replace(" x2p ", " x2q ", 1), "typ")


def test_capacitor_on_both_integrators_fails():
    text = small_netlist().replace("XMX12P r12_p p2 x2n vss sg13_lv_nmos w=4u l=0.13u",
                                   "XMX12P r12_p p2 x2n vss sg13_lv_nmos w=4u l=0.13u\n"
                                   "XMBAD r12_p p2 x1n vss sg13_lv_nmos w=4u l=0.13u")
    with pytest.raises(MeasureError):
        network_capacitors(text, "typ")


def test_garbled_size_fails():
    with pytest.raises(MeasureError):
        network_capacitors(small_netlist().replace("w=10u l=5u", "w=ten l=5u", 1), "typ")


def test_charge_model_matches_the_closed_form():
    responses = transfer.impulse_responses(FIRST_CUT)
    frequency = np.array([0.0, 50e3, 500e3, 2e6, 3.9e6])
    model = transfer.gain(responses["vin"], frequency, RATE)
    closed = transfer.from_input(FIRST_CUT, frequency, RATE)
    assert np.allclose(model, closed, rtol=1e-6, atol=1e-9)
    assert abs(model[0]) == pytest.approx(FIRST_CUT["c_in"] / FIRST_CUT["c_fb"], rel=1e-6)


def test_charge_gains_at_dc():
    responses = transfer.impulse_responses(FIRST_CUT)
    q1 = transfer.gain(responses["q1"], 0.0, RATE)[0].real
    q2 = transfer.gain(responses["q2"], 0.0, RATE)[0].real
    assert q1 == pytest.approx(1 / FIRST_CUT["c_fb"], rel=1e-6)
    assert q2 == pytest.approx(FIRST_CUT["c_d"] / (FIRST_CUT["c_fb"] * FIRST_CUT["c_12"]), rel=1e-6)


def test_charge_variance():
    assert charge_variance(1e-12, 300.0) == pytest.approx(2 * BOLTZMANN * 300.0 * 1e-12)


def test_ktc_alone_against_a_direct_sum():
    kelvin = 358.15
    parts = output_noise(FIRST_CUT, kelvin, {"a1": 0.0, "a2": 0.0})
    assert parts["opamp"] == 0.0
    frequency = np.linspace(1e3, 500e3, 20001)
    h1 = np.abs(transfer.from_input(FIRST_CUT, frequency, RATE)) / FIRST_CUT["c_in"]
    expected = 2 * charge_variance(FIRST_CUT["switched_x1"], kelvin) / (RATE / 2) * np.trapezoid(h1 ** 2, frequency)
    responses = transfer.impulse_responses(FIRST_CUT)
    h2 = np.abs(transfer.gain(responses["q2"], frequency, RATE))
    expected += 2 * charge_variance(FIRST_CUT["switched_x2"], kelvin) / (RATE / 2) * np.trapezoid(h2 ** 2, frequency)
    assert parts["ktc"] == pytest.approx(expected, rel=1e-3)
    # the plan's hand estimate for these values is about 140 uV
    assert 120e-6 < np.sqrt(parts["ktc"]) < 160e-6


@pytest.mark.parametrize("louder", ["a1", "a2"])
def test_opamp_noise_adds_and_scales(louder):
    quiet = output_noise(FIRST_CUT, 300.0, {"a1": 0.0, "a2": 0.0})["opamp"]
    variance = {"a1": 1e-8, "a2": 1e-8}
    variance[louder] = 4e-8
    both = output_noise(FIRST_CUT, 300.0, variance)["opamp"]
    single = {name: output_noise(FIRST_CUT, 300.0, {"a1": 0.0, "a2": 0.0, name: value})["opamp"]
              for name, value in variance.items()}
    assert quiet == 0.0
    assert both == pytest.approx(single["a1"] + single["a2"], rel=1e-9)
    doubled = output_noise(FIRST_CUT, 300.0, {k: 4 * v for k, v in variance.items()})["opamp"]
    assert doubled == pytest.approx(4 * both, rel=1e-9)


def test_feedback_factors_of_the_first_cut():
    beta1, beta2 = feedback_factors(FIRST_CUT)
    assert beta1 == pytest.approx(3.42 / (3.42 + 3.73), rel=1e-6)
    assert beta2 == pytest.approx(2.5 / 4.0, rel=1e-6)
