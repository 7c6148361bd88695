ATALF op-amp loop gain in both integrator positions
* =============================================================================
* loop.sp : differential and common-mode loop gain of A1 and A2
* =============================================================================

* A short transient of the whole filter finds the end-of-phase X and output
* common modes. Two copies of the core, one held in each phase, are then
* biased to exactly those levels and their loops are taken by AC analysis.
.include benches/filter_fixture.inc

.csparam vdd    = {vdd}
.csparam period = {period}

Vsignal signal 0 0

* -----------------------------------------------------------------------------
* Held copies
* -----------------------------------------------------------------------------
* Each copy has its own bias and supply, the network with its switches at DC,
* the op-amp that is on, and the filter's wire loads and output route. The
* other op-amp's outputs sit at VDD, where its pull-ups hold them while it is
* off, and its X nodes get ground through 10 MOhm. The differential loop is
* opened at the inputs of the on op-amp by series voltage injection, and its
* X nodes get their level through 10 MOhm. A servo of gain 10 drives the CMFB
* input node through 10 MOhm, which sets the output CM at DC. Its error is
* filtered by 1 ohm and 1 F, so it adds nothing to the loops above 1 Hz.
* With 1 GOhm in these places the operating point of the gated Miller op-amp
* failed every stepping method and fell back to a transient one with the
* outputs latched near ground.
*
* The common-mode loop is found from the output CM impedance, once closed
* and once with cmc held by 1 F: closed = open/(1 + T) (Blackman). Each
* injection runs in an AC analysis of its own. The drawn cell is not exactly
* symmetric, so a common-mode current in the same analysis reaches the
* differential loop and raised its crossover by 12 to 23%.
Vddac  vddac 0 {vdd}
Vinac  vinac 0 {vdd/2}

* The bias has a zero-current state, and the operating point after the
* transient starts from its last solution, so each copy's bias is steered to
* its working state.
.nodeset v(vbp1)={vdd - 0.5} v(vbn1)=0.45 v(vbp2)={vdd - 0.5} v(vbn2)=0.45

* phase 1 held: A1 on, input at VDD, A2 off
Xbias1 vddac vbp1 vbn1 vbc1 vddac 0 atalf_bias
Xnet1  vddac vddac h1x1p h1x1n h1o1p h1o1n h1x2p h1x2n vddac vddac
+      vddac 0 vddac 0 0 vddac 0 vddac vddac 0 atalf_scnet
Xa11   h1ap h1an h1o1p h1o1n vddac 0 vbp1 vbn1 vbc1 vddac 0 atalf_amp
Vinj1p h1ap  h1x1p dc 0 ac 0.5
Vinj1n h1an  h1x1n dc 0 ac 0.5 180
Rx1p   h1ap  xref1 1e7
Rx1n   h1an  xref1 1e7
Vxref1 xref1 0     dc 0
Rx2p   h1x2p 0     1e7
Rx2n   h1x2n 0     1e7
Eserv1 error1 0     vol='10*((v(h1o1p) + v(h1o1n))/2 - v(oref1))'
Rlow1  error1 serv1 1
Clow1  serv1 0 1
Rserv1 serv1 xa11.xcmfb_sum 1e7
Voref1 oref1 0     dc {vdd/2}
Icm1p  0     h1o1p dc 0 ac 0.5
Icm1n  0     h1o1n dc 0 ac 0.5
Chold1 xa11.cmc 0  1e-18
XW1O1P h1o1p 0 cparasitic c=40f
XW1O1N h1o1n 0 cparasitic c=40f
XW1X1P h1x1p 0 cparasitic c=5f
XW1X1N h1x1n 0 cparasitic c=5f
XW1X2P h1x2p 0 cparasitic c=5f
XW1X2N h1x2n 0 cparasitic c=5f

* phase 2 held: A2 on, input valid, A1 off
Xbias2 vddac vbp2 vbn2 vbc2 vddac 0 atalf_bias
Xnet2  vinac vinac h2x1p h2x1n vddac vddac h2x2p h2x2n h2o2p h2o2n
+      0 vddac 0 vddac vddac 0 vddac 0 vddac 0 atalf_scnet
Xa22   h2ap h2an h2o2p h2o2n vddac 0 vbp2 vbn2 vbc2 vddac 0 atalf_amp
Vinj2p h2ap  h2x2p dc 0 ac 0.5
Vinj2n h2an  h2x2n dc 0 ac 0.5 180
Rx3p   h2ap  xref2 1e7
Rx3n   h2an  xref2 1e7
Vxref2 xref2 0     dc 0
Rx4p   h2x1p 0     1e7
Rx4n   h2x1n 0     1e7
Eserv2 error2 0     vol='10*((v(h2o2p) + v(h2o2n))/2 - v(oref2))'
Rlow2  error2 serv2 1
Clow2  serv2 0 1
Rserv2 serv2 xa22.xcmfb_sum 1e7
Voref2 oref2 0     dc {vdd/2}
Icm2p  0     h2o2p dc 0 ac 0.5
Icm2n  0     h2o2n dc 0 ac 0.5
Chold2 xa22.cmc 0  1e-18
XW2O2P h2o2p 0 cparasitic c=40f
XW2O2N h2o2n 0 cparasitic c=40f
XW2X1P h2x1p 0 cparasitic c=5f
XW2X1N h2x1n 0 cparasitic c=5f
XW2X2P h2x2p 0 cparasitic c=5f
XW2X2N h2x2n 0 cparasitic c=5f
XR2P   h2o2p h2vp Rparasitic r=5
XR2N   h2o2n h2vn Rparasitic r=5
XW2VP  h2vp  0 cparasitic c=20f
XW2VN  h2vn  0 cparasitic c=20f
XL2P   h2vp  0 cap_cmim w=25.8u l=25.8u
XL2N   h2vn  0 cap_cmim w=25.8u l=25.8u

.save v(xdut.x1p) v(xdut.x1n) v(xdut.o1p) v(xdut.o1n) v(xdut.x2p) v(xdut.x2n) v(xdut.o2p) v(xdut.o2n)
+ v(h1ap) v(h1an) v(h1x1p) v(h1x1n) v(h1o1p) v(h1o1n)
+ v(h2ap) v(h2an) v(h2x2p) v(h2x2n) v(h2o2p) v(h2o2n)

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
* The switched levels are read 1 ns before phi1 (A1) and phi2 (A2) fall in the
* last cycle. Crossover is the first frequency where the loop gain falls below
* 1, found on a log grid of 50 points a decade and interpolated in dB. Phase
* margin is 180 degrees plus the phase there, wrapped into -180 to 180
* degrees.
.control
* The levels need a few tenths of a mV, which reltol 1e-3 gives (design note
* 28); the loops are taken at the kit's 1e-4 again.
option reltol=1e-3
tran 2n 2.03u 0 10n
let t1 = 15*period + 59e-9
let t2 = 15*period + 121e-9
let x1 = (v(xdut.x1p) + v(xdut.x1n))/2
let o1 = (v(xdut.o1p) + v(xdut.o1n))/2
let x2 = (v(xdut.x2p) + v(xdut.x2n))/2
let o2 = (v(xdut.o2p) + v(xdut.o2n))/2
meas tran x1_cm find x1 at=$&t1
meas tran o1_cm find o1 at=$&t1
meas tran x2_cm find x2 at=$&t2
meas tran o2_cm find o2 at=$&t2
set x1level = $&x1_cm
set o1level = $&o1_cm
set x2level = $&x2_cm
set o2level = $&o2_cm
alter @vxref1[dc] = $x1level
alter @voref1[dc] = $o1level
alter @vxref2[dc] = $x2level
alter @voref2[dc] = $o2level

* differential loops alone
option reltol=1e-4
alter @icm1p[acmag] = 0
alter @icm1n[acmag] = 0
alter @icm2p[acmag] = 0
alter @icm2n[acmag] = 0
ac dec 50 1k 3g
let tdm1 = -(v(h1x1p) - v(h1x1n))/(v(h1ap) - v(h1an))
let tdm2 = -(v(h2x2p) - v(h2x2n))/(v(h2ap) - v(h2an))
let adm1 = (v(h1o1p) - v(h1o1n))/(v(h1ap) - v(h1an))
let adm2 = (v(h2o2p) - v(h2o2n))/(v(h2ap) - v(h2an))

* common-mode loops closed, then cmc held
alter @vinj1p[acmag] = 0
alter @vinj1n[acmag] = 0
alter @vinj2p[acmag] = 0
alter @vinj2n[acmag] = 0
alter @icm1p[acmag] = 0.5
alter @icm1n[acmag] = 0.5
alter @icm2p[acmag] = 0.5
alter @icm2n[acmag] = 0.5
ac dec 50 1k 3g
let zc1 = (v(h1o1p) + v(h1o1n))/2
let zc2 = (v(h2o2p) + v(h2o2n))/2
alter chold1 = 1
alter chold2 = 1
ac dec 50 1k 3g
let zo1 = (v(h1o1p) + v(h1o1n))/2
let zo2 = (v(h2o2p) + v(h2o2n))/2
let tcm1 = zo1/ac2.zc1 - 1
let tcm2 = zo2/ac2.zc2 - 1
let tdm1 = ac1.tdm1
let tdm2 = ac1.tdm2
let adm1 = ac1.adm1
let adm2 = ac1.adm2
let index = vector(length(frequency))

let position = 1
while position le 2
  if position eq 1
    let tdm = tdm1
    let tcm = tcm1
    let adm = adm1
    let x_cm_mv = 1e3*$x1level
    let o_cm_mv = 1e3*($o1level - vdd/2)
  else
    let tdm = tdm2
    let tcm = tcm2
    let adm = adm2
    let x_cm_mv = 1e3*$x2level
    let o_cm_mv = 1e3*($o2level - vdd/2)
  end
  let kind = 0
  while kind le 1
    if kind eq 0
      let t = tdm
    else
      let t = tcm
    end
    let mag   = db(t)
    let phase = 180/pi*cph(t)
    let below = vecmin((mag ge 0)*1e9 + index)
    let i0    = below - 1
    let w     = mag[$&i0]/(mag[$&i0] - mag[$&below])
    let ugf   = real(frequency[$&i0])*(real(frequency[$&below])/real(frequency[$&i0]))^w
    let pm    = 180 + phase[$&i0] + w*(phase[$&below] - phase[$&i0])
    let pm    = pm - 360*floor((pm + 180)/360)
    if kind eq 0
      let dm_pm_deg  = pm
      let dm_ugf_mhz = ugf/1e6
    else
      let cm_pm_deg  = pm
      let cm_ugf_mhz = ugf/1e6
    end
    let kind = kind + 1
  end
  let dc_gain_db = db(adm[0])
  print dm_pm_deg dm_ugf_mhz cm_pm_deg cm_ugf_mhz dc_gain_db x_cm_mv o_cm_mv
  let position = position + 1
end
.endc

.end
