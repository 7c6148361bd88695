clkorder: phase order of the clock buffers
* =============================================================================
* clkorder.sp : edge order and delays of the clock buffers in the filter
* =============================================================================

* The buffers drive the network's switches, the op-amps' enables and their
* wiring inside the whole filter.
.include benches/filter_fixture.inc

.csparam vdd = {vdd}

Vsignal signal 0 0

.save v(phi1) v(phi2) v(xdut.p1) v(xdut.p1b) v(xdut.p1d) v(xdut.p1db)
+ v(xdut.p2) v(xdut.p2b) v(xdut.p2d) v(xdut.p2db)

* Edges are counted from the start of cycle 4, after the supply ramp.
.control
tran 10p 0.76u 0 100p

let time_ns = time*1e9
setscale time_ns
let from = 4*125
let half = vdd/2
let low  = 0.2
let high = vdd - 0.2

* delay from phi, second period
meas tran delay_p1_rise_ns trig v(phi1) val=$&half rise=1 td=$&from targ v(xdut.p1) val=$&half rise=1 td=$&from
meas tran delay_p1_fall_ns trig v(phi1) val=$&half fall=1 td=$&from targ v(xdut.p1) val=$&half fall=1 td=$&from
meas tran delay_p2_rise_ns trig v(phi2) val=$&half rise=1 td=$&from targ v(xdut.p2) val=$&half rise=1 td=$&from
meas tran delay_p2_fall_ns trig v(phi2) val=$&half fall=1 td=$&from targ v(xdut.p2) val=$&half fall=1 td=$&from
compose delays values $&delay_p1_rise_ns $&delay_p1_fall_ns $&delay_p2_rise_ns $&delay_p2_fall_ns
let p_delay_ns     = vecmax(delays)
let p_delay_min_ns = vecmin(delays)

* delayed copies after raw phases
meas tran delay_d1_rise_ns trig v(xdut.p1) val=$&half rise=1 td=$&from targ v(xdut.p1d) val=$&half rise=1 td=$&from
meas tran delay_d1_fall_ns trig v(xdut.p1) val=$&half fall=1 td=$&from targ v(xdut.p1d) val=$&half fall=1 td=$&from
meas tran delay_d2_rise_ns trig v(xdut.p2) val=$&half rise=1 td=$&from targ v(xdut.p2d) val=$&half rise=1 td=$&from
meas tran delay_d2_fall_ns trig v(xdut.p2) val=$&half fall=1 td=$&from targ v(xdut.p2d) val=$&half fall=1 td=$&from
compose ddelays values $&delay_d1_rise_ns $&delay_d1_fall_ns $&delay_d2_rise_ns $&delay_d2_fall_ns
let delay_d_min_ns = vecmin(ddelays)
let delay_d_max_ns = vecmax(ddelays)

* complements against their phases
meas tran skew_b1_rise_ns trig v(xdut.p1) val=$&half rise=1 td=$&from targ v(xdut.p1b) val=$&half fall=1 td=$&from
meas tran skew_db1_rise_ns trig v(xdut.p1d) val=$&half rise=1 td=$&from targ v(xdut.p1db) val=$&half fall=1 td=$&from
meas tran skew_b1_fall_ns trig v(xdut.p1) val=$&half fall=1 td=$&from targ v(xdut.p1b) val=$&half rise=1 td=$&from
meas tran skew_db1_fall_ns trig v(xdut.p1d) val=$&half fall=1 td=$&from targ v(xdut.p1db) val=$&half rise=1 td=$&from
meas tran skew_b2_rise_ns trig v(xdut.p2) val=$&half rise=1 td=$&from targ v(xdut.p2b) val=$&half fall=1 td=$&from
meas tran skew_db2_rise_ns trig v(xdut.p2d) val=$&half rise=1 td=$&from targ v(xdut.p2db) val=$&half fall=1 td=$&from
meas tran skew_b2_fall_ns trig v(xdut.p2) val=$&half fall=1 td=$&from targ v(xdut.p2b) val=$&half rise=1 td=$&from
meas tran skew_db2_fall_ns trig v(xdut.p2d) val=$&half fall=1 td=$&from targ v(xdut.p2db) val=$&half rise=1 td=$&from
compose skews values $&skew_b1_rise_ns $&skew_b1_fall_ns $&skew_b2_rise_ns $&skew_b2_fall_ns
compose dskews values $&skew_db1_rise_ns $&skew_db1_fall_ns $&skew_db2_rise_ns $&skew_db2_fall_ns
let pb_skew_ns  = vecmax(abs(skews))
let pdb_skew_ns = vecmax(abs(dskews))

* non-overlap at 0.2 V from either rail
meas tran gap_12_ns trig v(xdut.p1) val=$&low fall=1 td=$&from targ v(xdut.p2) val=$&low rise=1 td=$&from
meas tran gap_21_ns trig v(xdut.p2) val=$&low fall=1 td=$&from targ v(xdut.p1) val=$&low rise=2 td=$&from
meas tran gapb_12_ns trig v(xdut.p1b) val=$&high rise=1 td=$&from targ v(xdut.p2b) val=$&high fall=1 td=$&from
meas tran gapb_21_ns trig v(xdut.p2b) val=$&high rise=1 td=$&from targ v(xdut.p1b) val=$&high fall=2 td=$&from
meas tran gapd_12_ns trig v(xdut.p1d) val=$&low fall=1 td=$&from targ v(xdut.p2d) val=$&low rise=1 td=$&from
meas tran gapd_21_ns trig v(xdut.p2d) val=$&low fall=1 td=$&from targ v(xdut.p1d) val=$&low rise=2 td=$&from
meas tran gapdb_12_ns trig v(xdut.p1db) val=$&high rise=1 td=$&from targ v(xdut.p2db) val=$&high fall=1 td=$&from
meas tran gapdb_21_ns trig v(xdut.p2db) val=$&high rise=1 td=$&from targ v(xdut.p1db) val=$&high fall=2 td=$&from
compose gaps values $&gap_12_ns $&gap_21_ns $&gapb_12_ns $&gapb_21_ns $&gapd_12_ns $&gapd_21_ns $&gapdb_12_ns $&gapdb_21_ns
let nonoverlap_min_ns = vecmin(gaps)

print p_delay_ns p_delay_min_ns delay_d_min_ns delay_d_max_ns pb_skew_ns pdb_skew_ns nonoverlap_min_ns
.endc

.end
