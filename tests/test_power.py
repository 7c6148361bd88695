# =============================================================================
# test_power.py : supply splitting and branch power
# =============================================================================

import numpy as np
import pytest

import synth
from measure.power import branch_powers, flat_branches, sense_vectors, split_amp, split_filter, split_supply
from measure.tone import SAMPLES, SETTLING
from measure.wave import MeasureError

OPAMP = """\
* op-amp
.subckt amp inp outp vdd vss
XMSW   tailsw on   vdd    vdd sg13_lv_pmos w=4u l=0.13u as=1p ad=1p ps=4u pd=4u
XMTAIL tail   vbp  tailsw vdd sg13_lv_pmos w=4u l=1u
+ as=1p ad=1p ps=4u pd=4u
XMSRC  vdd    vbp  outp   vdd sg13_lv_pmos w=4u l=1u as=1p ad=1p ps=4u pd=4u $ drain on vdd
XMDRV  outp   inp  vss    vss sg13_lv_nmos w=1u l=1u as=1p ad=1p ps=4u pd=4u
XMGATE foo    vdd  vss    vss sg13_lv_nmos w=1u l=1u as=1p ad=1p ps=4u pd=4u
XCC    outp   vdd  cap_cmim w=10u l=10u
.ends amp
.subckt other a vdd
XMO    a      a    vdd    vdd sg13_lv_pmos w=1u l=1u as=1p ad=1p ps=4u pd=4u
.ends other
"""
BRANCHES = {"first": ("tailsw",), "second": ("outp",)}

FILTER = """\
.subckt atalf_filter vinp vinn voutp voutn vcm phi1 phi2 en vdd vss
XA1   x1p x1n o1p o1n p1d p1db vbp vbn vbc vdd vss atalf_amp
XA2   x2p x2n o2p o2n p2d p2db vbp vbn vbc vdd vss atalf_amp
XNET  vinp vinn x1p x1n o1p o1n x2p x2n o2p o2n
+     p1 p1b p1d p1db p2 p2b p2d p2db vdd vss atalf_scnet
XBIAS en vbp vbn vbc vdd vss atalf_bias
XVCM  en vcm vdd vss atalf_vcm
XCLK  phi1 phi2 en p1 p1b p1d p1db p2 p2b p2d p2db vdd vss atalf_clk
XW    o1p vss cparasitic c=40f
.ends atalf_filter
"""


def test_channels_move_to_their_branch():
    text, used = split_supply(OPAMP, "amp", BRANCHES)
    lines = text.splitlines()
    assert used == ["first", "second"]
    assert "XMSW tailsw on vdd_first vdd sg13_lv_pmos w=4u l=0.13u as=1p ad=1p ps=4u pd=4u" in lines
    assert any(line.startswith("XMSRC vdd_second vbp outp vdd") for line in lines)
    assert "Vsense_first vdd vdd_first 0" in lines
    assert "Vsense_second vdd vdd_second 0" in lines
    # gates, wells, capacitors and other cells stay on vdd
    starts = [line.split()[:4] for line in lines]
    assert ["XMGATE", "foo", "vdd", "vss"] in starts
    assert ["XCC", "outp", "vdd", "cap_cmim"] in starts
    assert ["XMO", "a", "a", "vdd"] in starts


def test_dummy_on_vdd_is_left_alone():
    text, used = split_supply(OPAMP.replace("XMGATE foo    vdd  vss    vss",
                                            "XMDUMMY vdd   vdd  vdd    vdd"), "amp", BRANCHES)
    assert used == ["first", "second"]
    assert ["XMDUMMY", "vdd", "vdd", "vdd", "vdd"] in [line.split()[:5] for line in text.splitlines()]


def test_every_copy_is_split():
    text, used = split_supply(OPAMP + OPAMP, "amp", BRANCHES)
    assert text.count("Vsense_first vdd vdd_first 0") == 2
    assert used == ["first", "second"]


def test_unknown_branch_fails():
    with pytest.raises(MeasureError, match="tailsw"):
        split_supply(OPAMP, "amp", {"second": ("outp",)})
    with pytest.raises(MeasureError):
        split_supply(OPAMP, "missing", BRANCHES)


def test_blocks_get_their_own_supply():
    text, blocks = split_filter(FILTER)
    lines = text.splitlines()
    assert blocks == {"xa1": "amp", "xa2": "amp", "xnet": "network", "xbias": "bias",
                      "xvcm": "divider", "xclk": "clock"}
    assert "XA1 x1p x1n o1p o1n p1d p1db vbp vbn vbc vdd_xa1 vss atalf_amp" in lines
    assert any(line.startswith("XNET ") and " vdd_xnet vss atalf_scnet" in line for line in lines)
    assert "Vsupply_xclk vdd vdd_xclk 0" in lines
    assert ["XW", "o1p", "vss", "cparasitic", "c=40f"] in [line.split() for line in lines]


def test_missing_block_fails():
    with pytest.raises(MeasureError, match="divider"):
        split_filter(FILTER.replace("XVCM  en vcm vdd vss atalf_vcm\n", ""))


def test_branches_add_up_to_the_supply():
    periods = SETTLING + SAMPLES + 2
    grid = synth.grid(periods)
    columns = {"time": grid, "v(phi2)": synth.resample(synth.clock(periods, synth.PHASE2), grid),
               "v(vdd)": np.full_like(grid, 1.2)}
    drawn = {("xa1", None, None): 100e-6, ("xa1", "xop", "first"): 60e-6, ("xa1", "xop", "second"): 30e-6,
             ("xa1", "xcm", "cmfb"): 9e-6, ("xbias", None, None): 20e-6, ("xnet", None, None): 5e-6}
    vectors = {}
    for number, (key, current) in enumerate(drawn.items()):
        vectors[key] = f"i(v{number})"
        columns[f"i(v{number})"] = np.full_like(grid, current)
    columns["i(vdd)"] = np.full_like(grid, -125e-6)
    result = dict(branch_powers(columns, vectors, {"xa1": "amp", "xbias": "bias", "xnet": "network"}))
    assert result["first_stage_mw"] == pytest.approx(0.072)
    assert result["second_stage_mw"] == pytest.approx(0.036)
    assert result["cmfb_mw"] == pytest.approx(0.0108)
    assert result["bias_mw"] == pytest.approx(0.024)
    assert result["network_mw"] == pytest.approx(0.006)
    assert result["amp_remainder_mw"] == pytest.approx(0.0012)
    assert result["sum_mw"] == pytest.approx(result["total_mw"])

    # a current on the filter's vdd outside every block
    columns["i(vdd)"] = np.full_like(grid, -130e-6)
    with pytest.raises(MeasureError, match="supplied"):
        branch_powers(columns, vectors, {"xa1": "amp", "xbias": "bias", "xnet": "network"})


SCHEMATIC = """\
.subckt atalf_amp inp inn outp outn on onb vbp vbn vbc vdd vss
Xopamp inp inn outp outn cmc on onb vbp vbn vbc vdd vss atalf_opamp
Xcmfb  outp outn cmc on onb vbp vdd vss atalf_cmfb
.ends atalf_amp
.subckt atalf_opamp inp inn outp outn cmc on onb vbp vbn vbc vdd vss
.ends atalf_opamp
.subckt atalf_cmfb outp outn cmc on onb vbp
+ vdd vss
.ends atalf_cmfb
"""

EXTRACTED = """\
.subckt atalf_amp inp inn outp outn on onb vbp vbn vbc vdd vss
X0 xopamp_tailsw xopamp_onblate vdd vdd sg13_lv_pmos w=8u l=0.13u pre_layout=0
X1 xopamp_tail vbp xopamp_tailsw vdd sg13_lv_pmos w=4u l=2u pre_layout=0
X2 vdd vbp xopamp_srcp vdd sg13_lv_pmos w=5u l=0.13u pre_layout=0
X3 outp xopamp_pullup vdd vdd sg13_lv_pmos w=8u l=0.13u pre_layout=0
X4 cmc xcmfb_mirror vdd vdd sg13_lv_pmos w=2u l=1u pre_layout=0
X5 xcmfb_cmplate xcmfb_delay vdd vdd sg13_lv_pmos w=1u l=0.13u pre_layout=0
X6 vdd vdd vdd vdd sg13_lv_pmos w=8u l=0.5u pre_layout=0
C0 xopamp_tail vdd 1.6e-17
.ends atalf_amp
"""


def test_extracted_cell_is_split_by_its_nets():
    flat = flat_branches(SCHEMATIC)
    assert flat["first"][0] == "xopamp_tailsw"
    assert "outp" in flat["pullup"] and "cmc" in flat["cmfb"]
    assert flat["drive"][-1] == "xcmfb_cmplate"

    text, used = split_amp(EXTRACTED, SCHEMATIC)
    lines = text.splitlines()
    assert used == {"": ["first", "second", "pullup", "cmfb", "drive"]}
    assert "X0 xopamp_tailsw xopamp_onblate vdd_first vdd sg13_lv_pmos w=8u l=0.13u pre_layout=0" in lines
    assert any(line.startswith("X2 vdd_second vbp xopamp_srcp vdd") for line in lines)
    assert "C0 xopamp_tail vdd 1.6e-17" in lines
    assert "X6 vdd vdd vdd vdd sg13_lv_pmos w=8u l=0.5u pre_layout=0" in lines

    vectors = sense_vectors({"xa1": "amp", "xbias": "bias"}, used)
    assert vectors[("xa1", "", "first")] == "i(v.xdut.xa1.vsense_first)"
    assert vectors[("xbias", None, None)] == "i(v.xdut.vsupply_xbias)"


def test_schematic_parts_are_split_under_their_instances():
    schematic = SCHEMATIC.replace(".ends atalf_opamp", "XMSW tailsw onb vdd vdd sg13_lv_pmos w=4u l=0.13u\n.ends atalf_opamp")
    schematic = schematic.replace(".ends atalf_cmfb", "XMA0 tail vbp vdd vdd sg13_lv_pmos w=2u l=1u\n.ends atalf_cmfb")
    text, used = split_amp(schematic, SCHEMATIC)
    assert used == {"xopamp": ["first"], "xcmfb": ["cmfb"]}
    vectors = sense_vectors({"xa2": "amp"}, used)
    assert vectors[("xa2", "xcmfb", "cmfb")] == "i(v.xdut.xa2.xcmfb.vsense_cmfb)"


def test_unsorted_channel_in_the_extracted_cell_fails():
    with pytest.raises(MeasureError, match="xopamp_spare"):
        split_amp(EXTRACTED.replace("xcmfb_cmplate", "xopamp_spare"), SCHEMATIC)
