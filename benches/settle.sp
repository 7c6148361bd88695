ATALF op-amp turn-on and settling in both integrator positions
* =============================================================================
* settle.sp : turn-on and 0.1% settling of A1 and A2
* =============================================================================

.include circuits/atalf_amp.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* Six ordinary cycles, then phase 1 and phase 2 stretched to 250 ns each.
.param ncyc    = 6
.param tlong1  = {1n + ncyc*125n}
.param tlong2  = {tlong1 + 253n}
.param tend    = {tlong2 + 252n}
.param dstep1  = 0.4275
.param dstep2  = 0.625
.csparam vdd   = {vdd}
.csparam tlong1 = {tlong1}
.csparam tlong2 = {tlong2}
.csparam tend   = {tend}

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
Xp2d   p2d   0  phase lead=65n   long={tlong2+1.5n}
Xp2db  p2db  0  phase lead=65n   long={tlong2+1.5n} base={vdd} swing={-vdd}
Xdc1   dc1   0  phase lead=3n    long={tlong1+2n}
Xdc1b  dc1b  0  phase lead=3n    long={tlong1+2n}   base={vdd} swing={-vdd}
Xdc2b  dc2b  0  phase lead=65.5n long={tlong2+2n}   base={vdd} swing={-vdd}

* -----------------------------------------------------------------------------
* A1 position: lossy integrator, on in phase 1
* -----------------------------------------------------------------------------
Xa1    x1p x1n o1p o1n p1d p1db vbp vbn vbc vdd 0 atalf_amp

* input and A2 output stand-ins, the step in the last ordinary phase 2
Xvinp  vinp  0  rtz lead=65.5n step={dstep1/2}  slead={65.5n+125n*(ncyc-1)}
Xvinn  vinn  0  rtz lead=65.5n step={-dstep1/2} slead={65.5n+125n*(ncyc-1)}
Xo2p   o2sp  0  rtz lead=65.5n step={-dstep1/2} slead={65.5n+125n*(ncyc-1)}
Xo2n   o2sn  0  rtz lead=65.5n step={dstep1/2}  slead={65.5n+125n*(ncyc-1)}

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

* -----------------------------------------------------------------------------
* A2 position: plain integrator, on in phase 2
* -----------------------------------------------------------------------------
Xa2    x2p x2n o2p o2n p2d p2db vbp vbn vbc vdd 0 atalf_amp

* A1 output stand-in, valid in phase 1, the step in the stretched phase 1
Xo1p   o1sp  0  rtz lead=3n width=57n step={dstep2/2}  slead={-(tlong1+2n)} swidth=247.5n
Xo1n   o1sn  0  rtz lead=3n width=57n step={-dstep2/2} slead={-(tlong1+2n)} swidth=247.5n

XF2P   o2p   x2n   cap_cmim w=40.82u l=40.82u
XF2N   o2n   x2p   cap_cmim w=40.82u l=40.82u

XQ2P   o1sp  qp    cap_cmim w=25.82u l=25.82u
XQ2N   o1sn  qn    cap_cmim w=25.82u l=25.82u
XQDP   dc2b  qp    cap_cmim w=18.26u l=18.26u
XQDN   dc2b  qn    cap_cmim w=18.26u l=18.26u
XSQGP  qp    p1    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSQGN  qn    p1    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSQXP  qp    p2    x2n  0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSQXN  qn    p2    x2p  0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* loads: C_FB into A1's virtual ground and the next stage's C_IN
XBP    o2p   bp    cap_cmim w=25.82u l=25.82u
XBN    o2n   bn    cap_cmim w=25.82u l=25.82u
XBDP   dc1b  bp    cap_cmim w=18.26u l=18.26u
XBDN   dc1b  bn    cap_cmim w=18.26u l=18.26u
XSBGP  bp    p2    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSBGN  bn    p2    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSBXP  bp    p1    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSBXN  bn    p1    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNP    o2p   np    cap_cmim w=25.82u l=25.82u
XNN    o2n   nn    cap_cmim w=25.82u l=25.82u
XNDP   dc1b  np    cap_cmim w=18.26u l=18.26u
XNDN   dc1b  nn    cap_cmim w=18.26u l=18.26u
XSNGP  np    p2    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSNGN  nn    p2    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSNXP  np    p1    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSNXN  nn    p1    0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XW3P   x2p   0  cparasitic c=20f
XW3N   x2n   0  cparasitic c=20f
XW4P   o2p   0  cparasitic c=60f
XW4N   o2n   0  cparasitic c=60f

.save v(o1p) v(o1n) v(x1p) v(x1n) v(o2p) v(o2n) v(x2p) v(x2n) v(p1d) v(p2d)

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
.control
tran 50p $&tend
linearize v(o1p) v(o1n) v(x1p) v(x1n) v(p1d) v(o2p) v(o2n) v(x2p) v(x2n) v(p2d)
let dt    = time[1] - time[0]
let index = vector(length(time))
let half  = vdd/2

* Settling is the last sample outside 0.1% of the final value, turn-on the
* last one with the output CM more than 50 mV from VDD/2. Both count from the
* phi edge, and the turn-on X common mode is read where on crosses VDD/2.

* A1
let start   = floor(tlong1/dt)
let stop    = floor((tlong1 + 247e-9)/dt)
let window  = (index ge start)*(index le stop)
let early   = (index ge start)*(index le start + floor(10e-9/dt))
let diff    = v(o1p) - v(o1n)
let final   = diff[$&stop]
let outside = abs(diff - final) gt 1e-3*abs(final)
let last    = vecmax(outside*window*index) + 1
let time_ns = 1e9*(time[$&last] - tlong1)
let outside = abs((v(o1p) + v(o1n))/2 - half) gt 0.05
let last    = vecmax(outside*window*index) + 1
let turnon_ns = 1e9*(time[$&last] - tlong1)
let edge    = vecmax((v(p1d) lt half)*early*index) + 1
let x_cm_mv = 1e3*(v(x1p)[$&edge] + v(x1n)[$&edge])/2
print time_ns turnon_ns x_cm_mv

* A2
let start   = floor(tlong2/dt)
let stop    = floor((tlong2 + 247e-9)/dt)
let window  = (index ge start)*(index le stop)
let early   = (index ge start)*(index le start + floor(10e-9/dt))
let diff    = v(o2p) - v(o2n)
let final   = diff[$&stop]
let outside = abs(diff - final) gt 1e-3*abs(final)
let last    = vecmax(outside*window*index) + 1
let time_ns = 1e9*(time[$&last] - tlong2)
let outside = abs((v(o2p) + v(o2n))/2 - half) gt 0.05
let last    = vecmax(outside*window*index) + 1
let turnon_ns = 1e9*(time[$&last] - tlong2)
let edge    = vecmax((v(p2d) lt half)*early*index) + 1
let x_cm_mv = 1e3*(v(x2p)[$&edge] + v(x2n)[$&edge])/2
print time_ns turnon_ns x_cm_mv
.endc

.end
