ATALF CMFB amplifier input offset
* =============================================================================
* cmfb_offset.sp : input offset of the CMFB integrator amplifier at DC
* =============================================================================

.include circuits/atalf_cmfb.spice

.csparam vdd = {vdd}

* -----------------------------------------------------------------------------
* Supply, bias, CMFB held on
* -----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Xbias  vdd    vbp  vbn  vbc  vdd  0  atalf_bias
.nodeset v(vbp)={vdd - 0.5} v(vbn)=0.45

Von    on     0  {vdd}
Vonb   onb    0  0
Voutp  outp   0  {vdd/2}
Voutn  outn   0  {vdd/2}
Xcmfb  outp   outn  cmc  on  onb  vbp  vdd  0  atalf_cmfb

* The op-amp's cmc loads are 2u/1u PMOS at the reference current, like the vbp
* diode, so cmc is held at vbp and its current read through Vsense.
Ecmc   cmcref 0  vbp  0  1
Vsense cmc    cmcref  0

* The summing node has no DC path of its own, so it is driven here and swept.
Vsum   xcmfb.sum  0  0

* -----------------------------------------------------------------------------
* Offset: the summing node level at which the amplifier's output current is zero
* -----------------------------------------------------------------------------
.control
op
print v(vbp) v(xcmfb.tail) v(xcmfb.diodea) v(xcmfb.diodeb) v(xcmfb.mirror)
dc Vsum -0.04 0.04 0.05m
meas dc sum_zero when i(vsense)=0
let cmfb_offset_mv = sum_zero * 1000
print cmfb_offset_mv
.endc

.end
