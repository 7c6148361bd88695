clkorder: phase order of the clock buffers
* =============================================================================
* clkorder.sp : edge order and delays of the clock buffers
* =============================================================================

.param vdd=1.2
.csparam vdd={vdd}

* -----------------------------------------------------------------------------
* Supply and phases
* -----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vphi1 phi1s 0 PULSE(0 {vdd} 1n 1n 1n 57.5n 125n)
Vphi2 phi2s 0 PULSE(0 {vdd} 63.5n 1n 1n 57.5n 125n)
Rphi1 phi1s phi1 100
Rphi2 phi2s phi2 100

XCLK phi1 phi2 vdd p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 atalf_clk

* -----------------------------------------------------------------------------
* Switch and op-amp loads
* -----------------------------------------------------------------------------
Cp1   p1   0 0.4p
Cp2   p2   0 0.4p
Cp1b  p1b  0 0.1p
Cp2b  p2b  0 0.1p
Cp1d  p1d  0 0.5p
Cp2d  p2d  0 0.5p
Cp1db p1db 0 0.3p
Cp2db p2db 0 0.3p

.save v(phi1) v(phi2) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(Vdd)

.control
tran 10p 300n 0 20p
let isupply_ua = -i(Vdd)*1e6
meas tran iclk_ua avg isupply_ua from=50n to=300n

let time_ns = time*1e9
setscale time_ns
let half = vdd/2
let low  = 0.2
let high = vdd - 0.2

* delay from phi, second period
meas tran delay_p1_rise_ns trig v(phi1) val=$&half rise=2 targ v(p1) val=$&half rise=2
meas tran delay_p1_fall_ns trig v(phi1) val=$&half fall=2 targ v(p1) val=$&half fall=2
meas tran delay_p2_rise_ns trig v(phi2) val=$&half rise=2 targ v(p2) val=$&half rise=2
meas tran delay_p2_fall_ns trig v(phi2) val=$&half fall=2 targ v(p2) val=$&half fall=2
compose delays values $&delay_p1_rise_ns $&delay_p1_fall_ns $&delay_p2_rise_ns $&delay_p2_fall_ns
let p_delay_ns     = vecmax(delays)
let p_delay_min_ns = vecmin(delays)

* delayed copies after raw phases
meas tran delay_d1_rise_ns trig v(p1) val=$&half rise=2 targ v(p1d) val=$&half rise=2
meas tran delay_d1_fall_ns trig v(p1) val=$&half fall=2 targ v(p1d) val=$&half fall=2
meas tran delay_d2_rise_ns trig v(p2) val=$&half rise=2 targ v(p2d) val=$&half rise=2
meas tran delay_d2_fall_ns trig v(p2) val=$&half fall=2 targ v(p2d) val=$&half fall=2
compose ddelays values $&delay_d1_rise_ns $&delay_d1_fall_ns $&delay_d2_rise_ns $&delay_d2_fall_ns
let delay_d_min_ns = vecmin(ddelays)
let delay_d_max_ns = vecmax(ddelays)

* complements against their phases
meas tran skew_b1_rise_ns trig v(p1) val=$&half rise=2 targ v(p1b) val=$&half fall=2
meas tran skew_db1_rise_ns trig v(p1d) val=$&half rise=2 targ v(p1db) val=$&half fall=2
meas tran skew_b1_fall_ns trig v(p1) val=$&half fall=2 targ v(p1b) val=$&half rise=2
meas tran skew_db1_fall_ns trig v(p1d) val=$&half fall=2 targ v(p1db) val=$&half rise=2
meas tran skew_b2_rise_ns trig v(p2) val=$&half rise=2 targ v(p2b) val=$&half fall=2
meas tran skew_db2_rise_ns trig v(p2d) val=$&half rise=2 targ v(p2db) val=$&half fall=2
meas tran skew_b2_fall_ns trig v(p2) val=$&half fall=2 targ v(p2b) val=$&half rise=2
meas tran skew_db2_fall_ns trig v(p2d) val=$&half fall=2 targ v(p2db) val=$&half rise=2
compose skews values $&skew_b1_rise_ns $&skew_b1_fall_ns $&skew_b2_rise_ns $&skew_b2_fall_ns
compose dskews values $&skew_db1_rise_ns $&skew_db1_fall_ns $&skew_db2_rise_ns $&skew_db2_fall_ns
let pb_skew_ns  = vecmax(abs(skews))
let pdb_skew_ns = vecmax(abs(dskews))

* non-overlap at 0.2 V from either rail
meas tran gap_12_ns trig v(p1) val=$&low fall=2 targ v(p2) val=$&low rise=2
meas tran gap_21_ns trig v(p2) val=$&low fall=2 targ v(p1) val=$&low rise=3
meas tran gapb_12_ns trig v(p1b) val=$&high rise=2 targ v(p2b) val=$&high fall=2
meas tran gapb_21_ns trig v(p2b) val=$&high rise=2 targ v(p1b) val=$&high fall=3
meas tran gapd_12_ns trig v(p1d) val=$&low fall=2 targ v(p2d) val=$&low rise=2
meas tran gapd_21_ns trig v(p2d) val=$&low fall=2 targ v(p1d) val=$&low rise=3
meas tran gapdb_12_ns trig v(p1db) val=$&high rise=2 targ v(p2db) val=$&high fall=2
meas tran gapdb_21_ns trig v(p2db) val=$&high rise=2 targ v(p1db) val=$&high fall=3
compose gaps values $&gap_12_ns $&gap_21_ns $&gapb_12_ns $&gapb_21_ns $&gapd_12_ns $&gapd_21_ns $&gapdb_12_ns $&gapdb_21_ns
let nonoverlap_min_ns = vecmin(gaps)

print p_delay_ns p_delay_min_ns delay_d_min_ns delay_d_max_ns pb_skew_ns pdb_skew_ns nonoverlap_min_ns
.endc

.end
