startup: constant-gm reference after a supply ramp
* =============================================================================
* startup.sp : bias reference current after a supply ramp
* =============================================================================

.include circuits/atalf_amp.spice

.param ramp_us = 100
.param period  = 125n
.param tread   = {ramp_us*1u + 5u}
.param tlate   = {tread + 50u}
.csparam ramp_us = {ramp_us}
.csparam period  = {period}

* -----------------------------------------------------------------------------
* Supply, clocks and bias
* -----------------------------------------------------------------------------
* The clocks switch for four periods before each reading and one after, so
* that the switch kicks on vbp are present when it is read. They are pulse
* trains of five periods, because a gated clock still sets a breakpoint at
* every edge while idle.
Vdd    vdd   0     PWL(0 0 {ramp_us*1u} {vdd})
Vck1r  ck1r  0     PULSE(0 1 {tread - 0.5u + 1n}    1n 1n 57.5n {period} 5)
Vck1l  ck1   ck1r  PULSE(0 1 {tlate - 0.5u + 1n}    1n 1n 57.5n {period} 5)
Vck2r  ck2r  0     PULSE(0 1 {tread - 0.5u + 63.5n} 1n 1n 57.5n {period} 5)
Vck2l  ck2   ck2r  PULSE(0 1 {tlate - 0.5u + 63.5n} 1n 1n 57.5n {period} 5)
Bphi1  phi1s 0     V = v(vdd) * v(ck1)
Bphi2  phi2s 0     V = v(vdd) * v(ck2)
Rphi1  phi1s phi1  100
Rphi2  phi2s phi2  100

XCLK   phi1 phi2 vdd p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 atalf_clk
XBIAS  vdd vbp vbn vbc vdd 0 atalf_bias

* -----------------------------------------------------------------------------
* Reference readout
* -----------------------------------------------------------------------------
XMREAD read vbp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vread  read 0 0.4

* -----------------------------------------------------------------------------
* Both amplifiers with their CMFBs, switched by the clock buffers
* -----------------------------------------------------------------------------
Vinput input 0 0

XAMP1 input input out1p out1n p1d p1db vbp vbn vbc vdd 0 atalf_amp
XAMP2 input input out2p out2n p2d p2db vbp vbn vbc vdd 0 atalf_amp

* integrator loads
Cout1p out1p 0 3.24p
Cout1n out1n 0 3.24p
Cout2p out2p 0 3.42p
Cout2n out2n 0 3.42p

.save i(Vread) v(vbp) v(vbn) v(vbc) v(p1d) v(p2d)

* The reference is averaged over the clock period that ends at each reading.
.control
let t_read = ramp_us*1e-6 + 5e-6
let t_late = t_read + 50e-6
let t_stop = t_late + 0.2e-6
* an average current within 5%, which reltol 1e-3 resolves (design note 28)
option reltol=1e-3
tran 20n $&t_stop 0 200n

let iread_ua = i(Vread)*1e6
let from_read = t_read - period
let from_late = t_late - period
meas tran ibias_ua      avg iread_ua from=$&from_read to=$&t_read
meas tran ibias_late_ua avg iread_ua from=$&from_late to=$&t_late
let ibias_ratio = ibias_ua/ibias_late_ua
print ibias_ratio
.endc

.end
