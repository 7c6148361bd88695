ATALF cm: op-amp output common mode after a supply ramp
* =============================================================================
* cm.sp : op-amp output common mode from power-up
* =============================================================================

.include benches/filter_fixture.inc

* no signal: the valid level is vcm
Vsignal signal 0 0

.save v(vdd) v(phi1) v(phi2) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
+ v(xdut.xa1.xcmfb_sum) v(xdut.xa2.xcmfb_sum)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* The figure is a level settled to a few tenths of a mV: reltol 1e-3 moves it
* by under 0.7 mV against 1e-4 and runs 2.3 times faster. At that tolerance
* mismatch samples stopped on a too small timestep at a phi1 edge, which
* 1 TOhm from every node to ground and a 2 ns maximum step avoid (design
* notes 28 and 41).
option reltol=1e-3 rshunt=1e12
tran 2n 2.28u 0 2n
wrdata wave.dat v(vdd) v(phi1) v(phi2) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.xa1.xcmfb_sum) v(xdut.xa2.xcmfb_sum)
.endc

.end
