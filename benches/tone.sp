ATALF tone: 100 kHz return-to-zero tone through the whole filter
* =============================================================================
* tone.sp : whole-filter coherent tone for THD and power
* =============================================================================

.include circuits/atalf_filter.spice

.param period = 125n
.param ramp   = 1u
.param ftone  = {1 / (80 * period)}
.param swing  = 0.5

* -----------------------------------------------------------------------------
* Supply, enable, clocks
* -----------------------------------------------------------------------------
* The filter powers up from a supply ramp, which avoids an operating point
* of the whole circuit at full supply (it fails to converge at slow_cold).
* The receiver's clock driver shares the ramping supply.
Vdd    vdd   0     PWL(0 0 {ramp} {vdd})
Vck1   ck1   0     PULSE(0 1 1n 1n 1n 57.5n {period})
Vck2   ck2   0     PULSE(0 1 63.5n 1n 1n 57.5n {period})
Bphi1  phi1s 0     V = v(vdd) * v(ck1)
Bphi2  phi2s 0     V = v(vdd) * v(ck2)
Rphi1  phi1s phi1  100
Rphi2  phi2s phi2  100

* -----------------------------------------------------------------------------
* Return-to-zero input
* -----------------------------------------------------------------------------
* swing is the differential peak-to-peak level of the valid samples
Vrtz   rtz   0     PULSE(0 1 65.5n 2n 2n 57.5n {period})
Binp   vinps 0     V = v(vdd) - v(rtz) * (v(vdd) - v(vcm) - 0.25 * {swing} * sin(2 * pi * {ftone} * time))
Binn   vinns 0     V = v(vdd) - v(rtz) * (v(vdd) - v(vcm) + 0.25 * {swing} * sin(2 * pi * {ftone} * time))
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

.save v(phi2) v(vinp) v(vinn) v(voutp) v(voutn) v(vdd) i(vdd)

* the C_DC plate latch has no preferred state before the first p1d edge
.nodeset v(xdut.xnet.hold)=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2n 15.76u
wrdata wave.dat v(phi2) v(vinp) v(vinn) v(voutp) v(voutn) v(vdd) i(vdd)
.endc

.end
