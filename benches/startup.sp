startup: constant-gm reference after a supply ramp
* =============================================================================
* startup.sp : bias reference current after a supply ramp
* =============================================================================

* The blocks are placed as atalf_filter connects them, because the shared
* fixture clocks the filter throughout and 155 us of it would take about 1240
* periods. The filter's wire loads and divider are left out. With them, the
* readings at tt moved by under 4 nA.
.include circuits/atalf_amp.spice

.param ramp_us = 100
.param period  = 125n
.param tread   = {ramp_us*1u + 5u}
.param tlate   = {tread + 50u}
.param tburst1 = {tread - 0.5u}
.param tburst2 = {tlate - 0.5u}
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
Vck1r  ck1r  0     PULSE(0 1 {tburst1 + 1n}    1n 1n 57.5n {period} 5)
Vck1l  ck1   ck1r  PULSE(0 1 {tburst2 + 1n}    1n 1n 57.5n {period} 5)
Vck2r  ck2r  0     PULSE(0 1 {tburst1 + 63.5n} 1n 1n 57.5n {period} 5)
Vck2l  ck2   ck2r  PULSE(0 1 {tburst2 + 63.5n} 1n 1n 57.5n {period} 5)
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
* Return-to-zero input at zero signal
* -----------------------------------------------------------------------------
* The input lies at VDD/2 in phase 2 and at VDD otherwise, so that C_DC
* cancels the charge of C_IN. It rests at VDD between the bursts.
Vrtzr  rtzr  0     PULSE(0 1 {tburst1 + 65.5n} 2n 2n 57.5n {period} 5)
Vrtz   rtz   rtzr  PULSE(0 1 {tburst2 + 65.5n} 2n 2n 57.5n {period} 5)
Binput inputs 0    V = v(vdd) - 0.5 * v(rtz) * v(vdd)
Rinp   inputs vinp 500
Rinn   inputs vinn 500

* -----------------------------------------------------------------------------
* Both amplifiers with their CMFBs, switched through the network
* -----------------------------------------------------------------------------
XNET   vinp vinn x1p x1n o1p o1n x2p x2n o2p o2n
+      p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 atalf_scnet

XA1    x1p x1n o1p o1n p1d p1db vbp vbn vbc vdd 0 atalf_amp
XA2    x2p x2n o2p o2n p2d p2db vbp vbn vbc vdd 0 atalf_amp

* the C_DC plate latch has no preferred state before the first p1 edge
.nodeset v(xnet.hold)=0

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
