ATALF op-amp loop gain in both integrator positions
* =============================================================================
* loop.sp : differential and common-mode loop gain of A1 and A2
* =============================================================================

.include circuits/atalf_amp.spice

* The cell is built here from its two leaves, exactly as in atalf_amp, so the
* common-mode loop can be opened at cmc. The differential loop is opened at the
* op-amp inputs by series voltage injection. The network is frozen in the on
* phase of the position, with its kit switches held on or off.
*
* Operating point: nothing in the on-phase network sets DC, so the op-amp
* inputs go to ground through 1 GOhm and the CMFB input node (reached by its
* flattened name) is driven through 1 GOhm by a servo of gain 10 that holds the
* output CM at VDD/2. Above 10 MHz the servo and the resistors couple less than
* 1e-3 of the loop signal, so the figures near crossover are those of the
* open network.

* -----------------------------------------------------------------------------
* Positions
* -----------------------------------------------------------------------------
* A1: lossy integrator in phase 1, load C_12 with its right plate grounded
.subckt position1 ap an bp bn outp outn cmca cmcb on onb vbp vbn vbc vdd
Xop    ap an outp outn cmca on onb vbp vbn vbc vdd 0 atalf_opamp
Xcm    outp outn cmcb on onb vbp vdd 0 atalf_cmfb
XF1P   outp  bn    cap_cmim w=36.15u l=36.15u
XF1N   outn  bp    cap_cmim w=36.15u l=36.15u
XDP    outp  dp    cap_cmim w=31.2u  l=31.2u
XDN    outn  dn    cap_cmim w=31.2u  l=31.2u
XDDP   vdd   dp    cap_cmim w=22.06u l=22.06u
XDDN   vdd   dn    cap_cmim w=22.06u l=22.06u
XSDXP  dp    vdd   bn   0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSDXN  dn    vdd   bp   0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSDGP  dp    0     0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSDGN  dn    0     0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XINP   vdd   ip    cap_cmim w=25.82u l=25.82u
XINN   vdd   in    cap_cmim w=25.82u l=25.82u
XIDP   0     ip    cap_cmim w=18.26u l=18.26u
XIDN   0     in    cap_cmim w=18.26u l=18.26u
XSIXP  ip    vdd   bn   0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSIXN  in    vdd   bp   0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSIGP  ip    0     0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSIGN  in    0     0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XFBP   vdd   fp    cap_cmim w=25.82u l=25.82u
XFBN   vdd   fn    cap_cmim w=25.82u l=25.82u
XFDP   0     fp    cap_cmim w=18.26u l=18.26u
XFDN   0     fn    cap_cmim w=18.26u l=18.26u
XSFXP  fp    vdd   bp   0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSFXN  fn    vdd   bn   0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSFGP  fp    0     0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSFGN  fn    0     0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
X12P   outp  cp    cap_cmim w=25.82u l=25.82u
X12N   outn  cn    cap_cmim w=25.82u l=25.82u
X1DP   vdd   cp    cap_cmim w=18.26u l=18.26u
X1DN   vdd   cn    cap_cmim w=18.26u l=18.26u
XS1GP  cp    vdd   0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1GN  cn    vdd   0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1XP  cp    0     0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1XN  cn    0     0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWXP   bp    0  cparasitic c=20f
XWXN   bn    0  cparasitic c=20f
XWOP   outp  0  cparasitic c=60f
XWON   outn  0  cparasitic c=60f
.ends position1

* A2: plain integrator in phase 2, loads C_FB and the next stage's C_IN
.subckt position2 ap an bp bn outp outn cmca cmcb on onb vbp vbn vbc vdd
Xop    ap an outp outn cmca on onb vbp vbn vbc vdd 0 atalf_opamp
Xcm    outp outn cmcb on onb vbp vdd 0 atalf_cmfb
XF2P   outp  bn    cap_cmim w=40.82u l=40.82u
XF2N   outn  bp    cap_cmim w=40.82u l=40.82u
XQP    vdd   qp    cap_cmim w=25.82u l=25.82u
XQN    vdd   qn    cap_cmim w=25.82u l=25.82u
XQDP   0     qp    cap_cmim w=18.26u l=18.26u
XQDN   0     qn    cap_cmim w=18.26u l=18.26u
XSQXP  qp    vdd   bn   0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSQXN  qn    vdd   bp   0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSQGP  qp    0     0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSQGN  qn    0     0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBP    outp  bp2   cap_cmim w=25.82u l=25.82u
XBN    outn  bn2   cap_cmim w=25.82u l=25.82u
XBDP   vdd   bp2   cap_cmim w=18.26u l=18.26u
XBDN   vdd   bn2   cap_cmim w=18.26u l=18.26u
XSBGP  bp2   vdd   0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSBGN  bn2   vdd   0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSBXP  bp2   0     0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSBXN  bn2   0     0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNP    outp  np    cap_cmim w=25.82u l=25.82u
XNN    outn  nn    cap_cmim w=25.82u l=25.82u
XNDP   vdd   np    cap_cmim w=18.26u l=18.26u
XNDN   vdd   nn    cap_cmim w=18.26u l=18.26u
XSNGP  np    vdd   0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSNGN  nn    vdd   0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSNXP  np    0     0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSNXN  nn    0     0    0  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWXP   bp    0  cparasitic c=20f
XWXN   bn    0  cparasitic c=20f
XWOP   outp  0  cparasitic c=60f
XWON   outn  0  cparasitic c=60f
.ends position2

* -----------------------------------------------------------------------------
* Supply, bias and enables
* -----------------------------------------------------------------------------
Vdd    vdd  0  {vdd}

* the IP's own bias, so that the currents follow the corner
Xbias  vdd  vbp  vbn  vbc  vdd  0  atalf_bias
.nodeset v(vbp)={vdd - 0.5} v(vbn)=0.45

Von    onsrc  0  {vdd}
Ron    onsrc  on  100
Vonb   onbsrc 0  0
Ronb   onbsrc onb 100

* -----------------------------------------------------------------------------
* Differential loops, opened at the op-amp inputs
* -----------------------------------------------------------------------------
Xd1    d1ap d1an d1bp d1bn d1op d1on d1c d1c on onb vbp vbn vbc vdd position1
Vd1p   d1ap  d1bp  dc 0 ac 0.5
Vd1n   d1an  d1bn  dc 0 ac 0.5 180
Rd1p   d1ap  0     1e9
Rd1n   d1an  0     1e9
Ed1    d1s   0     vol='10*((v(d1op) + v(d1on))/2 - {vdd}/2)'
Rd1s   d1s   xd1.xcm.sum  1e9

Xd2    d2ap d2an d2bp d2bn d2op d2on d2c d2c on onb vbp vbn vbc vdd position2
Vd2p   d2ap  d2bp  dc 0 ac 0.5
Vd2n   d2an  d2bn  dc 0 ac 0.5 180
Rd2p   d2ap  0     1e9
Rd2n   d2an  0     1e9
Ed2    d2s   0     vol='10*((v(d2op) + v(d2on))/2 - {vdd}/2)'
Rd2s   d2s   xd2.xcm.sum  1e9

* -----------------------------------------------------------------------------
* Common-mode loops, opened at cmc
* -----------------------------------------------------------------------------
Xc1    c1x1 c1x2 c1x1 c1x2 c1op c1on c1ca c1cb on onb vbp vbn vbc vdd position1
Vc1    c1ca  c1cb  dc 0 ac 1
Rc1p   c1x1  0     1e9
Rc1n   c1x2  0     1e9
Ec1    c1s   0     vol='10*((v(c1op) + v(c1on))/2 - {vdd}/2)'
Rc1s   c1s   xc1.xcm.sum  1e9

Xc2    c2x1 c2x2 c2x1 c2x2 c2op c2on c2ca c2cb on onb vbp vbn vbc vdd position2
Vc2    c2ca  c2cb  dc 0 ac 1
Rc2p   c2x1  0     1e9
Rc2n   c2x2  0     1e9
Ec2    c2s   0     vol='10*((v(c2op) + v(c2on))/2 - {vdd}/2)'
Rc2s   c2s   xc2.xcm.sum  1e9

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
* Crossover is the first frequency where the loop gain falls below 1, found
* on a fine log grid and interpolated in dB. Phase margin is 180 degrees plus
* the phase there, wrapped into -180 to 180 degrees.
.control
op
ac dec 100 1k 3g
let index = vector(length(frequency))

* A1 differential
let t = -(v(d1bp) - v(d1bn))/(v(d1ap) - v(d1an))
let a = (v(d1op) - v(d1on))/(v(d1ap) - v(d1an))
let mag   = db(t)
let phase = 180/pi*cph(t)
let below = vecmin((mag ge 0)*1e9 + index)
let i0    = below - 1
let w     = mag[$&i0]/(mag[$&i0] - mag[$&below])
let ugf   = real(frequency[$&i0])*(real(frequency[$&below])/real(frequency[$&i0]))^w
let pm    = 180 + phase[$&i0] + w*(phase[$&below] - phase[$&i0])
let pm    = pm - 360*floor((pm + 180)/360)
let dm_pm_deg  = pm
let dm_ugf_mhz = ugf/1e6
let dc_gain_db = db(a[0])
print dm_pm_deg dm_ugf_mhz dc_gain_db

* A1 common mode
let t = -v(c1cb)/v(c1ca)
let mag   = db(t)
let phase = 180/pi*cph(t)
let below = vecmin((mag ge 0)*1e9 + index)
let i0    = below - 1
let w     = mag[$&i0]/(mag[$&i0] - mag[$&below])
let ugf   = real(frequency[$&i0])*(real(frequency[$&below])/real(frequency[$&i0]))^w
let pm    = 180 + phase[$&i0] + w*(phase[$&below] - phase[$&i0])
let pm    = pm - 360*floor((pm + 180)/360)
let cm_pm_deg  = pm
let cm_ugf_mhz = ugf/1e6
print cm_pm_deg cm_ugf_mhz

* A2 differential
let t = -(v(d2bp) - v(d2bn))/(v(d2ap) - v(d2an))
let a = (v(d2op) - v(d2on))/(v(d2ap) - v(d2an))
let mag   = db(t)
let phase = 180/pi*cph(t)
let below = vecmin((mag ge 0)*1e9 + index)
let i0    = below - 1
let w     = mag[$&i0]/(mag[$&i0] - mag[$&below])
let ugf   = real(frequency[$&i0])*(real(frequency[$&below])/real(frequency[$&i0]))^w
let pm    = 180 + phase[$&i0] + w*(phase[$&below] - phase[$&i0])
let pm    = pm - 360*floor((pm + 180)/360)
let dm_pm_deg  = pm
let dm_ugf_mhz = ugf/1e6
let dc_gain_db = db(a[0])
print dm_pm_deg dm_ugf_mhz dc_gain_db

* A2 common mode
let t = -v(c2cb)/v(c2ca)
let mag   = db(t)
let phase = 180/pi*cph(t)
let below = vecmin((mag ge 0)*1e9 + index)
let i0    = below - 1
let w     = mag[$&i0]/(mag[$&i0] - mag[$&below])
let ugf   = real(frequency[$&i0])*(real(frequency[$&below])/real(frequency[$&i0]))^w
let pm    = 180 + phase[$&i0] + w*(phase[$&below] - phase[$&i0])
let pm    = pm - 360*floor((pm + 180)/360)
let cm_pm_deg  = pm
let cm_ugf_mhz = ugf/1e6
print cm_pm_deg cm_ugf_mhz
.endc

.end
