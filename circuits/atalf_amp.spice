* =============================================================================
* atalf_amp.spice : switched op-amp with its CMFB
* =============================================================================

.subckt atalf_amp inp inn outp outn on onb vbp vbn vbc vdd vss
Xopamp inp inn outp outn cmc on onb vbp vbn vbc vdd vss atalf_opamp
Xcmfb  outp outn cmc on onb vbp vdd vss atalf_cmfb
.ends atalf_amp
