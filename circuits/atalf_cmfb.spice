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
XMRP  platep  onb   vss   vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset to ground while off
XMRM  platem  onb   vss   vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRC  platecm onb   vss   vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJP  platep  on    sum   vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ joined to the integrator while on
XMJM  platem  on    sum   vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJC  platecm on    sum   vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
XMA0  tail  vbp   vdd   vdd   sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA, the reference itself
XMA1  diodea sum  tail  tail  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ inverting input, gate near ground
XMA2  diodeb vss  tail  tail  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ reference input at ground
XMA3  diodea diodea vss vss   sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ low density keeps the pair out of triode
XMA4  diodeb diodeb vss vss   sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA5  cmc   diodeb vss  vss   sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 4 x mirror, slews C_I at turn-on
XMA6  mirror diodea vss vss   sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMA7  mirror mirror vdd vdd   sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA8  cmc   mirror vdd  vdd   sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sources the output

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
XW1   sum   vss   cparasitic c=5f
XW2   cmc   vss   cparasitic c=10f

.ends atalf_cmfb
