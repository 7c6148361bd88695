ATALF amp_cm: output common mode of the drawn op-amp in the filter
* =============================================================================
* amp_cm.sp : output common mode of atalf_amp in both positions
* =============================================================================

* Only atalf_amp is a cell of its own configuration, so the other blocks
* come in as files.
.include circuits/atalf_filter.spice
.include circuits/atalf_scnet.spice
.include circuits/atalf_bias.spice
.include circuits/atalf_vcm.spice
.include circuits/atalf_clk.spice

.param period = 125n
.csparam vdd  = {vdd}
.param ramp   = 1u

* -----------------------------------------------------------------------------
* Supply, enable, clocks
* -----------------------------------------------------------------------------
Vdd    vdd   0     PWL(0 0 {ramp} {vdd})
* the receiver's clock driver shares the ramping supply
Vck1   ck1   0     PULSE(0 1 1n 1n 1n 57.5n {period})
Vck2   ck2   0     PULSE(0 1 63.5n 1n 1n 57.5n {period})
Bphi1  phi1s 0     V = v(vdd) * v(ck1)
Bphi2  phi2s 0     V = v(vdd) * v(ck2)
Rphi1  phi1s phi1  100
Rphi2  phi2s phi2  100

* -----------------------------------------------------------------------------
* Return-to-zero input
* -----------------------------------------------------------------------------
* no signal: the valid level is the common mode of vcm
Vrtz   rtz   0     PULSE(0 1 65.5n 2n 2n 57.5n {period})
Binp   vinps 0     V = v(vdd) - v(rtz) * (v(vdd) - v(vcm))
Binn   vinns 0     V = v(vdd) - v(rtz) * (v(vdd) - v(vcm))
Rinp   vinps vinp  500
Rinn   vinns vinn  500

* -----------------------------------------------------------------------------
* Filter and its neighbours
* -----------------------------------------------------------------------------
Xdut   vinp vinn voutp voutn vcm phi1 phi2 vdd vdd 0 atalf_filter

* next stage input capacitors and the neighbours on vcm
XCloadp voutp 0 cap_cmim w=25.8u l=25.8u
XCloadn voutn 0 cap_cmim w=25.8u l=25.8u
XCvcm   vcm   0 cap_cmim w=25.8u l=25.8u

.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)

* the C_DC plate latch has no preferred state before the first p1d edge
.nodeset v(xdut.xnet.hold)=0

* Each op-amp's common mode is read 1 ns before its phase falls, in the last
* 10 of 40 cycles. The worse of the two sets the figure.
.control
tran 2n 5.03u
linearize v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
let dt  = time[1] - time[0]
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2 - vdd/2
let cm2 = (v(xdut.o2p) + v(xdut.o2n))/2 - vdd/2
let cm_a1_mv = 0
let cm_a2_mv = 0
let k = 30
while k lt 40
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
