* =============================================================================
* atalf_scnet.spice : capacitors and switches of both integrators
* =============================================================================
* Transfer function and C_DC charge balance as in Analog Circuit Design (1999),
* "1V switched-capacitor filters", eq. 2 to 4. Top plates (PLUS) face the
* virtual grounds and switched plates, bottom plates face driven nets.

.subckt atalf_scnet vinp vinn x1p x1n o1p o1n x2p x2n o2p o2n
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* -----------------------------------------------------------------------------
* Integrator 1 ground switches (phase 2)
* -----------------------------------------------------------------------------
* W=4u gives 0.22 kohm at slow_cold, 0.32 ns with C_IN and its C_DC; channel
* charge about 2 fC, common mode. W=6u on C_d keeps the same time constant.
XMGINP  rin_p   p2    vss   vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMGINN  rin_n   p2    vss   vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMGFBP  rfb_p   p2    vss   vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMGFBN  rfb_n   p2    vss   vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMGDP   rd_p    p2    vss   vss  sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMGDN   rd_n    p2    vss   vss  sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* -----------------------------------------------------------------------------
* Integrator 1 X switches (phase 1)
* -----------------------------------------------------------------------------
* Same widths as the ground switches. X sits near 0 V at the end of the
* phase and at most +0.3 V at turn-on, where the resistance is 4 times larger.
* C_FB crosses to the same-sign input so that the loop is negative.
XMXINP  rin_p   p1    x1n   vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMXINN  rin_n   p1    x1p   vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMXFBP  rfb_p   p1    x1p   vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMXFBN  rfb_n   p1    x1n   vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMXDP   rd_p    p1    x1n   vss  sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMXDN   rd_n    p1    x1p   vss  sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* -----------------------------------------------------------------------------
* Integrator 2 switches
* -----------------------------------------------------------------------------
XMG12P  r12_p   p1    vss   vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ 0.32 ns with C_12 and its C_DC
XMG12N  r12_n   p1    vss   vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ 0.32 ns with C_12 and its C_DC
XMX12P  r12_p   p2    x2n   vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ as the ground switch
XMX12N  r12_n   p2    x2p   vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ as the ground switch

* -----------------------------------------------------------------------------
* C_DC plate timing latch
* -----------------------------------------------------------------------------
* Every C_DC plate must move only while its switched plate is tied to a
* virtual ground or to vss. A plate driven from one phase alone also moves
* when the phase ends and the switched plate floats, which pulls the off
* op-amp's output and its floating X node below ground. The NOR latch is set
* by p1 and reset by p2, so hold is high from p1 rising to p2 rising and holdb
* from p2 rising to p1 rising. The raw phases move the plates just after the
* X switches close and before the op-amp turns on from the delayed phase, so
* X is near its turn-on level when the op-amp starts.
XMPHA1  holdm1  p2    vdd    vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ series pair, drives 24 um of inverter gates
XMPHA2  hold    holdb holdm1 vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ series pair, drives 24 um of inverter gates
XMNHA1  hold    p2    vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ one device pulls down, so 1u matches the pair
XMNHA2  hold    holdb vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ latch feedback
XMPHB1  holdm2  p1    vdd    vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ as the other gate, 30 um of gates on holdb
XMPHB2  holdb   hold  holdm2 vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ as the other gate
XMNHB1  holdb   p1    vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ as the other gate
XMNHB2  holdb   hold  vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ as the other gate

* -----------------------------------------------------------------------------
* C_DC plate inverters
* -----------------------------------------------------------------------------
* PMOS 4u and NMOS 2u give 0.3 ns on 0.5 pF at slow_cold, and 6u and 3u the
* same on the 0.75 pF C_DC of C_d. Plates rest at the rails, which the charge
* balance needs.

* C_IN and C_FB: vdd in phase 2, vss in phase 1
XMPDCINP dcin_p hold  vdd   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMNDCINP dcin_p hold  vss   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMPDCINN dcin_n hold  vdd   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMNDCINN dcin_n hold  vss   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMPDCFBP dcfb_p hold  vdd   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMNDCFBP dcfb_p hold  vss   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMPDCFBN dcfb_n hold  vdd   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMNDCFBN dcfb_n hold  vss   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* C_d and C_12: vdd in phase 1, vss in phase 2
XMPDCDP  dcd_p  holdb vdd   vdd  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNDCDP  dcd_p  holdb vss   vss  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMPDCDN  dcd_n  holdb vdd   vdd  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNDCDN  dcd_n  holdb vss   vss  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMPDC12P dc12_p holdb vdd   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMNDC12P dc12_p holdb vss   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMPDC12N dc12_n holdb vdd   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMNDC12N dc12_n holdb vss   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* -----------------------------------------------------------------------------
* Capacitor array
* -----------------------------------------------------------------------------
* ---- capacitors: typed by atalf_scnet_design.py from here ----
XCINP1     rin_p   vinp    cap_cmim w=12.9u l=12.9u
XCINP2     rin_p   vinp    cap_cmim w=12.9u l=12.9u
XCINP3     rin_p   vinp    cap_cmim w=12.9u l=12.9u
XCINP4     rin_p   vinp    cap_cmim w=12.9u l=12.9u
XCINN1     rin_n   vinn    cap_cmim w=12.9u l=12.9u
XCINN2     rin_n   vinn    cap_cmim w=12.9u l=12.9u
XCINN3     rin_n   vinn    cap_cmim w=12.9u l=12.9u
XCINN4     rin_n   vinn    cap_cmim w=12.9u l=12.9u
XCDCINP1   rin_p   dcin_p  cap_cmim w=12.9u l=12.9u
XCDCINP2   rin_p   dcin_p  cap_cmim w=12.9u l=12.9u
XCDCINN1   rin_n   dcin_n  cap_cmim w=12.9u l=12.9u
XCDCINN2   rin_n   dcin_n  cap_cmim w=12.9u l=12.9u
XCFBP1     rfb_p   o2p     cap_cmim w=12.9u l=12.9u
XCFBP2     rfb_p   o2p     cap_cmim w=12.9u l=12.9u
XCFBP3     rfb_p   o2p     cap_cmim w=12.9u l=12.9u
XCFBP4     rfb_p   o2p     cap_cmim w=12.9u l=12.9u
XCFBN1     rfb_n   o2n     cap_cmim w=12.9u l=12.9u
XCFBN2     rfb_n   o2n     cap_cmim w=12.9u l=12.9u
XCFBN3     rfb_n   o2n     cap_cmim w=12.9u l=12.9u
XCFBN4     rfb_n   o2n     cap_cmim w=12.9u l=12.9u
XCDCFBP1   rfb_p   dcfb_p  cap_cmim w=12.9u l=12.9u
XCDCFBP2   rfb_p   dcfb_p  cap_cmim w=12.9u l=12.9u
XCDCFBN1   rfb_n   dcfb_n  cap_cmim w=12.9u l=12.9u
XCDCFBN2   rfb_n   dcfb_n  cap_cmim w=12.9u l=12.9u
XCDP1      rd_p    o1p     cap_cmim w=12.9u l=12.9u
XCDP2      rd_p    o1p     cap_cmim w=12.9u l=12.9u
XCDP3      rd_p    o1p     cap_cmim w=12.9u l=12.9u
XCDP4      rd_p    o1p     cap_cmim w=12.9u l=12.9u
XCDP5      rd_p    o1p     cap_cmim w=12.9u l=12.9u
XCDP6      rd_p    o1p     cap_cmim w=12.9u l=12.9u
XCDN1      rd_n    o1n     cap_cmim w=12.9u l=12.9u
XCDN2      rd_n    o1n     cap_cmim w=12.9u l=12.9u
XCDN3      rd_n    o1n     cap_cmim w=12.9u l=12.9u
XCDN4      rd_n    o1n     cap_cmim w=12.9u l=12.9u
XCDN5      rd_n    o1n     cap_cmim w=12.9u l=12.9u
XCDN6      rd_n    o1n     cap_cmim w=12.9u l=12.9u
XCDCDP1    rd_p    dcd_p   cap_cmim w=12.9u l=12.9u
XCDCDP2    rd_p    dcd_p   cap_cmim w=12.9u l=12.9u
XCDCDP3    rd_p    dcd_p   cap_cmim w=12.9u l=12.9u
XCDCDN1    rd_n    dcd_n   cap_cmim w=12.9u l=12.9u
XCDCDN2    rd_n    dcd_n   cap_cmim w=12.9u l=12.9u
XCDCDN3    rd_n    dcd_n   cap_cmim w=12.9u l=12.9u
XCF1P1     x1n     o1p     cap_cmim w=12.9u l=12.9u
XCF1P2     x1n     o1p     cap_cmim w=12.9u l=12.9u
XCF1P3     x1n     o1p     cap_cmim w=12.9u l=12.9u
XCF1P4     x1n     o1p     cap_cmim w=12.9u l=12.9u
XCF1P5     x1n     o1p     cap_cmim w=12.9u l=12.9u
XCF1P6     x1n     o1p     cap_cmim w=12.9u l=12.9u
XCF1P7     x1n     o1p     cap_cmim w=12.9u l=12.9u
XCF1P8     x1n     o1p     cap_cmim w=12.9u l=12.9u
XCF1PT     x1n     o1p     cap_cmim w=5.95u l=5.95u
XCF1N1     x1p     o1n     cap_cmim w=12.9u l=12.9u
XCF1N2     x1p     o1n     cap_cmim w=12.9u l=12.9u
XCF1N3     x1p     o1n     cap_cmim w=12.9u l=12.9u
XCF1N4     x1p     o1n     cap_cmim w=12.9u l=12.9u
XCF1N5     x1p     o1n     cap_cmim w=12.9u l=12.9u
XCF1N6     x1p     o1n     cap_cmim w=12.9u l=12.9u
XCF1N7     x1p     o1n     cap_cmim w=12.9u l=12.9u
XCF1N8     x1p     o1n     cap_cmim w=12.9u l=12.9u
XCF1NT     x1p     o1n     cap_cmim w=5.95u l=5.95u
XC12P1     r12_p   o1p     cap_cmim w=12.9u l=12.9u
XC12P2     r12_p   o1p     cap_cmim w=12.9u l=12.9u
XC12P3     r12_p   o1p     cap_cmim w=12.9u l=12.9u
XC12P4     r12_p   o1p     cap_cmim w=12.9u l=12.9u
XC12N1     r12_n   o1n     cap_cmim w=12.9u l=12.9u
XC12N2     r12_n   o1n     cap_cmim w=12.9u l=12.9u
XC12N3     r12_n   o1n     cap_cmim w=12.9u l=12.9u
XC12N4     r12_n   o1n     cap_cmim w=12.9u l=12.9u
XCDC12P1   r12_p   dc12_p  cap_cmim w=12.9u l=12.9u
XCDC12P2   r12_p   dc12_p  cap_cmim w=12.9u l=12.9u
XCDC12N1   r12_n   dc12_n  cap_cmim w=12.9u l=12.9u
XCDC12N2   r12_n   dc12_n  cap_cmim w=12.9u l=12.9u
XCF2P1     x2n     o2p     cap_cmim w=12.9u l=12.9u
XCF2P2     x2n     o2p     cap_cmim w=12.9u l=12.9u
XCF2P3     x2n     o2p     cap_cmim w=12.9u l=12.9u
XCF2P4     x2n     o2p     cap_cmim w=12.9u l=12.9u
XCF2P5     x2n     o2p     cap_cmim w=12.9u l=12.9u
XCF2P6     x2n     o2p     cap_cmim w=12.9u l=12.9u
XCF2P7     x2n     o2p     cap_cmim w=12.9u l=12.9u
XCF2P8     x2n     o2p     cap_cmim w=12.9u l=12.9u
XCF2P9     x2n     o2p     cap_cmim w=12.9u l=12.9u
XCF2PT     x2n     o2p     cap_cmim w=11.875u l=11.875u
XCF2N1     x2p     o2n     cap_cmim w=12.9u l=12.9u
XCF2N2     x2p     o2n     cap_cmim w=12.9u l=12.9u
XCF2N3     x2p     o2n     cap_cmim w=12.9u l=12.9u
XCF2N4     x2p     o2n     cap_cmim w=12.9u l=12.9u
XCF2N5     x2p     o2n     cap_cmim w=12.9u l=12.9u
XCF2N6     x2p     o2n     cap_cmim w=12.9u l=12.9u
XCF2N7     x2p     o2n     cap_cmim w=12.9u l=12.9u
XCF2N8     x2p     o2n     cap_cmim w=12.9u l=12.9u
XCF2N9     x2p     o2n     cap_cmim w=12.9u l=12.9u
XCF2NT     x2p     o2n     cap_cmim w=11.875u l=11.875u
* ---- capacitors: typed by atalf_scnet_design.py up to here ----

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* The o nets carry the array routing and every bottom plate on them.
XWO1P  o1p     vss  cparasitic c=120f
XWO1N  o1n     vss  cparasitic c=120f
XWO2P  o2p     vss  cparasitic c=120f
XWO2N  o2n     vss  cparasitic c=120f
XWX1P  x1p     vss  cparasitic c=15f
XWX1N  x1n     vss  cparasitic c=15f
XWX2P  x2p     vss  cparasitic c=15f
XWX2N  x2n     vss  cparasitic c=15f
XWINP  vinp    vss  cparasitic c=40f
XWINN  vinn    vss  cparasitic c=40f
XWRINP rin_p   vss  cparasitic c=10f
XWRINN rin_n   vss  cparasitic c=10f
XWRFBP rfb_p   vss  cparasitic c=10f
XWRFBN rfb_n   vss  cparasitic c=10f
XWRDP  rd_p    vss  cparasitic c=10f
XWRDN  rd_n    vss  cparasitic c=10f
XWR12P r12_p   vss  cparasitic c=10f
XWR12N r12_n   vss  cparasitic c=10f
XWDINP dcin_p  vss  cparasitic c=10f
XWDINN dcin_n  vss  cparasitic c=10f
XWDFBP dcfb_p  vss  cparasitic c=10f
XWDFBN dcfb_n  vss  cparasitic c=10f
XWDDP  dcd_p   vss  cparasitic c=10f
XWDDN  dcd_n   vss  cparasitic c=10f
XWD12P dc12_p  vss  cparasitic c=10f
XWD12N dc12_n  vss  cparasitic c=10f
XWHOLD hold    vss  cparasitic c=10f
XWHOLB holdb   vss  cparasitic c=10f

.ends atalf_scnet
