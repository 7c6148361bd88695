* =============================================================================
* atalf_opamp.spice : switched folded two-stage op-amp
* =============================================================================

.subckt atalf_opamp inp inn outp outn cmc on onb vbp vbn vbc vdd vss

* -----------------------------------------------------------------------------
* Local switch drive
* -----------------------------------------------------------------------------
* Every switch below follows onb about 0.7 ns late. The CMFB samples the
* outputs on on and onb directly, so they must not move while its switches
* change.
XRD   onb   delay vss   rppd w=0.5u l=38u b=0 $ about 20 kOhm
XCD   delay vss   cap_cmim w=5.8u l=5.8u     $ 50 fF, 1 ns with XRD
XMI1  onlate  delay vdd  vdd   sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2  onlate  delay vss  vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3  onblate onlate vdd vdd   sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ drives about 130 fF of switch gates
XMI4  onblate onlate vss vss   sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* -----------------------------------------------------------------------------
* Input pair and tail
* -----------------------------------------------------------------------------
XMTS  tsw   onblate vdd  vdd   sg13_lv_pmos w=8u  l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 50 uA at under 20 mV
XMT   tail  vbp   tsw   vdd   sg13_lv_pmos w=10u l=1u    ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 5 x 10 uA reference
XM1   foldp inp   tail  tail  sg13_lv_pmos w=32u l=0.5u  ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ weak inversion, VSG 0.5 V at slow_cold
XM2   foldn inn   tail  tail  sg13_lv_pmos w=32u l=0.5u  ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ matches XM1

* -----------------------------------------------------------------------------
* Folding sinks and cascodes
* -----------------------------------------------------------------------------
XM3   foldp vbn   vss   vss   sg13_lv_nmos w=4.5u l=1u as=1.53p ad=1.53p ps=9.68u pd=9.68u $ 25 uA pair plus 20 uA fold
XM4   foldn vbn   vss   vss   sg13_lv_nmos w=4.5u l=1u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XM5   firstp vbc  foldp vss   sg13_lv_nmos w=2.5u l=1u  as=0.85p ad=0.85p ps=5.68u pd=5.68u $ folding node near 0.2 V, pair out of triode
XM6   firstn vbc  foldn vss   sg13_lv_nmos w=2.5u l=1u  as=0.85p ad=0.85p ps=5.68u pd=5.68u

* -----------------------------------------------------------------------------
* First-stage loads
* -----------------------------------------------------------------------------
XM7   firstp vbp  loadp vdd   sg13_lv_pmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fixed 10 uA halves the CM gain
XM8   firstn vbp  loadn vdd   sg13_lv_pmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM21  firstp cmc  loadp vdd   sg13_lv_pmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 10 uA, gate from the CMFB
XM22  firstn cmc  loadn vdd   sg13_lv_pmos w=2u  l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9   loadp onblate vdd  vdd   sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ off with the tail
XM10  loadn onblate vdd  vdd   sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* -----------------------------------------------------------------------------
* Second stage
* -----------------------------------------------------------------------------
XM11  outp  firstp vss  vss   sg13_lv_nmos w=10u l=0.25u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ VGS above the cascode's need at fast_hot
XM12  outn  firstn vss  vss   sg13_lv_nmos w=10u l=0.25u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM13  outp  vbp   srcp  vdd   sg13_lv_pmos w=34u l=1u    ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u $ 17 x 10 uA reference
XM14  outn  vbp   srcn  vdd   sg13_lv_pmos w=34u l=1u    ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u
XM15  srcp  onblate vdd  vdd   sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ keeps the vbp gate charged while off
XM16  srcn  onblate vdd  vdd   sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* The CMFB takes the output level at turn-on as its VDD reference, so the
* pull-ups must hold VDD against the kick the X switches give through C_F.
XM17  outp  pullup vdd  vdd   sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ low on-resistance
XM18  outn  pullup vdd  vdd   sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* Skewed inverter: releases the pull-ups at once at turn-on, but pulls them in
* about 1 ns late at turn-off, after the second stage has let go.
XM23  pullup onblate vdd  vdd   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM24  pullup onblate vss  vss   sg13_lv_nmos w=0.3u l=1u    as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak on purpose

* -----------------------------------------------------------------------------
* Compensation
* -----------------------------------------------------------------------------
XCCP  outp  ccp   cap_cmim w=18u l=18u          $ 0.49 pF, GBW about 110 MHz
XCCN  outn  ccn   cap_cmim w=18u l=18u
XRZP  ccp   czp   vss   rppd w=1u l=0.5u b=0   $ kept small, a larger zero resistor rings near 250 MHz
XRZN  ccn   czn   vss   rppd w=1u l=0.5u b=0
XM19  foldp onlate czp   vss   sg13_lv_nmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ opens while off, so C_c keeps its charge
XM20  foldn onlate czn   vss   sg13_lv_nmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
XW1   tail   vss  cparasitic c=10f
XW2   foldp  vss  cparasitic c=8f
XW3   foldn  vss  cparasitic c=8f
XW4   firstp vss  cparasitic c=8f
XW5   firstn vss  cparasitic c=8f
XW6   outp   vss  cparasitic c=15f
XW7   outn   vss  cparasitic c=15f

.ends atalf_opamp
