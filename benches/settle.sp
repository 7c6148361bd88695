ATALF op-amp turn-on and settling in both integrator positions
* =============================================================================
* settle.sp : turn-on and 0.1% settling of A1 and A2 in the filter
* =============================================================================

* The whole filter is the fixture, so that both op-amps see the network, wire
* loads, clock buffers and bias of the IP itself.
.include circuits/atalf_filter.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* A supply ramp and ordinary cycles, then phase 1 and phase 2 stretched to
* 250 ns each. An input step x held from three samples before the stretched
* phases gives 0.4385 x on A1 and 0.4548 x on A2 with the built capacitors
* (measure.transfer), so 0.56 V puts about 0.25 V on both outputs.
.param period  = 125n
.param ramp    = 0.25u
.param ncyc    = 18
.param tlong1  = {ncyc*period + 1n}
.param tlong2  = {tlong1 + 253n}
.param tend    = {tlong2 + 252n}
.param tstep   = {(ncyc - 3)*period + 30n}
.param xstep   = 0.56
.csparam vdd    = {vdd}
.csparam period = {period}
.csparam tlong1 = {tlong1}
.csparam tlong2 = {tlong2}
.csparam tend   = {tend}

* -----------------------------------------------------------------------------
* Supply and clocks
* -----------------------------------------------------------------------------
Vdd    vdd   0     PWL(0 0 {ramp} {vdd})
Vck1   ck1o  0     PULSE(0 1 1n 1n 1n 57.5n {period} {ncyc})
Vck1l  ck1   ck1o  PULSE(0 1 {tlong1} 1n 1n 248n 10u 1)
Vck2   ck2o  0     PULSE(0 1 63.5n 1n 1n 57.5n {period} {ncyc})
Vck2l  ck2   ck2o  PULSE(0 1 {tlong2} 1n 1n 248n 10u 1)
Bphi1  phi1s 0     V = v(vdd) * v(ck1)
Bphi2  phi2s 0     V = v(vdd) * v(ck2)
Rphi1  phi1s phi1  100
Rphi2  phi2s phi2  100

* -----------------------------------------------------------------------------
* Return-to-zero input
* -----------------------------------------------------------------------------
Vrtz   rtzo  0     PULSE(0 1 65.5n 2n 2n 57.5n {period} {ncyc})
Vrtzl  rtz   rtzo  PULSE(0 1 {tlong2 + 2n} 2n 2n 248n 10u 1)
Bsignal signal 0   V = {xstep} * u(time - {tstep})
Binp   vinps 0     V = v(vdd) - v(rtz) * (v(vdd) - v(vcm) - 0.5 * v(signal))
Binn   vinns 0     V = v(vdd) - v(rtz) * (v(vdd) - v(vcm) + 0.5 * v(signal))
Rinp   vinps vinp  500
Rinn   vinns vinn  500

* -----------------------------------------------------------------------------
* Filter and its neighbours
* -----------------------------------------------------------------------------
Xdut   vinp vinn voutp voutn vcm phi1 phi2 vdd vdd 0 atalf_filter

XCloadp voutp 0 cap_cmim w=25.8u l=25.8u
XCloadn voutn 0 cap_cmim w=25.8u l=25.8u
XCvcm   vcm   0 cap_cmim w=25.8u l=25.8u

.nodeset v(xdut.xnet.hold)=0

.save v(xdut.o1p) v(xdut.o1n) v(xdut.x1p) v(xdut.x1n) v(xdut.p1d)
+ v(xdut.o2p) v(xdut.o2n) v(xdut.x2p) v(xdut.x2n) v(xdut.p2d)
+ v(xdut.xa1.xopamp_millerp) v(xdut.xa1.xopamp_millern)
+ v(xdut.xa2.xopamp_millerp) v(xdut.xa2.xopamp_millern)
+ v(xdut.xa1.xopamp_firstp) v(xdut.xa1.xopamp_firstn)
+ v(xdut.xa2.xopamp_firstp) v(xdut.xa2.xopamp_firstn)
+ v(xdut.xa1.xopamp_foldp) v(xdut.xa1.xopamp_foldn)
+ v(xdut.xa2.xopamp_foldp) v(xdut.xa2.xopamp_foldn)
+ v(xdut.xa1.xopamp_tail) v(xdut.xa1.xopamp_tailsw)
+ v(xdut.xa2.xopamp_tail) v(xdut.xa2.xopamp_tailsw)
+ v(xdut.xa1.xopamp_onbearly) v(xdut.xa2.xopamp_onbearly)
+ v(phi1) v(phi2)

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
* Inner nets carry the extracted netlist's names (xopamp_millerp for
* xopamp/millerp), since both positions hold the drawn atalf_amp.
*
* Settling is the last sample outside 0.1% of the final value, turn-on the
* last one with the output CM more than 50 mV from VDD/2, both from the phi
* edge. The X common mode is read where the delayed phase crosses VDD/2, and
* again where the op-amp starts: its first local drive (onbearly, the early
* tail switch) crosses VDD/2 about 1.3 ns later at slow_cold. The pair counts
* as conducting from the first sample at which its source-gate voltage (tail
* less the X common mode) is within 50 mV of its final value, where a pair in
* weak inversion carries a seventh to a quarter of its current over the
* corners, and that time is read from the op-amp's start. The tail source's
* squeeze at turn-on is its least source-drain voltage over the first 10 ns,
* beside its end-of-phase value. The extracted netlist numbers its devices,
* so their currents cannot be probed.
*
* C_c's change is read on each side from the end of the position's previous
* on phase to 10 ns after the edge, less that side's share of the
* differential output step, which the first stage must deliver anyway: it is
* the change of the output CM less the Miller plate, so only charge that C_c
* lost or gained shows. V1's highest level and the folding node's rise are
* read over the off phase between those two instants.
* cm_sample_mv is the output CM's distance from VDD/2 at the sampling instant
* of that previous phase, 1 ns before its phi falls, which is the short
* bench's CM row. The end of a stretched phase is no sampling instant, and
* the CM drifts there.
.control
tran 50p $&tend 0 1n
wrdata settle.dat v(phi1) v(phi2) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
linearize v(xdut.o1p) v(xdut.o1n) v(xdut.x1p) v(xdut.x1n) v(xdut.p1d) v(xdut.o2p) v(xdut.o2n) v(xdut.x2p) v(xdut.x2n) v(xdut.p2d) v(xdut.xa1.xopamp_millerp) v(xdut.xa1.xopamp_millern) v(xdut.xa2.xopamp_millerp) v(xdut.xa2.xopamp_millern) v(xdut.xa1.xopamp_firstp) v(xdut.xa1.xopamp_firstn) v(xdut.xa2.xopamp_firstp) v(xdut.xa2.xopamp_firstn) v(xdut.xa1.xopamp_foldp) v(xdut.xa1.xopamp_foldn) v(xdut.xa2.xopamp_foldp) v(xdut.xa2.xopamp_foldn) v(xdut.xa1.xopamp_tail) v(xdut.xa1.xopamp_tailsw) v(xdut.xa2.xopamp_tail) v(xdut.xa2.xopamp_tailsw) v(xdut.xa1.xopamp_onbearly) v(xdut.xa2.xopamp_onbearly)
let dt    = time[1] - time[0]
let index = vector(length(time))
let half  = vdd/2

let position = 1
while position le 2
  if position eq 1
    let edge_t = tlong1
    let prev_t = tlong1 - period + 58e-9
    let plus   = v(xdut.o1p)
    let minus  = v(xdut.o1n)
    let xplus  = v(xdut.x1p)
    let xminus = v(xdut.x1n)
    let phase  = v(xdut.p1d)
    let millerp = v(xdut.xa1.xopamp_millerp)
    let millern = v(xdut.xa1.xopamp_millern)
    let firstp  = v(xdut.xa1.xopamp_firstp)
    let firstn  = v(xdut.xa1.xopamp_firstn)
    let foldp   = v(xdut.xa1.xopamp_foldp)
    let foldn   = v(xdut.xa1.xopamp_foldn)
    let tail   = v(xdut.xa1.xopamp_tailsw) - v(xdut.xa1.xopamp_tail)
    let tailnode = v(xdut.xa1.xopamp_tail)
    let drive  = v(xdut.xa1.xopamp_onbearly)
  else
    let edge_t = tlong2
    let prev_t = tlong1 - 5e-9
    let plus   = v(xdut.o2p)
    let minus  = v(xdut.o2n)
    let xplus  = v(xdut.x2p)
    let xminus = v(xdut.x2n)
    let phase  = v(xdut.p2d)
    let millerp = v(xdut.xa2.xopamp_millerp)
    let millern = v(xdut.xa2.xopamp_millern)
    let firstp  = v(xdut.xa2.xopamp_firstp)
    let firstn  = v(xdut.xa2.xopamp_firstn)
    let foldp   = v(xdut.xa2.xopamp_foldp)
    let foldn   = v(xdut.xa2.xopamp_foldn)
    let tail   = v(xdut.xa2.xopamp_tailsw) - v(xdut.xa2.xopamp_tail)
    let tailnode = v(xdut.xa2.xopamp_tail)
    let drive  = v(xdut.xa2.xopamp_onbearly)
  end
  let start   = floor(edge_t/dt)
  let stop    = floor((edge_t + 247e-9)/dt)
  let early   = (index ge start)*(index le start + floor(10e-9/dt))
  let window  = (index ge start)*(index le stop)
  let prev    = floor(prev_t/dt)
  let diff    = plus - minus
  let final   = diff[$&stop]
  let outside = abs(diff - final) gt 1e-3*abs(final)
  let last    = vecmax(outside*window*index) + 1
  let time_ns = 1e9*(time[$&last] - edge_t)
  let outside = abs((plus + minus)/2 - half) gt 0.05
  let last    = vecmax(outside*window*index) + 1
  let turnon_ns = 1e9*(time[$&last] - edge_t)
  let cross   = vecmax((phase lt half)*early*index) + 1
  let x_cm_mv = 1e3*(xplus[$&cross] + xminus[$&cross])/2
  let tail_vsd_10ns_mv = 1e3*vecmin(tail*early + (1 - early)*vdd)
  let tail_vsd_end_mv  = 1e3*tail[$&stop]
  let begin   = vecmax((drive gt half)*early*index) + 1
  let x_start_mv = 1e3*(xplus[$&begin] + xminus[$&begin])/2
  let pairvsg = tailnode - (xplus + xminus)/2
  let pairon  = (pairvsg ge pairvsg[$&stop] - 0.05)*window
  let pair_on_ns = 1e9*(time[vecmin(pairon*index + (1 - pairon)*length(time))] - time[$&begin])
  let after   = start + floor(10e-9/dt)
  let offwin  = (index ge prev)*(index le start)
  let outcm   = (plus + minus)/2
  let keptp   = outcm - millerp
  let keptn   = outcm - millern
  let cc_change_mv = 1e3*max(abs(keptp[$&after] - keptp[$&prev]), abs(keptn[$&after] - keptn[$&prev]))
  let v1_off_max_mv = 1e3*max(vecmax(firstp*offwin), vecmax(firstn*offwin))
  let fold_rise_mv  = 1e3*max(vecmax(foldp*offwin) - foldp[$&prev], vecmax(foldn*offwin) - foldn[$&prev])
  let step_mv = 1e3*final
  let cm_sample_mv = 1e3*abs((plus[$&prev] + minus[$&prev])/2 - half)
  print time_ns turnon_ns x_cm_mv x_start_mv pair_on_ns tail_vsd_10ns_mv tail_vsd_end_mv cc_change_mv v1_off_max_mv fold_rise_mv step_mv cm_sample_mv
  let position = position + 1
end
.endc

.end
