ATALF op-amp operating point at the end of an on phase
* =============================================================================
* opamp_op.sp : headroom, gain and switch overdrive of A1 and A2
* =============================================================================

.include benches/filter_fixture.inc

.param cycles = 20
.param read_time  = {ramp + cycles * period}
.csparam read_time = {read_time}

* zero signal
Vsignal signal 0 0

* device quantities read at the end of each on phase
.save @n.xdut.xa1.xopamp.xminp.nsg13_lv_pmos[vds]
.save @n.xdut.xa1.xopamp.xminp.nsg13_lv_pmos[vdss]
.save @n.xdut.xa1.xopamp.xminp.nsg13_lv_pmos[gm]
.save @n.xdut.xa1.xopamp.xminp.nsg13_lv_pmos[gds]
.save @n.xdut.xa1.xopamp.xminn.nsg13_lv_pmos[vds]
.save @n.xdut.xa1.xopamp.xminn.nsg13_lv_pmos[vdss]
.save @n.xdut.xa1.xopamp.xminn.nsg13_lv_pmos[gm]
.save @n.xdut.xa1.xopamp.xminn.nsg13_lv_pmos[gds]
.save @n.xdut.xa1.xopamp.xmsinkp.nsg13_lv_nmos[vds]
.save @n.xdut.xa1.xopamp.xmsinkp.nsg13_lv_nmos[vdss]
.save @n.xdut.xa1.xopamp.xmsinkp.nsg13_lv_nmos[gm]
.save @n.xdut.xa1.xopamp.xmsinkp.nsg13_lv_nmos[gds]
.save @n.xdut.xa1.xopamp.xmsinkn.nsg13_lv_nmos[vds]
.save @n.xdut.xa1.xopamp.xmsinkn.nsg13_lv_nmos[vdss]
.save @n.xdut.xa1.xopamp.xmsinkn.nsg13_lv_nmos[gm]
.save @n.xdut.xa1.xopamp.xmsinkn.nsg13_lv_nmos[gds]
.save @n.xdut.xa1.xopamp.xmcasp.nsg13_lv_nmos[vds]
.save @n.xdut.xa1.xopamp.xmcasp.nsg13_lv_nmos[vdss]
.save @n.xdut.xa1.xopamp.xmcasp.nsg13_lv_nmos[gm]
.save @n.xdut.xa1.xopamp.xmcasp.nsg13_lv_nmos[gds]
.save @n.xdut.xa1.xopamp.xmcasp.nsg13_lv_nmos[gmb]
.save @n.xdut.xa1.xopamp.xmcasn.nsg13_lv_nmos[vds]
.save @n.xdut.xa1.xopamp.xmcasn.nsg13_lv_nmos[vdss]
.save @n.xdut.xa1.xopamp.xmcasn.nsg13_lv_nmos[gm]
.save @n.xdut.xa1.xopamp.xmcasn.nsg13_lv_nmos[gds]
.save @n.xdut.xa1.xopamp.xmcasn.nsg13_lv_nmos[gmb]
.save @n.xdut.xa1.xopamp.xmloadp.nsg13_lv_pmos[vds]
.save @n.xdut.xa1.xopamp.xmloadp.nsg13_lv_pmos[vdss]
.save @n.xdut.xa1.xopamp.xmloadp.nsg13_lv_pmos[gm]
.save @n.xdut.xa1.xopamp.xmloadp.nsg13_lv_pmos[gds]
.save @n.xdut.xa1.xopamp.xmloadn.nsg13_lv_pmos[vds]
.save @n.xdut.xa1.xopamp.xmloadn.nsg13_lv_pmos[vdss]
.save @n.xdut.xa1.xopamp.xmloadn.nsg13_lv_pmos[gm]
.save @n.xdut.xa1.xopamp.xmloadn.nsg13_lv_pmos[gds]
.save @n.xdut.xa1.xopamp.xmctrlp.nsg13_lv_pmos[vds]
.save @n.xdut.xa1.xopamp.xmctrlp.nsg13_lv_pmos[vdss]
.save @n.xdut.xa1.xopamp.xmctrlp.nsg13_lv_pmos[gm]
.save @n.xdut.xa1.xopamp.xmctrlp.nsg13_lv_pmos[gds]
.save @n.xdut.xa1.xopamp.xmctrln.nsg13_lv_pmos[vds]
.save @n.xdut.xa1.xopamp.xmctrln.nsg13_lv_pmos[vdss]
.save @n.xdut.xa1.xopamp.xmctrln.nsg13_lv_pmos[gm]
.save @n.xdut.xa1.xopamp.xmctrln.nsg13_lv_pmos[gds]
.save @n.xdut.xa1.xopamp.xmdrvp.nsg13_lv_nmos[vds]
.save @n.xdut.xa1.xopamp.xmdrvp.nsg13_lv_nmos[vdss]
.save @n.xdut.xa1.xopamp.xmdrvp.nsg13_lv_nmos[gm]
.save @n.xdut.xa1.xopamp.xmdrvp.nsg13_lv_nmos[gds]
.save @n.xdut.xa1.xopamp.xmdrvn.nsg13_lv_nmos[vds]
.save @n.xdut.xa1.xopamp.xmdrvn.nsg13_lv_nmos[vdss]
.save @n.xdut.xa1.xopamp.xmdrvn.nsg13_lv_nmos[gm]
.save @n.xdut.xa1.xopamp.xmdrvn.nsg13_lv_nmos[gds]
.save @n.xdut.xa1.xopamp.xmsrcp.nsg13_lv_pmos[vds]
.save @n.xdut.xa1.xopamp.xmsrcp.nsg13_lv_pmos[vdss]
.save @n.xdut.xa1.xopamp.xmsrcp.nsg13_lv_pmos[gm]
.save @n.xdut.xa1.xopamp.xmsrcp.nsg13_lv_pmos[gds]
.save @n.xdut.xa1.xopamp.xmsrcn.nsg13_lv_pmos[vds]
.save @n.xdut.xa1.xopamp.xmsrcn.nsg13_lv_pmos[vdss]
.save @n.xdut.xa1.xopamp.xmsrcn.nsg13_lv_pmos[gm]
.save @n.xdut.xa1.xopamp.xmsrcn.nsg13_lv_pmos[gds]
.save @n.xdut.xa1.xopamp.xmtailsw.nsg13_lv_pmos[vgt]
.save @n.xdut.xa1.xopamp.xmloadswp.nsg13_lv_pmos[vgt]
.save @n.xdut.xa1.xopamp.xmloadswn.nsg13_lv_pmos[vgt]
.save @n.xdut.xa1.xopamp.xmsrcswp.nsg13_lv_pmos[vgt]
.save @n.xdut.xa1.xopamp.xmsrcswn.nsg13_lv_pmos[vgt]
.save @n.xdut.xa1.xopamp.xmsinkswp.nsg13_lv_nmos[vgt]
.save @n.xdut.xa1.xopamp.xmsinkswn.nsg13_lv_nmos[vgt]
.save @n.xdut.xa1.xopamp.xmdrvswp.nsg13_lv_nmos[vgt]
.save @n.xdut.xa1.xopamp.xmdrvswn.nsg13_lv_nmos[vgt]
.save @n.xdut.xa1.xcmfb.xmlp.nsg13_lv_pmos[vgt]
.save @n.xdut.xa1.xcmfb.xmjp.nsg13_lv_nmos[vgt]
.save @n.xdut.xa1.xcmfb.xmjm.nsg13_lv_nmos[vgt]
.save @n.xdut.xa1.xcmfb.xmjc.nsg13_lv_nmos[vgt]
.save @n.xdut.xa2.xopamp.xminp.nsg13_lv_pmos[vds]
.save @n.xdut.xa2.xopamp.xminp.nsg13_lv_pmos[vdss]
.save @n.xdut.xa2.xopamp.xminp.nsg13_lv_pmos[gm]
.save @n.xdut.xa2.xopamp.xminp.nsg13_lv_pmos[gds]
.save @n.xdut.xa2.xopamp.xminn.nsg13_lv_pmos[vds]
.save @n.xdut.xa2.xopamp.xminn.nsg13_lv_pmos[vdss]
.save @n.xdut.xa2.xopamp.xminn.nsg13_lv_pmos[gm]
.save @n.xdut.xa2.xopamp.xminn.nsg13_lv_pmos[gds]
.save @n.xdut.xa2.xopamp.xmsinkp.nsg13_lv_nmos[vds]
.save @n.xdut.xa2.xopamp.xmsinkp.nsg13_lv_nmos[vdss]
.save @n.xdut.xa2.xopamp.xmsinkp.nsg13_lv_nmos[gm]
.save @n.xdut.xa2.xopamp.xmsinkp.nsg13_lv_nmos[gds]
.save @n.xdut.xa2.xopamp.xmsinkn.nsg13_lv_nmos[vds]
.save @n.xdut.xa2.xopamp.xmsinkn.nsg13_lv_nmos[vdss]
.save @n.xdut.xa2.xopamp.xmsinkn.nsg13_lv_nmos[gm]
.save @n.xdut.xa2.xopamp.xmsinkn.nsg13_lv_nmos[gds]
.save @n.xdut.xa2.xopamp.xmcasp.nsg13_lv_nmos[vds]
.save @n.xdut.xa2.xopamp.xmcasp.nsg13_lv_nmos[vdss]
.save @n.xdut.xa2.xopamp.xmcasp.nsg13_lv_nmos[gm]
.save @n.xdut.xa2.xopamp.xmcasp.nsg13_lv_nmos[gds]
.save @n.xdut.xa2.xopamp.xmcasp.nsg13_lv_nmos[gmb]
.save @n.xdut.xa2.xopamp.xmcasn.nsg13_lv_nmos[vds]
.save @n.xdut.xa2.xopamp.xmcasn.nsg13_lv_nmos[vdss]
.save @n.xdut.xa2.xopamp.xmcasn.nsg13_lv_nmos[gm]
.save @n.xdut.xa2.xopamp.xmcasn.nsg13_lv_nmos[gds]
.save @n.xdut.xa2.xopamp.xmcasn.nsg13_lv_nmos[gmb]
.save @n.xdut.xa2.xopamp.xmloadp.nsg13_lv_pmos[vds]
.save @n.xdut.xa2.xopamp.xmloadp.nsg13_lv_pmos[vdss]
.save @n.xdut.xa2.xopamp.xmloadp.nsg13_lv_pmos[gm]
.save @n.xdut.xa2.xopamp.xmloadp.nsg13_lv_pmos[gds]
.save @n.xdut.xa2.xopamp.xmloadn.nsg13_lv_pmos[vds]
.save @n.xdut.xa2.xopamp.xmloadn.nsg13_lv_pmos[vdss]
.save @n.xdut.xa2.xopamp.xmloadn.nsg13_lv_pmos[gm]
.save @n.xdut.xa2.xopamp.xmloadn.nsg13_lv_pmos[gds]
.save @n.xdut.xa2.xopamp.xmctrlp.nsg13_lv_pmos[vds]
.save @n.xdut.xa2.xopamp.xmctrlp.nsg13_lv_pmos[vdss]
.save @n.xdut.xa2.xopamp.xmctrlp.nsg13_lv_pmos[gm]
.save @n.xdut.xa2.xopamp.xmctrlp.nsg13_lv_pmos[gds]
.save @n.xdut.xa2.xopamp.xmctrln.nsg13_lv_pmos[vds]
.save @n.xdut.xa2.xopamp.xmctrln.nsg13_lv_pmos[vdss]
.save @n.xdut.xa2.xopamp.xmctrln.nsg13_lv_pmos[gm]
.save @n.xdut.xa2.xopamp.xmctrln.nsg13_lv_pmos[gds]
.save @n.xdut.xa2.xopamp.xmdrvp.nsg13_lv_nmos[vds]
.save @n.xdut.xa2.xopamp.xmdrvp.nsg13_lv_nmos[vdss]
.save @n.xdut.xa2.xopamp.xmdrvp.nsg13_lv_nmos[gm]
.save @n.xdut.xa2.xopamp.xmdrvp.nsg13_lv_nmos[gds]
.save @n.xdut.xa2.xopamp.xmdrvn.nsg13_lv_nmos[vds]
.save @n.xdut.xa2.xopamp.xmdrvn.nsg13_lv_nmos[vdss]
.save @n.xdut.xa2.xopamp.xmdrvn.nsg13_lv_nmos[gm]
.save @n.xdut.xa2.xopamp.xmdrvn.nsg13_lv_nmos[gds]
.save @n.xdut.xa2.xopamp.xmsrcp.nsg13_lv_pmos[vds]
.save @n.xdut.xa2.xopamp.xmsrcp.nsg13_lv_pmos[vdss]
.save @n.xdut.xa2.xopamp.xmsrcp.nsg13_lv_pmos[gm]
.save @n.xdut.xa2.xopamp.xmsrcp.nsg13_lv_pmos[gds]
.save @n.xdut.xa2.xopamp.xmsrcn.nsg13_lv_pmos[vds]
.save @n.xdut.xa2.xopamp.xmsrcn.nsg13_lv_pmos[vdss]
.save @n.xdut.xa2.xopamp.xmsrcn.nsg13_lv_pmos[gm]
.save @n.xdut.xa2.xopamp.xmsrcn.nsg13_lv_pmos[gds]
.save @n.xdut.xa2.xopamp.xmtailsw.nsg13_lv_pmos[vgt]
.save @n.xdut.xa2.xopamp.xmloadswp.nsg13_lv_pmos[vgt]
.save @n.xdut.xa2.xopamp.xmloadswn.nsg13_lv_pmos[vgt]
.save @n.xdut.xa2.xopamp.xmsrcswp.nsg13_lv_pmos[vgt]
.save @n.xdut.xa2.xopamp.xmsrcswn.nsg13_lv_pmos[vgt]
.save @n.xdut.xa2.xopamp.xmsinkswp.nsg13_lv_nmos[vgt]
.save @n.xdut.xa2.xopamp.xmsinkswn.nsg13_lv_nmos[vgt]
.save @n.xdut.xa2.xopamp.xmdrvswp.nsg13_lv_nmos[vgt]
.save @n.xdut.xa2.xopamp.xmdrvswn.nsg13_lv_nmos[vgt]
.save @n.xdut.xa2.xcmfb.xmlp.nsg13_lv_pmos[vgt]
.save @n.xdut.xa2.xcmfb.xmjp.nsg13_lv_nmos[vgt]
.save @n.xdut.xa2.xcmfb.xmjm.nsg13_lv_nmos[vgt]
.save @n.xdut.xa2.xcmfb.xmjc.nsg13_lv_nmos[vgt]

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
* Each op-amp is read 1.5 ns before its phase ends, in the last period.
* Headroom is |VDS| - VDSAT of every signal-path device. The DC gain comes
* from the small-signal parameters there: the pair into the first-stage
* output (loads against the cascoded folding node), times the second stage.
.control
tran 0.2n $&read_time
let index = vector(length(time))

* A1
let at = vecmin((time lt read_time - 125n + 58n)*1e9 + index)
let margin_inp_mv = 1e3*(abs(@n.xdut.xa1.xopamp.xminp.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa1.xopamp.xminp.nsg13_lv_pmos[vdss][$&at]))
let margin_inn_mv = 1e3*(abs(@n.xdut.xa1.xopamp.xminn.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa1.xopamp.xminn.nsg13_lv_pmos[vdss][$&at]))
let margin_sinkp_mv = 1e3*(abs(@n.xdut.xa1.xopamp.xmsinkp.nsg13_lv_nmos[vds][$&at]) - abs(@n.xdut.xa1.xopamp.xmsinkp.nsg13_lv_nmos[vdss][$&at]))
let margin_sinkn_mv = 1e3*(abs(@n.xdut.xa1.xopamp.xmsinkn.nsg13_lv_nmos[vds][$&at]) - abs(@n.xdut.xa1.xopamp.xmsinkn.nsg13_lv_nmos[vdss][$&at]))
let margin_casp_mv = 1e3*(abs(@n.xdut.xa1.xopamp.xmcasp.nsg13_lv_nmos[vds][$&at]) - abs(@n.xdut.xa1.xopamp.xmcasp.nsg13_lv_nmos[vdss][$&at]))
let margin_casn_mv = 1e3*(abs(@n.xdut.xa1.xopamp.xmcasn.nsg13_lv_nmos[vds][$&at]) - abs(@n.xdut.xa1.xopamp.xmcasn.nsg13_lv_nmos[vdss][$&at]))
let margin_loadp_mv = 1e3*(abs(@n.xdut.xa1.xopamp.xmloadp.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa1.xopamp.xmloadp.nsg13_lv_pmos[vdss][$&at]))
let margin_loadn_mv = 1e3*(abs(@n.xdut.xa1.xopamp.xmloadn.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa1.xopamp.xmloadn.nsg13_lv_pmos[vdss][$&at]))
let margin_ctrlp_mv = 1e3*(abs(@n.xdut.xa1.xopamp.xmctrlp.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa1.xopamp.xmctrlp.nsg13_lv_pmos[vdss][$&at]))
let margin_ctrln_mv = 1e3*(abs(@n.xdut.xa1.xopamp.xmctrln.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa1.xopamp.xmctrln.nsg13_lv_pmos[vdss][$&at]))
let margin_drvp_mv = 1e3*(abs(@n.xdut.xa1.xopamp.xmdrvp.nsg13_lv_nmos[vds][$&at]) - abs(@n.xdut.xa1.xopamp.xmdrvp.nsg13_lv_nmos[vdss][$&at]))
let margin_drvn_mv = 1e3*(abs(@n.xdut.xa1.xopamp.xmdrvn.nsg13_lv_nmos[vds][$&at]) - abs(@n.xdut.xa1.xopamp.xmdrvn.nsg13_lv_nmos[vdss][$&at]))
let margin_srcp_mv = 1e3*(abs(@n.xdut.xa1.xopamp.xmsrcp.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa1.xopamp.xmsrcp.nsg13_lv_pmos[vdss][$&at]))
let margin_srcn_mv = 1e3*(abs(@n.xdut.xa1.xopamp.xmsrcn.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa1.xopamp.xmsrcn.nsg13_lv_pmos[vdss][$&at]))
compose headroom values $&margin_inp_mv $&margin_inn_mv $&margin_sinkp_mv $&margin_sinkn_mv $&margin_casp_mv $&margin_casn_mv $&margin_loadp_mv $&margin_loadn_mv $&margin_ctrlp_mv $&margin_ctrln_mv $&margin_drvp_mv $&margin_drvn_mv $&margin_srcp_mv $&margin_srcn_mv
let headroom_min_mv = vecmin(headroom)
print margin_inp_mv margin_inn_mv margin_sinkp_mv margin_sinkn_mv margin_casp_mv margin_casn_mv margin_loadp_mv margin_loadn_mv margin_ctrlp_mv margin_ctrln_mv margin_drvp_mv margin_drvn_mv margin_srcp_mv margin_srcn_mv
print headroom_min_mv
let distance = abs(margin_inp_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A1: inp
end
let distance = abs(margin_inn_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A1: inn
end
let distance = abs(margin_sinkp_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A1: sinkp
end
let distance = abs(margin_sinkn_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A1: sinkn
end
let distance = abs(margin_casp_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A1: casp
end
let distance = abs(margin_casn_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A1: casn
end
let distance = abs(margin_loadp_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A1: loadp
end
let distance = abs(margin_loadn_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A1: loadn
end
let distance = abs(margin_ctrlp_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A1: ctrlp
end
let distance = abs(margin_ctrln_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A1: ctrln
end
let distance = abs(margin_drvp_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A1: drvp
end
let distance = abs(margin_drvn_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A1: drvn
end
let distance = abs(margin_srcp_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A1: srcp
end
let distance = abs(margin_srcn_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A1: srcn
end
let gfold = @n.xdut.xa1.xopamp.xminp.nsg13_lv_pmos[gds][$&at] + @n.xdut.xa1.xopamp.xmsinkp.nsg13_lv_nmos[gds][$&at]
let gcasc = @n.xdut.xa1.xopamp.xmcasp.nsg13_lv_nmos[gm][$&at] + @n.xdut.xa1.xopamp.xmcasp.nsg13_lv_nmos[gmb][$&at]
let gdown = @n.xdut.xa1.xopamp.xmcasp.nsg13_lv_nmos[gds][$&at]*gfold/(gcasc + gfold + @n.xdut.xa1.xopamp.xmcasp.nsg13_lv_nmos[gds][$&at])
let gup   = @n.xdut.xa1.xopamp.xmloadp.nsg13_lv_pmos[gds][$&at] + @n.xdut.xa1.xopamp.xmctrlp.nsg13_lv_pmos[gds][$&at]
let first = @n.xdut.xa1.xopamp.xminp.nsg13_lv_pmos[gm][$&at]*gcasc/(gcasc + gfold)/(gup + gdown)
let second = @n.xdut.xa1.xopamp.xmdrvp.nsg13_lv_nmos[gm][$&at]/(@n.xdut.xa1.xopamp.xmdrvp.nsg13_lv_nmos[gds][$&at] + @n.xdut.xa1.xopamp.xmsrcp.nsg13_lv_pmos[gds][$&at])
let dc_gain_db = db(first*second)
let first_db = db(first)
let second_db = db(second)
print dc_gain_db first_db second_db
let vov0 = @n.xdut.xa1.xopamp.xmtailsw.nsg13_lv_pmos[vgt][$&at]
let vov1 = @n.xdut.xa1.xopamp.xmloadswp.nsg13_lv_pmos[vgt][$&at]
let vov2 = @n.xdut.xa1.xopamp.xmloadswn.nsg13_lv_pmos[vgt][$&at]
let vov3 = @n.xdut.xa1.xopamp.xmsrcswp.nsg13_lv_pmos[vgt][$&at]
let vov4 = @n.xdut.xa1.xopamp.xmsrcswn.nsg13_lv_pmos[vgt][$&at]
let vov5 = @n.xdut.xa1.xopamp.xmsinkswp.nsg13_lv_nmos[vgt][$&at]
let vov6 = @n.xdut.xa1.xopamp.xmsinkswn.nsg13_lv_nmos[vgt][$&at]
let vov7 = @n.xdut.xa1.xopamp.xmdrvswp.nsg13_lv_nmos[vgt][$&at]
let vov8 = @n.xdut.xa1.xopamp.xmdrvswn.nsg13_lv_nmos[vgt][$&at]
let vov9 = @n.xdut.xa1.xcmfb.xmlp.nsg13_lv_pmos[vgt][$&at]
let vov10 = @n.xdut.xa1.xcmfb.xmjp.nsg13_lv_nmos[vgt][$&at]
let vov11 = @n.xdut.xa1.xcmfb.xmjm.nsg13_lv_nmos[vgt][$&at]
let vov12 = @n.xdut.xa1.xcmfb.xmjc.nsg13_lv_nmos[vgt][$&at]
compose vov values $&vov0 $&vov1 $&vov2 $&vov3 $&vov4 $&vov5 $&vov6 $&vov7 $&vov8 $&vov9 $&vov10 $&vov11 $&vov12
let sw_vov_min_mv = 1e3*vecmin(vov)
print sw_vov_min_mv

* A2
let at = vecmin((time lt read_time - 125n + 120.5n)*1e9 + index)
let margin_inp_mv = 1e3*(abs(@n.xdut.xa2.xopamp.xminp.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa2.xopamp.xminp.nsg13_lv_pmos[vdss][$&at]))
let margin_inn_mv = 1e3*(abs(@n.xdut.xa2.xopamp.xminn.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa2.xopamp.xminn.nsg13_lv_pmos[vdss][$&at]))
let margin_sinkp_mv = 1e3*(abs(@n.xdut.xa2.xopamp.xmsinkp.nsg13_lv_nmos[vds][$&at]) - abs(@n.xdut.xa2.xopamp.xmsinkp.nsg13_lv_nmos[vdss][$&at]))
let margin_sinkn_mv = 1e3*(abs(@n.xdut.xa2.xopamp.xmsinkn.nsg13_lv_nmos[vds][$&at]) - abs(@n.xdut.xa2.xopamp.xmsinkn.nsg13_lv_nmos[vdss][$&at]))
let margin_casp_mv = 1e3*(abs(@n.xdut.xa2.xopamp.xmcasp.nsg13_lv_nmos[vds][$&at]) - abs(@n.xdut.xa2.xopamp.xmcasp.nsg13_lv_nmos[vdss][$&at]))
let margin_casn_mv = 1e3*(abs(@n.xdut.xa2.xopamp.xmcasn.nsg13_lv_nmos[vds][$&at]) - abs(@n.xdut.xa2.xopamp.xmcasn.nsg13_lv_nmos[vdss][$&at]))
let margin_loadp_mv = 1e3*(abs(@n.xdut.xa2.xopamp.xmloadp.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa2.xopamp.xmloadp.nsg13_lv_pmos[vdss][$&at]))
let margin_loadn_mv = 1e3*(abs(@n.xdut.xa2.xopamp.xmloadn.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa2.xopamp.xmloadn.nsg13_lv_pmos[vdss][$&at]))
let margin_ctrlp_mv = 1e3*(abs(@n.xdut.xa2.xopamp.xmctrlp.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa2.xopamp.xmctrlp.nsg13_lv_pmos[vdss][$&at]))
let margin_ctrln_mv = 1e3*(abs(@n.xdut.xa2.xopamp.xmctrln.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa2.xopamp.xmctrln.nsg13_lv_pmos[vdss][$&at]))
let margin_drvp_mv = 1e3*(abs(@n.xdut.xa2.xopamp.xmdrvp.nsg13_lv_nmos[vds][$&at]) - abs(@n.xdut.xa2.xopamp.xmdrvp.nsg13_lv_nmos[vdss][$&at]))
let margin_drvn_mv = 1e3*(abs(@n.xdut.xa2.xopamp.xmdrvn.nsg13_lv_nmos[vds][$&at]) - abs(@n.xdut.xa2.xopamp.xmdrvn.nsg13_lv_nmos[vdss][$&at]))
let margin_srcp_mv = 1e3*(abs(@n.xdut.xa2.xopamp.xmsrcp.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa2.xopamp.xmsrcp.nsg13_lv_pmos[vdss][$&at]))
let margin_srcn_mv = 1e3*(abs(@n.xdut.xa2.xopamp.xmsrcn.nsg13_lv_pmos[vds][$&at]) - abs(@n.xdut.xa2.xopamp.xmsrcn.nsg13_lv_pmos[vdss][$&at]))
compose headroom values $&margin_inp_mv $&margin_inn_mv $&margin_sinkp_mv $&margin_sinkn_mv $&margin_casp_mv $&margin_casn_mv $&margin_loadp_mv $&margin_loadn_mv $&margin_ctrlp_mv $&margin_ctrln_mv $&margin_drvp_mv $&margin_drvn_mv $&margin_srcp_mv $&margin_srcn_mv
let headroom_min_mv = vecmin(headroom)
print margin_inp_mv margin_inn_mv margin_sinkp_mv margin_sinkn_mv margin_casp_mv margin_casn_mv margin_loadp_mv margin_loadn_mv margin_ctrlp_mv margin_ctrln_mv margin_drvp_mv margin_drvn_mv margin_srcp_mv margin_srcn_mv
print headroom_min_mv
let distance = abs(margin_inp_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A2: inp
end
let distance = abs(margin_inn_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A2: inn
end
let distance = abs(margin_sinkp_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A2: sinkp
end
let distance = abs(margin_sinkn_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A2: sinkn
end
let distance = abs(margin_casp_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A2: casp
end
let distance = abs(margin_casn_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A2: casn
end
let distance = abs(margin_loadp_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A2: loadp
end
let distance = abs(margin_loadn_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A2: loadn
end
let distance = abs(margin_ctrlp_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A2: ctrlp
end
let distance = abs(margin_ctrln_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A2: ctrln
end
let distance = abs(margin_drvp_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A2: drvp
end
let distance = abs(margin_drvn_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A2: drvn
end
let distance = abs(margin_srcp_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A2: srcp
end
let distance = abs(margin_srcn_mv - headroom_min_mv)
if distance < 0.01
  echo least headroom in A2: srcn
end
let gfold = @n.xdut.xa2.xopamp.xminp.nsg13_lv_pmos[gds][$&at] + @n.xdut.xa2.xopamp.xmsinkp.nsg13_lv_nmos[gds][$&at]
let gcasc = @n.xdut.xa2.xopamp.xmcasp.nsg13_lv_nmos[gm][$&at] + @n.xdut.xa2.xopamp.xmcasp.nsg13_lv_nmos[gmb][$&at]
let gdown = @n.xdut.xa2.xopamp.xmcasp.nsg13_lv_nmos[gds][$&at]*gfold/(gcasc + gfold + @n.xdut.xa2.xopamp.xmcasp.nsg13_lv_nmos[gds][$&at])
let gup   = @n.xdut.xa2.xopamp.xmloadp.nsg13_lv_pmos[gds][$&at] + @n.xdut.xa2.xopamp.xmctrlp.nsg13_lv_pmos[gds][$&at]
let first = @n.xdut.xa2.xopamp.xminp.nsg13_lv_pmos[gm][$&at]*gcasc/(gcasc + gfold)/(gup + gdown)
let second = @n.xdut.xa2.xopamp.xmdrvp.nsg13_lv_nmos[gm][$&at]/(@n.xdut.xa2.xopamp.xmdrvp.nsg13_lv_nmos[gds][$&at] + @n.xdut.xa2.xopamp.xmsrcp.nsg13_lv_pmos[gds][$&at])
let dc_gain_db = db(first*second)
let first_db = db(first)
let second_db = db(second)
print dc_gain_db first_db second_db
let vov0 = @n.xdut.xa2.xopamp.xmtailsw.nsg13_lv_pmos[vgt][$&at]
let vov1 = @n.xdut.xa2.xopamp.xmloadswp.nsg13_lv_pmos[vgt][$&at]
let vov2 = @n.xdut.xa2.xopamp.xmloadswn.nsg13_lv_pmos[vgt][$&at]
let vov3 = @n.xdut.xa2.xopamp.xmsrcswp.nsg13_lv_pmos[vgt][$&at]
let vov4 = @n.xdut.xa2.xopamp.xmsrcswn.nsg13_lv_pmos[vgt][$&at]
let vov5 = @n.xdut.xa2.xopamp.xmsinkswp.nsg13_lv_nmos[vgt][$&at]
let vov6 = @n.xdut.xa2.xopamp.xmsinkswn.nsg13_lv_nmos[vgt][$&at]
let vov7 = @n.xdut.xa2.xopamp.xmdrvswp.nsg13_lv_nmos[vgt][$&at]
let vov8 = @n.xdut.xa2.xopamp.xmdrvswn.nsg13_lv_nmos[vgt][$&at]
let vov9 = @n.xdut.xa2.xcmfb.xmlp.nsg13_lv_pmos[vgt][$&at]
let vov10 = @n.xdut.xa2.xcmfb.xmjp.nsg13_lv_nmos[vgt][$&at]
let vov11 = @n.xdut.xa2.xcmfb.xmjm.nsg13_lv_nmos[vgt][$&at]
let vov12 = @n.xdut.xa2.xcmfb.xmjc.nsg13_lv_nmos[vgt][$&at]
compose vov values $&vov0 $&vov1 $&vov2 $&vov3 $&vov4 $&vov5 $&vov6 $&vov7 $&vov8 $&vov9 $&vov10 $&vov11 $&vov12
let sw_vov_min_mv = 1e3*vecmin(vov)
print sw_vov_min_mv

.endc

.end
