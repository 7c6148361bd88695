ATALF cmtone: op-amp output common mode while filtering a 0.5 Vpp tone
* =============================================================================
* cmtone.sp : output common mode of A1 and A2 with a tone
* =============================================================================

.include benches/filter_fixture.inc

* The output common mode follows the op-amps' output levels, not their rate,
* because every phase starts from VDD. A tone of 32 samples a period
* (250 kHz, 0.26 dB down) started 2.5 periods in brings both extremes of A1
* and A2 into the 29 samples after the bias has settled, each two samples from
* the record's ends, where the 100 kHz tone of the THD row would need 60
* (design note 49). The input is 0.55 Vpp differential, so that the output
* reaches 0.5 Vpp at every corner.
.param ftone = {1 / (32 * period)}
.param swing = 0.55
Vsignal signal 0 SIN(0 {swing / 2} {ftone} {2.5 * period})

.save v(vdd) v(phi1) v(phi2) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* reltol 1e-3, rshunt and the 2 ns step as in the cm bench (design notes 28
* and 41)
option reltol=1e-3 rshunt=1e12
tran 2n 6.155u 0 2n
wrdata wave.dat v(vdd) v(phi1) v(phi2) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.endc

.end
