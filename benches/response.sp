ATALF response: sampled step response of the whole filter
* =============================================================================
* response.sp : whole-filter step response for the corner
* =============================================================================

.include benches/filter_fixture.inc

.param tstep  = {10 * period + 30n}
.param step   = 0.1

* The step lands in phase 1, while the input sits at VDD. The impulse response
* has fallen below 1e-4 about 40 samples later, and the record keeps 44.
Bsignal signal 0 V = {step} * u(time - {tstep})

.save v(phi1) v(phi2) v(vinp) v(vinn) v(voutp) v(voutn) v(vcm) v(xdut.p2)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* reltol 1e-3 moves f3db by 0.03 kHz against 1e-4 (design note 28)
option reltol=1e-3
tran 2n 7.03u
wrdata wave.dat v(phi2) v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.p2)
.endc

.end
