* =============================================================================
* atalf_cmfb.spice : switched-capacitor common-mode integrator
* =============================================================================

.subckt atalf_cmfb outp outn cmc on onb vbp vdd vss

* -----------------------------------------------------------------------------
* Sensing capacitors
* -----------------------------------------------------------------------------
* Bottom plates face the outputs, so the plate parasitic loads a driven node.
XCP   platep  outp  cap_cmim w=10u l=10u   $ 150 fF units, C_P = C_M = C_CM for VDD/2
XCM   platem  outn  cap_cmim w=10u l=10u
XCCM  platecm cmplate cap_cmim w=10u l=10u
XCFP  sum   outp  cap_cmim w=3.65u l=3.65u $ 20 fF, small so cmc stays near its on value while off
XCFN  sum   outn  cap_cmim w=3.65u l=3.65u
XCI1  sum   cmc   cap_cmim w=10u l=10u   $ C_I as four units, loop gain and turn-on kick
XCI2  sum   cmc   cap_cmim w=10u l=10u
XCI3  sum   cmc   cap_cmim w=10u l=10u
XCI4  sum   cmc   cap_cmim w=10u l=10u

* -----------------------------------------------------------------------------
* Plate switches
* -----------------------------------------------------------------------------
* Kept at 0.3 um: their channel charge set 32 mV of A1's 35 mV common-mode
* error at 1 um.
XMRP  platep  onb   vss   vss   sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ reset to ground while off
XMRM  platem  onb   vss   vss   sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRC  platecm onb   vss   vss   sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJP  platep  on    sum   vss   sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ joined to the integrator while on
XMJM  platem  on    sum   vss   sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJC  platecm on    sum   vss   sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* -----------------------------------------------------------------------------
* C_CM plate drive
* -----------------------------------------------------------------------------
* The plate follows on about 0.7 ns late on both edges, so it moves only after
* C_CM has left reset (turn-on) or the integrator input (turn-off).
XRD   onb   delay vss   rppd w=0.5u l=38u b=0 $ about 20 kOhm
XCD   delay vss   cap_cmim w=5.8u l=5.8u     $ 50 fF, 1 ns with XRD
XMLP  cmplate delay vdd vdd   sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ vdd while on
XMLN  cmplate delay vss vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ground while off

* -----------------------------------------------------------------------------
* Integrator amplifier
* -----------------------------------------------------------------------------
* The input node sum has no DC path except the switch junctions, which hold it
* near ground at the operating point. Its charge is the loop state, so it is
* never reset.
* The offset is set by the NMOS diodes against the pair. Each side of the
* pair is four 16u/0.5u units in weak inversion, with the well tied to vdd,
* which lifts the tail and leaves room for the diodes. The tail runs at twice
* the reference into two diode units a side, and 2 x mirrors source and sink
* 20 uA at cmc. The diodes stay at 1 um. Longer ones match better but slow the
* diode node, and at 1.25 um the common-mode ratio rose from 0.53 to 0.61.
XMA0A  tail   vbp    vdd  vdd  sg13_lv_pmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ 2 x the reference, 20 uA
XMA0B  tail   vbp    vdd  vdd  sg13_lv_pmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* input pair, four units a side for a common centroid
XMA1A  diodea sum    tail vdd  sg13_lv_pmos w=16u l=0.5u  as=5.44p ad=5.44p ps=32.68u pd=32.68u $ inverting input, weak inversion, area for offset
XMA1B  diodea sum    tail vdd  sg13_lv_pmos w=16u l=0.5u  as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMA1C  diodea sum    tail vdd  sg13_lv_pmos w=16u l=0.5u  as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMA1D  diodea sum    tail vdd  sg13_lv_pmos w=16u l=0.5u  as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMA2A  diodeb vss    tail vdd  sg13_lv_pmos w=16u l=0.5u  as=5.44p ad=5.44p ps=32.68u pd=32.68u $ reference input at ground
XMA2B  diodeb vss    tail vdd  sg13_lv_pmos w=16u l=0.5u  as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMA2C  diodeb vss    tail vdd  sg13_lv_pmos w=16u l=0.5u  as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMA2D  diodeb vss    tail vdd  sg13_lv_pmos w=16u l=0.5u  as=5.44p ad=5.44p ps=32.68u pd=32.68u

* NMOS diodes and 2 x mirrors, equal units
XMA3A  diodea diodea vss  vss  sg13_lv_nmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ two units at twice the reference, for the offset
XMA3B  diodea diodea vss  vss  sg13_lv_nmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA4A  diodeb diodeb vss  vss  sg13_lv_nmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA4B  diodeb diodeb vss  vss  sg13_lv_nmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA5A  cmc    diodeb vss  vss  sg13_lv_nmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ sinks 2 x, slews C_I at turn-on
XMA5B  cmc    diodeb vss  vss  sg13_lv_nmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA5C  cmc    diodeb vss  vss  sg13_lv_nmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA5D  cmc    diodeb vss  vss  sg13_lv_nmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA6A  mirror diodea vss  vss  sg13_lv_nmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA6B  mirror diodea vss  vss  sg13_lv_nmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA6C  mirror diodea vss  vss  sg13_lv_nmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA6D  mirror diodea vss  vss  sg13_lv_nmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* PMOS mirror, 1 x
XMA7A  mirror mirror vdd  vdd  sg13_lv_pmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA7B  mirror mirror vdd  vdd  sg13_lv_pmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA7C  mirror mirror vdd  vdd  sg13_lv_pmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA7D  mirror mirror vdd  vdd  sg13_lv_pmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA8A  cmc    mirror vdd  vdd  sg13_lv_pmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ sources the output
XMA8B  cmc    mirror vdd  vdd  sg13_lv_pmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA8C  cmc    mirror vdd  vdd  sg13_lv_pmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMA8D  cmc    mirror vdd  vdd  sg13_lv_pmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u


.ends atalf_cmfb
