vcmdiv: mid-supply divider accuracy and current
* =============================================================================
* vcmdiv.sp : mid-supply divider level and supply current
* =============================================================================

.param vdd=1.2
.csparam vdd={vdd}

* -----------------------------------------------------------------------------
* Divider, enabled
* -----------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
XVCM  vdd vcm vdd 0 atalf_vcm

* neighbour load and the input source reference
Cload vcm 0 1p
Eref  ref 0 vcm 0 1
Rref  ref 0 10k

* -----------------------------------------------------------------------------
* Divider, disabled
* -----------------------------------------------------------------------------
Vddoff   vddoff 0 {vdd}
XVCMOFF  0 vcmoff vddoff 0 atalf_vcm
Cloadoff vcmoff 0 1p

.save v(vcm) v(vcmoff) i(Vdd) i(Vddoff)

.control
tran 5n 4u 0 20n

let idiv     = -i(Vdd)*1e6
let idiv_off = -i(Vddoff)*1e6
let vcm_mv   = (v(vcm) - vdd/2)*1e3
meas tran idiv_ua       avg idiv     from=3u to=4u
meas tran idiv_off_ua   avg idiv_off from=3u to=4u
meas tran vcm_offset_mv avg vcm_mv   from=3u to=4u
let vcm_err_mv = abs(vcm_offset_mv)
print vcm_err_mv
.endc

.end
