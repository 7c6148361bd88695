* =============================================================================
* atalf_opamp.spice : switched folded two-stage op-amp
* =============================================================================

.subckt atalf_opamp inp inn outp outn cmc on onb vbp vbn vbc vdd vss

* -----------------------------------------------------------------------------
* Local switch drive
* -----------------------------------------------------------------------------
* Every switch below follows on by about 0.9 ns at tt (1.3 ns at slow_cold).
* The CMFB samples the outputs on on and onb directly, so they must not move
* while its switches change. A longer delay costs charge on C_c: the CMFB's
* C_CM plate steps about 1 ns after on, and until the outputs come down cmc
* dips and the loads charge V1.
XRD      onb      delay    vss           rppd w=0.5u l=12.7u b=0 $ about 7 kOhm
XCD      delay    vss      cap_cmim w=5.8u l=5.8u              $ 50 fF, 0.35 ns with XRD
XMI1     onlate   delay    vdd      vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2     onlate   delay    vss      vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3     onblate  onlate   vdd      vdd  sg13_lv_pmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ drives about 150 fF of switch gates
XMI4     onblate  onlate   vss      vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMI5     onlate2  onblate  vdd      vdd  sg13_lv_pmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ drives the ground switches
XMI6     onlate2  onblate  vss      vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Early tail drive, straight from onb
XMI7     onearly  onb      vdd      vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI8     onearly  onb      vss      vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI9     onbearly onearly  vdd      vdd  sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the early switch and ground device
XMI10    onbearly onearly  vss      vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* -----------------------------------------------------------------------------
* Input pair and tail
* -----------------------------------------------------------------------------
* The pair's well sits at VDD. The body effect lifts the tail by about 0.1 V
* at fast_hot, which leaves the folding node room above the sinks.
XMTAILSW tailsw   onblate  vdd      vdd  sg13_lv_pmos w=16u  l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 130 uA at under 15 mV
XMTAIL   tail     vbp      tailsw   vdd  sg13_lv_pmos w=60u  l=2u    ng=15 as=12p ad=12p ps=70u pd=70u $ 15 units of 4u/2u

* The tail is held at ground while off, so the pair cannot charge the folding
* node from it. At turn-on it must be full before the sinks switch: whatever
* the tail takes after that comes out of V1 through the cascodes and stays on
* C_c. The early switch and the early ground device therefore follow onb
* directly, so the tail source fills the tail ahead of the sinks, about 1 ns
* at slow_cold and less where the current is larger. Both ground devices must
* be on to ground the tail, so at turn-off it is still grounded at the late
* edge together with the sinks.
XMTAILSWEARLY tailsw onbearly vdd   vdd  sg13_lv_pmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ carries the tail alone until onblate
XMTAILGND tail    onblate  tailground vss sg13_lv_nmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTAILGNDEARLY tailground onbearly vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMINP    foldp    inp      tail     vdd  sg13_lv_pmos w=64u  l=0.5u  ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ weak inversion, area for 1/f noise
XMINN    foldn    inn      tail     vdd  sg13_lv_pmos w=64u  l=0.5u  ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

* -----------------------------------------------------------------------------
* Folding sinks and cascodes
* -----------------------------------------------------------------------------
* The sinks mirror a local diode at about 3 uA a square, below the
* reference's density, which keeps the folding node low at fast_hot. A lower
* VDSAT would raise their gm and n_f further. The diode is fed from two tail
* units and sits under a cascode, so the fold current of 2 units tracks the
* pair over the corners. Its fingers match the sinks' fingers.
XMSINKSRC vbnloc  vbp      vdd      vdd  sg13_lv_pmos w=8u   l=2u    ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ two tail units
XMSINKTOP vbnloc  casc     sinkrefd vss  sg13_lv_nmos w=27u  l=0.5u  ng=3 as=6.48p ad=6.48p ps=37.44u pd=37.44u $ the diode then sits at the sinks' VDS
XMSINKREF sinkrefd vbnloc  sinkref  vss  sg13_lv_nmos w=9.2u l=1.4u  ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u $ long, for 1/f noise
XMSINKREFSW sinkref vdd    vss      vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the sink switch at its density
XMSINKP  foldp    vbnloc   sinkp    vss  sg13_lv_nmos w=36.8u l=1.4u ng=8 as=8.372p ad=6.992p ps=49.64u pd=39.84u $ 4 x the diode, 9.5 tail units
XMSINKN  foldn    vbnloc   sinkn    vss  sg13_lv_nmos w=36.8u l=1.4u ng=8 as=8.372p ad=6.992p ps=49.64u pd=39.84u
XMSINKSWP sinkp   onlate2  vss      vss  sg13_lv_nmos w=14u  l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
XMSINKSWN sinkn   onlate2  vss      vss  sg13_lv_nmos w=14u  l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* Cut sources rise to about vbnloc less VT while off (0.22 V at slow_cold,
* 0.37 V at fast_hot), and at turn-on their fall pulls vbnloc down through the
* sinks' gate capacitance by up to 120 mV, which the diode restores only over
* 10 ns. In weak inversion that leaves the sinks a few percent of their
* current, the pair fills the folding nodes and the loads charge V1. The kick
* capacitor lifts vbnloc by about as much at the same edge. Its kick follows
* VDD and the dip does not, so it is sized between the corners: too large at
* slow_cold and too small at fast_hot, where a few tens of mV either way
* decide the turn-on.
XMI11    sinkkick onblate  vdd      vdd  sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ in step with onlate2
XMI12    sinkkick onblate  vss      vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCSINKKICK vbnloc sinkkick cap_cmim w=5.8u l=5.8u              $ 50 fF
XMCASP   firstp   casc     foldp    vss  sg13_lv_nmos w=30u  l=0.5u  ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u $ weak inversion, small VDSAT and gate area
XMCASN   firstn   casc     foldn    vss  sg13_lv_nmos w=30u  l=0.5u  ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u

* -----------------------------------------------------------------------------
* Cascode gate replica
* -----------------------------------------------------------------------------
* The replica sink has more width than its current needs, so it runs in
* triode at a fraction of its VDSAT, and the narrow replica cascode adds the
* rest. The folding node then sits 60 to 90 mV above the sinks' VDSAT over the
* corners, which is as high as the pair's own margin at fast_hot allows. The
* branch stays on while the op-amp is off, so casc needs no time at turn-on.
XMREPSRC casc     vbp      vdd      vdd  sg13_lv_pmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 uA
XMREPCAS casc     casc     repfold  vss  sg13_lv_nmos w=0.5u l=0.5u    as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets the folding node level
XMREPSNK repfold  vbnloc   repsink  vss  sg13_lv_nmos w=6.4u l=1.4u    as=2.176p ad=2.176p ps=13.48u pd=13.48u $ triode at the replica current
XMREPSW  repsink  vdd      vss      vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the sink switch at its current
XCCASC   casc     vss      cap_cmim w=18.3u l=18.3u            $ 0.5 pF against the cascodes' kick

* -----------------------------------------------------------------------------
* First-stage loads
* -----------------------------------------------------------------------------
XMLOADP  firstp   vbp      loadp    vdd  sg13_lv_pmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half a unit in strong inversion
XMLOADN  firstn   vbp      loadn    vdd  sg13_lv_pmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCTRLP  firstp   cmc      loadp    vdd  sg13_lv_pmos w=16u  l=2u    ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ the rest of the fold current, gate from the CMFB
XMCTRLN  firstn   cmc      loadn    vdd  sg13_lv_pmos w=16u  l=2u    ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMLOADSWP loadp   onblate  vdd      vdd  sg13_lv_pmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMLOADSWN loadn   onblate  vdd      vdd  sg13_lv_pmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* -----------------------------------------------------------------------------
* Second stage
* -----------------------------------------------------------------------------
XMDRVP   outp     firstp   drivep   vss  sg13_lv_nmos w=5u   l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ VGS above fold and cascode at fast_hot
XMDRVN   outn     firstn   driven   vss  sg13_lv_nmos w=5u   l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMDRVSWP drivep   onlate2  vss      vss  sg13_lv_nmos w=24u  l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMDRVSWN driven   onlate2  vss      vss  sg13_lv_nmos w=24u  l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMSRCP   outp     vbp      srcp     vdd  sg13_lv_pmos w=38u  l=1u    ng=4 as=10.07p ad=7.22p ps=59.12u pd=39.52u $ 19 x the reference
XMSRCN   outn     vbp      srcn     vdd  sg13_lv_pmos w=38u  l=1u    ng=4 as=10.07p ad=7.22p ps=59.12u pd=39.52u
XMSRCSWP srcp     onblate  vdd      vdd  sg13_lv_pmos w=20u  l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ keeps the vbp gate charged while off
XMSRCSWN srcn     onblate  vdd      vdd  sg13_lv_pmos w=20u  l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* The CMFB takes the output level at turn-on as its VDD reference, so the
* pull-ups must hold VDD against the kick the X switches give through C_F.
XMPULLP  outp     pullup   vdd      vdd  sg13_lv_pmos w=32u  l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ low on-resistance
XMPULLN  outn     pullup   vdd      vdd  sg13_lv_pmos w=32u  l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* Skewed inverter: releases the pull-ups at once at turn-on, but pulls them in
* about 1 ns late at turn-off, after the second stage has let go.
XMPULLI1 pullup   onblate  vdd      vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPULLI2 pullup   onblate  vss      vss  sg13_lv_nmos w=0.3u l=1u    as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak on purpose

* -----------------------------------------------------------------------------
* Compensation
* -----------------------------------------------------------------------------
* No switch: V1 floats while off and follows the output to VDD through C_c.
XCCP     millerp  outp     cap_cmim w=28.3u l=28.3u            $ 1.2 pF
XCCN     millern  outn     cap_cmim w=28.3u l=28.3u
* R_z is rppd of the bias resistor's width, so it tracks 1/gm2 of the
* constant-gm reference. The zero sits just under the second pole: a larger
* R_z lifts the crossover further but leaves a slow doublet in the settling.
XRZP     millerp  firstp   vss           rppd w=1u l=12.6u b=0 $ about 3.3 kOhm
XRZN     millern  firstn   vss           rppd w=1u l=12.6u b=0


.ends atalf_opamp
