ATALF common-mode error ratio per cycle
* =============================================================================
* cmratio.sp : CMFB convergence of A1 from three starts
* =============================================================================

.include circuits/atalf_amp.spice

* -----------------------------------------------------------------------------
* Timing and starts
* -----------------------------------------------------------------------------
* 120 ordinary cycles in three runs of 40. The first starts with every node at
* 0 V. Before the second and third, a charge of -/+ C_I x 100 mV is pushed
* into the CMFB input node (by its flattened name) during A1's off phase, which
* moves cmc by +100 mV and then -100 mV from its settled value.
.param ncyc    = 120
.param tlong1  = 100u
.param tlong2  = 100u
.param qkick   = {0.6p*0.1}
.csparam vdd   = {vdd}

Ikick1 0 xa1.xcmfb.sum PULSE(0 {-qkick/10n} {125n*40 + 70n} 0.5n 0.5n 9.5n 1 1)
Ikick2 0 xa1.xcmfb.sum PULSE(0 {qkick/10n}  {125n*80 + 70n} 0.5n 0.5n 9.5n 1 1)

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
Xa1    x1p x1n o1p o1n p1d p1db vbp vbn vbc vdd 0 atalf_amp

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

.save v(o1p) v(o1n)

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
* The CM error is read at the end of every phase 1, less the value it settles
* to at the end of its run, so a static offset does not count. The ratio of
* successive errors is taken only while the earlier one lies between 5 mV and
* 200 mV. Below 5 mV a slow residual of a few mV, not the loop, sets the
* ratio, and above 200 mV the outputs clip at ground at power-up. Each figure
* is the largest such ratio of its run. A run in which no error qualifies
* gives 1, because its start or kick did not reach the loop, and so does a run
* that ends more than 50 mV from VDD/2.
* From the 0 V start the bias block starts too, and its reference settles over
* about 15 cycles with cmc tracking it, so that run's ratio follows the bias
* and not the loop. cm_ratio is therefore the worse of the two kicked runs, and
* the 0 V start is judged by where it ends (cm_zero_end_mv).
.control
tran 100p 15000n uic
linearize v(o1p) v(o1n)
let dt   = time[1] - time[0]
let half = vdd/2
let cm   = (v(o1p) + v(o1n))/2
let err  = vector(120)
let k = 0
while k lt 120
  let idx = floor((59e-9 + 125e-9*k)/dt)
  let err[k] = cm[idx] - half
  let k = k + 1
end

let ratio = vector(3)
let run = 0
while run lt 3
  let first = 40*run
  let final = err[first + 39]
  let worst = 0
  let counted = 0
  let k = first
  while k lt first + 38
    let now  = abs(err[k] - final)
    let next = abs(err[k + 1] - final)
    if now gt 5e-3
      if now lt 0.2
        let counted = counted + 1
        if next/now gt worst
          let worst = next/now
        end
      end
    end
    let k = k + 1
  end
  if abs(final) gt 0.05
    let worst = 1
  end
  if counted eq 0
    let worst = 1
  end
  let ratio[run] = worst
  let run = run + 1
end

let cm_ratio_zero  = ratio[0]
let cm_ratio_plus  = ratio[1]
let cm_ratio_minus = ratio[2]
let cm_ratio       = max(ratio[1], ratio[2])
let cm_zero_end_mv = abs(err[39]) * 1000
print cm_ratio_zero cm_zero_end_mv cm_ratio_plus cm_ratio_minus cm_ratio
.endc

.end
