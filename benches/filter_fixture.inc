* =============================================================================
* filter_fixture.inc : supply, clocks, input and loads of the whole filter
* =============================================================================

.include circuits/atalf_filter.spice

.param period = 125n
.param ramp   = 0.25u

* -----------------------------------------------------------------------------
* Supply and clocks
* -----------------------------------------------------------------------------
* The filter powers up from a supply ramp, which avoids an operating point of
* the whole circuit at full supply (it fails to converge at slow_cold). The
* receiver's clock driver shares the ramping supply.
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
* The upstream stage is valid in phase 2 and returns to VDD 2 ns after phi2
* has fallen. Its valid level is vcm plus and minus half of v(signal), which
* each deck drives.
Vrtz   rtz   0     PULSE(0 1 65.5n 2n 2n 57.5n {period})
Binp   vinps 0     V = v(vdd) - v(rtz) * (v(vdd) - v(vcm) - 0.5 * v(signal))
Binn   vinns 0     V = v(vdd) - v(rtz) * (v(vdd) - v(vcm) + 0.5 * v(signal))
Rinp   vinps vinp  500
Rinn   vinns vinn  500

* -----------------------------------------------------------------------------
* Filter and its neighbours
* -----------------------------------------------------------------------------
Xdut   vinp vinn voutp voutn vcm phi1 phi2 vdd vdd 0 atalf_filter

* next stage's C_IN on each output, the neighbours on vcm
XCloadp voutp 0 cap_cmim w=25.8u l=25.8u
XCloadn voutn 0 cap_cmim w=25.8u l=25.8u
XCvcm   vcm   0 cap_cmim w=25.8u l=25.8u

* the C_DC plate latch has no preferred state before the first p1d edge
.nodeset v(xdut.xnet.hold)=0
