ATALF op-amp operating point at the end of an on phase
* =============================================================================
* opamp_op.sp : headroom, gain and switch overdrive of A1 and A2
* =============================================================================

.include benches/filter_fixture.inc

.param cycles = 20
.param read_time  = {ramp + cycles * period}
.csparam read_time = {read_time}
.csparam period    = {period}

* zero signal
Vsignal signal 0 0

* -----------------------------------------------------------------------------
* Schematic replica
* -----------------------------------------------------------------------------
* The extracted atalf_amp numbers its devices X0, X1, ..., so its device
* parameters cannot be read by name. This schematic copy has every net held by
* a source, which is set to the level of the same net in A1 or A2 before an
* operating point. The extraction adds only capacitance, so the replica's
* devices then sit at the extracted devices' bias.
Xopamp amp_inp amp_inn amp_outp amp_outn amp_cmc amp_on amp_onb
+      amp_vbp amp_vbn amp_vbc amp_vdd 0 atalf_opamp
Xcmfb  amp_outp amp_outn amp_cmc amp_on amp_onb amp_vbp amp_vdd 0 atalf_cmfb

* ports
Vamp_inp               amp_inp           0  0
Vamp_inn               amp_inn           0  0
Vamp_outp              amp_outp          0  0
Vamp_outn              amp_outn          0  0
Vamp_on                amp_on            0  0
Vamp_onb               amp_onb           0  0
Vamp_vbp               amp_vbp           0  0
Vamp_vbn               amp_vbn           0  0
Vamp_vbc               amp_vbc           0  0
Vamp_vdd               amp_vdd           0  0

* op-amp inner nets
Vamp_cmc               amp_cmc           0  0
Vamp_xopamp_delay      xopamp.delay      0  0
Vamp_xopamp_onlate     xopamp.onlate     0  0
Vamp_xopamp_onblate    xopamp.onblate    0  0
Vamp_xopamp_onlate2    xopamp.onlate2    0  0
Vamp_xopamp_onearly    xopamp.onearly    0  0
Vamp_xopamp_onbearly   xopamp.onbearly   0  0
Vamp_xopamp_tailsw     xopamp.tailsw     0  0
Vamp_xopamp_tail       xopamp.tail       0  0
Vamp_xopamp_tailground xopamp.tailground 0  0
Vamp_xopamp_foldp      xopamp.foldp      0  0
Vamp_xopamp_foldn      xopamp.foldn      0  0
Vamp_xopamp_vbnloc     xopamp.vbnloc     0  0
Vamp_xopamp_sinkkick   xopamp.sinkkick   0  0
Vamp_xopamp_casc       xopamp.casc       0  0
Vamp_xopamp_sinkrefd   xopamp.sinkrefd   0  0
Vamp_xopamp_sinkref    xopamp.sinkref    0  0
Vamp_xopamp_sinkp      xopamp.sinkp      0  0
Vamp_xopamp_sinkn      xopamp.sinkn      0  0
Vamp_xopamp_repfold    xopamp.repfold    0  0
Vamp_xopamp_repsink    xopamp.repsink    0  0
Vamp_xopamp_firstp     xopamp.firstp     0  0
Vamp_xopamp_firstn     xopamp.firstn     0  0
Vamp_xopamp_loadp      xopamp.loadp      0  0
Vamp_xopamp_loadn      xopamp.loadn      0  0
Vamp_xopamp_drivep     xopamp.drivep     0  0
Vamp_xopamp_driven     xopamp.driven     0  0
Vamp_xopamp_srcp       xopamp.srcp       0  0
Vamp_xopamp_srcn       xopamp.srcn       0  0
Vamp_xopamp_pullup     xopamp.pullup     0  0
Vamp_xopamp_millerp    xopamp.millerp    0  0
Vamp_xopamp_millern    xopamp.millern    0  0

* CMFB inner nets
Vamp_xcmfb_platep      xcmfb.platep      0  0
Vamp_xcmfb_platem      xcmfb.platem      0  0
Vamp_xcmfb_platecm     xcmfb.platecm     0  0
Vamp_xcmfb_cmplate     xcmfb.cmplate     0  0
Vamp_xcmfb_sum         xcmfb.sum         0  0
Vamp_xcmfb_delay       xcmfb.delay       0  0
Vamp_xcmfb_tail        xcmfb.tail        0  0
Vamp_xcmfb_diodea      xcmfb.diodea      0  0
Vamp_xcmfb_diodeb      xcmfb.diodeb      0  0
Vamp_xcmfb_mirror      xcmfb.mirror      0  0

* -----------------------------------------------------------------------------
* Saved nets
* -----------------------------------------------------------------------------
* port nets of A1 and A2 in the filter; the inner nets follow in .control
.save v(xdut.x1p) v(xdut.x1n) v(xdut.o1p) v(xdut.o1n) v(xdut.p1d) v(xdut.p1db)
+ v(xdut.x2p) v(xdut.x2n) v(xdut.o2p) v(xdut.o2n) v(xdut.p2d) v(xdut.p2db)
+ v(xdut.vbp) v(xdut.vbn) v(xdut.vbc) v(vdd)

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
* Each op-amp is read 1.5 ns before its phase ends in the last period (phi1
* falls at 59.5 ns for A1, phi2 at 122 ns for A2). Headroom is |VDS| - VDSAT
* of every signal-path device. The DC gain comes from the small-signal
* parameters there: the pair into the first-stage output (loads against the
* cascoded folding node), times the second stage.
.control
set inner = ( cmc xopamp_delay xopamp_onlate xopamp_onblate xopamp_onlate2
+ xopamp_onearly xopamp_onbearly xopamp_tailground xopamp_sinkkick
+ xopamp_tailsw xopamp_tail xopamp_foldp xopamp_foldn xopamp_vbnloc
+ xopamp_casc xopamp_sinkrefd xopamp_sinkref xopamp_sinkp xopamp_sinkn
+ xopamp_repfold xopamp_repsink xopamp_firstp xopamp_firstn xopamp_loadp
+ xopamp_loadn xopamp_drivep xopamp_driven xopamp_srcp xopamp_srcn
+ xopamp_pullup xopamp_millerp xopamp_millern
+ xcmfb_platep xcmfb_platem xcmfb_platecm xcmfb_cmplate xcmfb_sum
+ xcmfb_delay xcmfb_tail xcmfb_diodea xcmfb_diodeb xcmfb_mirror )
set ports = ( inp inn outp outn on onb vbp vbn vbc vdd )
set devices = ( inp inn sinkp sinkn casp casn loadp loadn ctrlp ctrln drvp drvn srcp srcn )

foreach pos 1 2
  foreach net $inner
    save xdut.xa{$pos}.{$net}
  end
end

* The levels are settled at the read instants, so the transient runs at
* reltol 1e-3 with its steps left free and is read on a 0.2 ns grid
* (design note 28).
option reltol=1e-3
tran 0.2n $&read_time 0 10n
linearize
set tran_plot = "$curplot"
let index = vector(length(time))
compose offsets values 58n 120.5n
let instants = read_time - period + offsets

foreach pos 1 2

  * replica to the levels of A$pos
  setplot $tran_plot
  let at = vecmin((time lt instants[$pos - 1])*1e9 + index)
  set filter_nets = ( xdut.x{$pos}p xdut.x{$pos}n xdut.o{$pos}p xdut.o{$pos}n xdut.p{$pos}d xdut.p{$pos}db xdut.vbp xdut.vbn xdut.vbc vdd )
  let k = 0
  foreach port $ports
    let k = k + 1
    let level = v($filter_nets[$&k])[at]
    alter @vamp_{$port}[dc] = level
  end
  foreach net $inner
    let level = v(xdut.xa{$pos}.{$net})[at]
    alter @vamp_{$net}[dc] = level
  end
  option reltol=1e-4
  op

  * headroom
  let headroom = vector(14)
  let k = 0
  foreach device inp inn loadp loadn ctrlp ctrln srcp srcn
    let margin_{$device}_mv = 1e3*(abs(@n.xopamp.xm{$device}.nsg13_lv_pmos[vds]) - abs(@n.xopamp.xm{$device}.nsg13_lv_pmos[vdss]))
    let headroom[k] = margin_{$device}_mv
    let k = k + 1
  end
  foreach device sinkp sinkn casp casn drvp drvn
    let margin_{$device}_mv = 1e3*(abs(@n.xopamp.xm{$device}.nsg13_lv_nmos[vds]) - abs(@n.xopamp.xm{$device}.nsg13_lv_nmos[vdss]))
    let headroom[k] = margin_{$device}_mv
    let k = k + 1
  end
  let headroom_min_mv = vecmin(headroom)
  print margin_inp_mv margin_inn_mv margin_sinkp_mv margin_sinkn_mv margin_casp_mv margin_casn_mv margin_loadp_mv margin_loadn_mv margin_ctrlp_mv margin_ctrln_mv margin_drvp_mv margin_drvn_mv margin_srcp_mv margin_srcn_mv
  print headroom_min_mv
  foreach device $devices
    let distance = abs(margin_{$device}_mv - headroom_min_mv)
    if distance < 0.01
      echo least headroom in A$pos: $device
    end
  end

  * gain
  let gfold  = @n.xopamp.xminp.nsg13_lv_pmos[gds] + @n.xopamp.xmsinkp.nsg13_lv_nmos[gds]
  let gcasc  = @n.xopamp.xmcasp.nsg13_lv_nmos[gm] + @n.xopamp.xmcasp.nsg13_lv_nmos[gmb]
  let gdown  = @n.xopamp.xmcasp.nsg13_lv_nmos[gds]*gfold/(gcasc + gfold + @n.xopamp.xmcasp.nsg13_lv_nmos[gds])
  let gup    = @n.xopamp.xmloadp.nsg13_lv_pmos[gds] + @n.xopamp.xmctrlp.nsg13_lv_pmos[gds]
  let first  = @n.xopamp.xminp.nsg13_lv_pmos[gm]*gcasc/(gcasc + gfold)/(gup + gdown)
  let second = @n.xopamp.xmdrvp.nsg13_lv_nmos[gm]/(@n.xopamp.xmdrvp.nsg13_lv_nmos[gds] + @n.xopamp.xmsrcp.nsg13_lv_pmos[gds])
  let dc_gain_db = db(first*second)
  let first_db = db(first)
  let second_db = db(second)
  print dc_gain_db first_db second_db

  * switch overdrive
  * The vector is sized from the two lists: an index past its end crashes
  * ngspice.
  set pswitches = ( xopamp.xmtailsw xopamp.xmtailswearly xopamp.xmloadswp xopamp.xmloadswn xopamp.xmsrcswp xopamp.xmsrcswn xcmfb.xmlp )
  set nswitches = ( xopamp.xmsinkswp xopamp.xmsinkswn xopamp.xmdrvswp xopamp.xmdrvswn xcmfb.xmjp xcmfb.xmjm xcmfb.xmjc )
  let vov = vector($#pswitches + $#nswitches)
  let k = 0
  foreach device $pswitches
    let vov[k] = @n.{$device}.nsg13_lv_pmos[vgt]
    let k = k + 1
  end
  foreach device $nswitches
    let vov[k] = @n.{$device}.nsg13_lv_nmos[vgt]
    let k = k + 1
  end
  let sw_vov_min_mv = 1e3*vecmin(vov)
  print sw_vov_min_mv

end
.endc

.end
