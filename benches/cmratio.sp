ATALF common-mode error ratio per cycle in both integrator positions
* =============================================================================
* cmratio.sp : CMFB convergence of A1 and A2 in the filter
* =============================================================================

* uic starts every node at 0 V under the fixture's supply ramp, which is the
* first run: 28 cycles from power-up. Four runs of 9 cycles follow, each
* opened by a charge pushed into the CMFB input node of one op-amp during its
* off phase: -C_I x 100 mV into A1, then A2, then +C_I x 100 mV into A1, then
* A2. That moves its cmc by +100 mV or -100 mV from the settled value. The
* positions are kicked apart because each one's CM error also reaches the
* other through the network and the bias (0.56 against 0.20 for A2 at tt
* when both were kicked together). C_I is taken as 0.6 pF, and only the first
* error's size depends on it.
.include benches/filter_fixture.inc

.param qkick  = {0.6p*0.1}
.csparam vdd    = {vdd}
.csparam period = {period}

Vsignal signal 0 0

* A1 is off in phase 2, A2 in phase 1
Ikick11 0 xdut.xa1.xcmfb_sum PULSE(0 {-qkick/10n} {28*period + 70n} 0.5n 0.5n 9.5n 1 1)
Ikick21 0 xdut.xa2.xcmfb_sum PULSE(0 {-qkick/10n} {37*period + 8n}  0.5n 0.5n 9.5n 1 1)
Ikick12 0 xdut.xa1.xcmfb_sum PULSE(0 {qkick/10n}  {46*period + 70n} 0.5n 0.5n 9.5n 1 1)
Ikick22 0 xdut.xa2.xcmfb_sum PULSE(0 {qkick/10n}  {55*period + 8n}  0.5n 0.5n 9.5n 1 1)

.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
* The CM error is read at the end of every on phase, less the value it settles
* to at the end of its run, so a static offset does not count. The ratio of
* successive errors is taken only while the earlier one lies between 5 mV and
* 200 mV. Below 5 mV a slow residual of a few mV, not the loop, sets the
* ratio, and above 200 mV the outputs clip at ground at power-up. Each figure
* is the largest such ratio of its run. A run in which no error qualifies
* gives 1, because its start or kick did not reach the loop, and so does a run
* that ends more than 50 mV from VDD/2.
* From power-up the bias starts too, and cmc tracks its reference as it
* settles, so that run's ratio follows the bias and not the loop. cm_ratio is therefore the worse of the two kicked runs, and the
* power-up run is judged by where it ends (cm_zero_end_mv).
.control
* reltol 1e-3 moves each ratio by under 0.004 against 1e-4 (design note 28)
option reltol=1e-3
tran 2n 8.03u uic
linearize v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
let dt    = time[1] - time[0]
let half  = vdd/2
let length = vector(3)
let length[0] = 28
let length[1] = 9
let length[2] = 9

let position = 1
while position le 2
  let first = vector(3)
  if position eq 1
    let cm   = (v(xdut.o1p) + v(xdut.o1n))/2
    let read = 59e-9
    let first[1] = 28
    let first[2] = 46
  else
    let cm   = (v(xdut.o2p) + v(xdut.o2n))/2
    let read = 121e-9
    let first[1] = 37
    let first[2] = 55
  end
  let first[0] = 0
  let err = vector(64)
  let k = 0
  while k lt 64
    let idx = floor((read + period*k)/dt)
    let err[k] = cm[idx] - half
    let k = k + 1
  end

  let ratio = vector(3)
  let run = 0
  while run lt 3
    let start = first[run]
    let stop  = start + length[run] - 1
    let final = err[stop]
    let worst = 0
    let counted = 0
    let k = start
    while k lt stop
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
  let cm_ratio_minus = ratio[1]
  let cm_ratio_plus  = ratio[2]
  let cm_ratio       = max(ratio[1], ratio[2])
  let cm_zero_end_mv = abs(err[27]) * 1000
  let cm_zero_signed_mv = err[27] * 1000
  print cm_ratio_zero cm_zero_signed_mv cm_zero_end_mv cm_ratio_plus cm_ratio_minus cm_ratio
  let position = position + 1
end
.endc

.end
