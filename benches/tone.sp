ATALF tone: 100 kHz return-to-zero tone through the whole filter
* =============================================================================
* tone.sp : whole-filter coherent tone for THD and power
* =============================================================================

.include benches/filter_fixture.inc

.param ftone  = {1 / (80 * period)}

* The input is 0.53 Vpp differential, so that the output reaches 0.5 Vpp at
* any gain down to the -0.5 dB that the function row allows.
.param swing  = 0.53

Vsignal signal 0 SIN(0 {swing / 2} {ftone})

.save v(phi1) v(phi2) v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.o1p) v(xdut.o1n) v(vdd) i(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* reltol 1e-3 gives the harmonics of a 1e-5 run within 3 dB, where 1e-4 put
* a false third harmonic at -83 dB (design note 28)
option reltol=1e-3
tran 2n 15.28u
wrdata wave.dat v(phi1) v(phi2) v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.o1p) v(xdut.o1n) v(vdd) i(vdd)
.endc

.end
