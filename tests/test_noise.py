# =============================================================================
# test_noise.py : network tracing, charge model and noise weighting
# =============================================================================

import os

import numpy as np
import pytest

from measure import transfer
from measure.noise import (extracted_amp, feedback_factors, in_band, noise_deck, output_noise,
                           position_caps, read_spectra, split_spectra)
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


# -----------------------------------------------------------------------------
# Op-amp term
# -----------------------------------------------------------------------------
def test_opamp_input_noise_gains_at_dc():
    responses = transfer.impulse_responses(FIRST_CUT)
    c_x1, c_x2 = transfer.x_side(FIRST_CUT)
    v1 = transfer.gain(responses["v1"], 0.0, RATE)[0].real
    v2 = transfer.gain(responses["v2"], 0.0, RATE)[0].real
    assert v1 == pytest.approx((FIRST_CUT["c_d"] + c_x1) / FIRST_CUT["c_fb"], rel=1e-6)
    assert v2 == pytest.approx(FIRST_CUT["c_d"] * c_x2 / (FIRST_CUT["c_12"] * FIRST_CUT["c_fb"]), rel=1e-6)


@pytest.mark.parametrize("position", ["a1", "a2"])
def test_opamp_white_and_flicker_near_dc(position):
    # a 1 kHz band at the bottom, where the response is its DC gain
    band = (1e3, 2e3)
    c_x1, c_x2 = transfer.x_side(FIRST_CUT)
    dc = {"a1": (FIRST_CUT["c_d"] + c_x1) / FIRST_CUT["c_fb"],
          "a2": FIRST_CUT["c_d"] * c_x2 / (FIRST_CUT["c_12"] * FIRST_CUT["c_fb"])}[position]
    beta = dict(zip(("a1", "a2"), feedback_factors(FIRST_CUT)))[position]
    other = "a2" if position == "a1" else "a1"
    white = output_noise(FIRST_CUT, 300.0, {position: 1e-8, other: 0.0}, band=band)[position]
    assert white == pytest.approx(1e-8 * beta ** 2 / (RATE / 2) * dc ** 2 * 1e3, rel=1e-2)
    frequency = np.array([1e2, 1e4])
    flicker = {position: (frequency, np.full(2, 1e-14)), other: (frequency, np.full(2, 1e-30))}
    both = output_noise(FIRST_CUT, 300.0, {"a1": 0.0, "a2": 0.0}, flicker, band=band)[position]
    assert both == pytest.approx(1e-14 * beta ** 2 * dc ** 2 * 1e3, rel=1e-2)


def test_flicker_part_of_each_position():
    frequency = np.array([1e2, 1e7])
    flicker = {"a1": (frequency, 1e-10 / frequency), "a2": (frequency, 4e-10 / frequency)}
    parts = output_noise(FIRST_CUT, 300.0, {"a1": 1e-8, "a2": 1e-8}, flicker)
    alone = output_noise(FIRST_CUT, 300.0, {"a1": 0.0, "a2": 0.0}, flicker)
    for position in ("a1", "a2"):
        assert parts[f"{position}_flicker"] == pytest.approx(alone[position], rel=1e-12)
        assert 0 < parts[f"{position}_flicker"] < parts[position]
    assert parts["flicker"] == pytest.approx(parts["a1_flicker"] + parts["a2_flicker"], rel=1e-12)
    assert output_noise(FIRST_CUT, 300.0, {"a1": 1e-8, "a2": 1e-8})["a1_flicker"] == 0.0


def test_flicker_is_interpolated_in_log_log():
    frequency = np.array([1e3, 1e5])
    assert in_band(frequency, 1e-10 / frequency, np.array([1e4]))[0] == pytest.approx(1e-14, rel=1e-9)
    with pytest.raises(MeasureError):
        in_band(frequency, 1e-10 / frequency, np.array([1e2, 1e4]))
    with pytest.raises(MeasureError):
        in_band(frequency, np.array([1e-14, 0.0]), np.array([1e4]))


def test_unknown_position_fails():
    with pytest.raises(MeasureError):
        position_caps(FIRST_CUT, "a3")


# -----------------------------------------------------------------------------
# .noise components
# -----------------------------------------------------------------------------
def test_components_of_the_spectra_file():
    frequency, total, components = read_spectra(os.path.join(CASES, "noise_spectra.dat"))
    assert list(frequency) == [1e3, 1e4, 1e5, 1e6]
    names = [name for name, _ in components]
    # both flicker columns of the pair are kept, the device totals are not
    assert names.count("onoise_n.xop.xminp.nsg13_lv_pmos_flicker") == 2
    assert "onoise_n.xop.xminp.nsg13_lv_pmos" not in names
    assert "onoise_n.xop.xrzp.nr1_body 1/f noise" in names
    white, flicker, groups = split_spectra(frequency, total, components)
    root = 1e3 / frequency
    assert flicker == pytest.approx((4e-16 + 1e-16 + 2.5e-17) * root, rel=1e-6)
    assert white == pytest.approx(np.full(4, 9e-16 + 4e-16 + 1e-18 + 1e-16 + 1.6e-17), rel=1e-6)
    assert groups["pair"] == pytest.approx(5e-16 * root + 9e-16, rel=1e-6)
    assert groups["sinks"] == pytest.approx(np.full(4, 4e-16), rel=1e-6)
    assert groups["cascodes"] == pytest.approx(np.full(4, 1e-18), rel=1e-6)
    assert groups["loads"] == pytest.approx(np.full(4, 1e-16), rel=1e-6)


@pytest.mark.parametrize("case", ["noise_spectra_short_row.dat", "noise_spectra_nan.dat", "no_such_file.dat"])
def test_garbled_spectra_fail(case):
    with pytest.raises(MeasureError):
        read_spectra(os.path.join(CASES, case))


def test_components_that_miss_the_total_fail():
    frequency, total, components = read_spectra(os.path.join(CASES, "noise_spectra_unbalanced.dat"))
    with pytest.raises(MeasureError):
        split_spectra(frequency, total, components)


def test_missing_group_fails():
    frequency, total, components = read_spectra(os.path.join(CASES, "noise_spectra.dat"))
    renamed = [(name.replace("xmsinkp", "xmother"), value) for name, value in components]
    with pytest.raises(MeasureError):
        split_spectra(frequency, total, renamed)


def test_extracted_deck_has_no_roles():
    frequency, total, components = read_spectra(os.path.join(CASES, "noise_spectra.dat"))
    white, flicker, groups = split_spectra(frequency, total, components)
    white_alone, flicker_alone, none = split_spectra(frequency, total, components, roles={})
    assert none == {}
    assert white_alone == pytest.approx(white, rel=1e-12)
    assert flicker_alone == pytest.approx(flicker, rel=1e-12)


# -----------------------------------------------------------------------------
# Extracted op-amp
# -----------------------------------------------------------------------------
FLAT_AMP = """* atalf_amp, extracted by Magic
.subckt atalf_amp inp inn outp outn on onb vbp vbn vbc vdd vss
X0 outn vbp xopamp_srcn vdd sg13_lv_pmos ad=3.23p pd=19.68u as=3.23p ps=19.68u w=9.5u l=1u
X19 xopamp_firstn cmc xopamp_loadn vdd sg13_lv_pmos w=8u l=2u
X162 xcmfb_sum cmc cap_cmim l=10u w=10u
C0 outp vss 12.5f
.ends atalf_amp
"""
HIERARCHICAL_AMP = """.subckt atalf_amp inp inn outp outn on onb vbp vbn vbc vdd vss
Xopamp inp inn outp outn cmc on onb vbp vbn vbc vdd vss atalf_opamp
Xcmfb  outp outn cmc on onb vbp vdd vss atalf_cmfb
.ends atalf_amp
"""


def test_extracted_amp_is_flat_with_cmc():
    extracted_amp(FLAT_AMP)
    for text in (HIERARCHICAL_AMP, FLAT_AMP.replace(" cmc ", " xcmfb_cmc "),
                 FLAT_AMP.replace(" vbc vdd", " vdd"), "* no amplifier\n"):
        with pytest.raises(MeasureError):
            extracted_amp(text)


def test_servo_reaches_the_extracted_cmc():
    deck = noise_deck("header.spice", "cells.spice", FIRST_CUT, "a1", "noise.dat")
    assert "Xamp xp xn outp outn vdd 0 vbp vbn vbc vdd 0 atalf_amp" in deck
    assert "Lcmc cmcd xamp.cmc 1e9" in deck
    assert "atalf_opamp" not in deck
    schematic = noise_deck("header.spice", "cells.spice", FIRST_CUT, "a1", "noise.dat", "schematic")
    assert "Lcmc cmcd cmc 1e9" in schematic
    with pytest.raises(MeasureError):
        noise_deck("header.spice", "cells.spice", FIRST_CUT, "a1", "noise.dat", "layout")
