ATALF amp_cm: output common mode of the drawn op-amp in the filter
* =============================================================================
* amp_cm.sp : output common mode of atalf_amp in both positions
* =============================================================================

* Only atalf_amp is a cell of its own configuration, so the other blocks
* come in as files.
.include circuits/atalf_scnet.spice
.include circuits/atalf_bias.spice
.include circuits/atalf_vcm.spice
.include circuits/atalf_clk.spice

.include benches/filter_fixture.inc

.csparam vdd  = {vdd}

* zero signal
Vsignal signal 0 0

.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)

* Each op-amp's common mode is read 1 ns before its phase falls, in the last
* 10 of 20 cycles. The worse of the two sets the figure.
.control
* reltol 1e-3 as in the filter's cm bench (design note 28)
option reltol=1e-3
tran 2n 2.53u 0 2n
linearize v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
let dt  = time[1] - time[0]
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2 - vdd/2
let cm2 = (v(xdut.o2p) + v(xdut.o2n))/2 - vdd/2
let cm_a1_mv = 0
let cm_a2_mv = 0
let k = 10
while k lt 20
  let first  = cm1[floor((59e-9 + 125e-9*k)/dt)] * 1000
  let second = cm2[floor((121e-9 + 125e-9*k)/dt)] * 1000
  if abs(first) gt abs(cm_a1_mv)
    let cm_a1_mv = first
  end
  if abs(second) gt abs(cm_a2_mv)
    let cm_a2_mv = second
  end
  let k = k + 1
end
let err_a1_mv = abs(cm_a1_mv)
let err_a2_mv = abs(cm_a2_mv)
let err_mv = max(err_a1_mv, err_a2_mv)
print cm_a1_mv cm_a2_mv err_a1_mv err_a2_mv err_mv
.endc

.end
