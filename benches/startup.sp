startup: constant-gm reference after a supply ramp
* =============================================================================
* startup.sp : bias reference current after a supply ramp
* =============================================================================

.include circuits/atalf_amp.spice

.param vdd=1.2
.param ramp_us=100
.csparam ramp_us={ramp_us}

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------
Vdd vdd 0 PWL(0 0 {ramp_us*1u} {vdd})

XBIAS vdd vbp vbn vbc vdd 0 atalf_bias

* -----------------------------------------------------------------------------
* Reference readout
* -----------------------------------------------------------------------------
XMREAD read vbp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vread  read 0 0.4

* -----------------------------------------------------------------------------
* Both amplifiers with their CMFBs, held on
* -----------------------------------------------------------------------------
Vinput input 0 0

XAMP1 input input out1p out1n vdd 0 vbp vbn vbc vdd 0 atalf_amp
XAMP2 input input out2p out2n vdd 0 vbp vbn vbc vdd 0 atalf_amp

* integrator loads
Cout1p out1p 0 3.24p
Cout1n out1n 0 3.24p
Cout2p out2p 0 3.42p
Cout2n out2n 0 3.42p

.save i(Vread) v(vbp) v(vbn) v(vbc) i(Vdd)

.control
let t_read = ramp_us*1e-6 + 5e-6
let t_late = t_read + 50e-6
let t_stop = t_read + 55e-6
tran 20n $&t_stop 0 200n

let iread_ua = i(Vread)*1e6
meas tran ibias_ua      find iread_ua at=$&t_read
meas tran ibias_late_ua find iread_ua at=$&t_late
let ibias_ratio = ibias_ua/ibias_late_ua
print ibias_ratio
.endc

.end
