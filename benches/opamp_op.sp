ATALF op-amp operating point at the end of an on phase
* =============================================================================
* opamp_op.sp : switch overdrive, headroom, gain and currents of A1
* =============================================================================

.include circuits/atalf_amp.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* Four ordinary cycles. The run stops 1.5 ns before phi1 falls in the fourth,
* where the device figures are read; the stretched phases are never reached.
.param ncyc    = 4
.param tlong1  = 10u
.param tlong2  = 10u
.csparam vdd   = {vdd}

* -----------------------------------------------------------------------------
* Stimulus cells
* -----------------------------------------------------------------------------
* One phase signal: ordinary pulses, then the stretched one, 100 ohm source.
.subckt phase out vss params: lead=0 long=0 base=0 swing=1
Vbase  n1  vss  {base}
Vnorm  n2  n1   PULSE(0 {swing} {lead} 1n 1n 57.5n 125n {ncyc})
Vlong  n3  n2   PULSE(0 {swing} {long} 1n 1n 248n 10u 1)
Rsrc   out n3   100
.ends phase

* RTZ signal from an upstream stage: vdd outside its valid window, 500 ohm.
* The last ordinary window, or the stretched one, carries the step.
.subckt rtz out vss params: lead=0 width=57.5n step=0 slead=0 swidth=57.5n
Vbase  n1  vss  {vdd}
Vnorm  n2  n1   PULSE(0 {-vdd/2} {lead} 2n 2n {width} 125n {ncyc})
Vstep  n3  n2   PULSE(0 {slead<0 ? step-vdd/2 : step} {abs(slead)} 2n 2n {swidth} 10u 1)
Rsrc   out n3   500
.ends rtz

* -----------------------------------------------------------------------------
* Supply, bias and clocks
* -----------------------------------------------------------------------------
Vdd    vdd  0  {vdd}

* the IP's own bias, so that the currents follow the corner
Xbias  vdd  vbp  vbn  vbc  vdd  0  atalf_bias
.nodeset v(vbp)={vdd - 0.5} v(vbn)=0.45

* raw phases, delayed phases, C_DC plate drives
Xp1    p1    0  phase lead=1.5n  long={tlong1+0.5n}
Xp2    p2    0  phase lead=64n   long={tlong2+0.5n}
Xp1d   p1d   0  phase lead=2.5n  long={tlong1+1.5n}
Xp1db  p1db  0  phase lead=2.5n  long={tlong1+1.5n} base={vdd} swing={-vdd}
Xdc1   dc1   0  phase lead=3n    long={tlong1+2n}
Xdc1b  dc1b  0  phase lead=3n    long={tlong1+2n}   base={vdd} swing={-vdd}
Xdc2b  dc2b  0  phase lead=65.5n long={tlong2+2n}   base={vdd} swing={-vdd}

* -----------------------------------------------------------------------------
* A1 position: lossy integrator, on in phase 1
* -----------------------------------------------------------------------------
* the two leaves of atalf_amp on their own supplies, to split the currents
Xop    x1p x1n o1p o1n cmc p1d p1db vbp vbn vbc vddo 0 atalf_opamp
Xcm    o1p o1n cmc p1d p1db vbp vddc 0 atalf_cmfb
Vddo   vddo  0  {vdd}
Vddc   vddc  0  {vdd}

* input and A2 output stand-ins at zero signal
Xvinp  vinp  0  rtz lead=65.5n
Xvinn  vinn  0  rtz lead=65.5n
Xo2p   o2sp  0  rtz lead=65.5n
Xo2n   o2sn  0  rtz lead=65.5n

XF1P   o1p   x1n   cap_cmim w=36.15u l=36.15u
XF1N   o1n   x1p   cap_cmim w=36.15u l=36.15u
XDP    o1p   dp    cap_cmim w=31.2u  l=31.2u
XDN    o1n   dn    cap_cmim w=31.2u  l=31.2u
XDDP   dc1   dp    cap_cmim w=22.06u l=22.06u
XDDN   dc1   dn    cap_cmim w=22.06u l=22.06u
XSDXP  dp    p1    x1n  0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSDXN  dn    p1    x1p  0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSDGP  dp    p2    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSDGN  dn    p2    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XINP   vinp  ip    cap_cmim w=25.82u l=25.82u
XINN   vinn  in    cap_cmim w=25.82u l=25.82u
XIDP   dc1b  ip    cap_cmim w=18.26u l=18.26u
XIDN   dc1b  in    cap_cmim w=18.26u l=18.26u
XSIXP  ip    p1    x1n  0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSIXN  in    p1    x1p  0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSIGP  ip    p2    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSIGN  in    p2    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* C_FB crosses over for negative feedback
XFBP   o2sp  fp    cap_cmim w=25.82u l=25.82u
XFBN   o2sn  fn    cap_cmim w=25.82u l=25.82u
XFDP   dc1b  fp    cap_cmim w=18.26u l=18.26u
XFDN   dc1b  fn    cap_cmim w=18.26u l=18.26u
XSFXP  fp    p1    x1p  0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSFXN  fn    p1    x1n  0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSFGP  fp    p2    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSFGN  fn    p2    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* C_12 load, A2's virtual ground taken as ground
X12P   o1p   cp    cap_cmim w=25.82u l=25.82u
X12N   o1n   cn    cap_cmim w=25.82u l=25.82u
X1DP   dc2b  cp    cap_cmim w=18.26u l=18.26u
X1DN   dc2b  cn    cap_cmim w=18.26u l=18.26u
XS1GP  cp    p1    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1GN  cn    p1    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1XP  cp    p2    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1XN  cn    p2    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XW1P   x1p   0  cparasitic c=20f
XW1N   x1n   0  cparasitic c=20f
XW2P   o1p   0  cparasitic c=60f
XW2N   o1n   0  cparasitic c=60f

.save v(o1p) v(o1n) i(vddo) i(vddc)

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
* DC gain is worked out from the small-signal parameters of the final time
* point: gm1 over the first-stage output conductance (loads plus the cascoded
* folding node) times gm2 over the second-stage output conductance.
.control
tran 50p 433n
* switches that conduct in the on phase
let vov0  = @n.xop.xmts.nsg13_lv_pmos[vgt]
let vov1  = @n.xop.xm9.nsg13_lv_pmos[vgt]
let vov2  = @n.xop.xm10.nsg13_lv_pmos[vgt]
let vov3  = @n.xop.xm15.nsg13_lv_pmos[vgt]
let vov4  = @n.xop.xm16.nsg13_lv_pmos[vgt]
let vov5  = @n.xcm.xmlp.nsg13_lv_pmos[vgt]
let vov6  = @n.xop.xm19.nsg13_lv_nmos[vgt]
let vov7  = @n.xop.xm20.nsg13_lv_nmos[vgt]
let vov8  = @n.xcm.xmjp.nsg13_lv_nmos[vgt]
let vov9  = @n.xcm.xmjm.nsg13_lv_nmos[vgt]
let vov10 = @n.xcm.xmjc.nsg13_lv_nmos[vgt]
compose vov values $&vov0 $&vov1 $&vov2 $&vov3 $&vov4 $&vov5 $&vov6 $&vov7 $&vov8 $&vov9 $&vov10
let sw_vov_min_mv = 1e3*vecmin(vov)

let pair_margin_mv = 1e3*(abs(@n.xop.xm1.nsg13_lv_pmos[vds]) - @n.xop.xm1.nsg13_lv_pmos[vdss])
let vgs2_mv = 1e3*@n.xop.xm11.nsg13_lv_nmos[vgs]

let gfold = @n.xop.xm1.nsg13_lv_pmos[gds] + @n.xop.xm3.nsg13_lv_nmos[gds]
let gcasc = @n.xop.xm5.nsg13_lv_nmos[gm] + @n.xop.xm5.nsg13_lv_nmos[gmb]
let gload = @n.xop.xm7.nsg13_lv_pmos[gds] + @n.xop.xm21.nsg13_lv_pmos[gds]
let g1    = gload + @n.xop.xm5.nsg13_lv_nmos[gds]*gfold/gcasc
let g2    = @n.xop.xm11.nsg13_lv_nmos[gds] + @n.xop.xm13.nsg13_lv_pmos[gds]
let gain  = @n.xop.xm1.nsg13_lv_pmos[gm]/g1*@n.xop.xm11.nsg13_lv_nmos[gm]/g2
let dc_gain_db = db(gain)

print sw_vov_min_mv pair_margin_mv vgs2_mv dc_gain_db

linearize i(vddo) i(vddc)
let dt    = time[1] - time[0]
let index = vector(length(time))
let on    = (index ge floor(423e-9/dt))*(index le floor(433e-9/dt))
let off   = (index ge floor(360e-9/dt))*(index le floor(370e-9/dt))
let ion_ua   = -1e6*mean(i(vddo)*on)/mean(on)
let ioff_ua  = -1e6*mean(i(vddo)*off)/mean(off)
let cmfb_ua  = -1e6*mean(i(vddc)*on)/mean(on)
print ion_ua ioff_ua cmfb_ua
.endc

.end
