* =============================================================================
* atalf_clk.spice : two-phase clock buffers with delayed copies
* =============================================================================

* -----------------------------------------------------------------------------
* One phase
* -----------------------------------------------------------------------------
.subckt atalf_clk_phase phi en p pb pd pdb vdd vss

* gate with enable
XMNA1   a         phi       stack vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ phi nearest the output for the faster edge
XMNA2   stack     en        vss   vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ en is static
XMPA1   a         phi       vdd   vdd sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u  pd=3.08u  $ drives about 40 fF of gates
XMPA2   a         en        vdd   vdd sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u  pd=3.08u

* raw phase
XMNP    p         a         vss   vss sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ 0.4 pF load in about 0.2 ns
XMPP    p         a         vdd   vdd sg13_lv_pmos w=9u    l=0.13u as=3.06p  ad=3.06p  ps=18.68u pd=18.68u $ equal rise and fall

* raw complement
XMNB1   raw_mid   a         vss   vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ light load on a
XMPB1   raw_mid   a         vdd   vdd sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XMNB2   pb        raw_mid   vss   vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ 0.1 pF load, edge matched to p within 0.2 ns
XMPB2   pb        raw_mid   vdd   vdd sg13_lv_pmos w=2.2u  l=0.13u as=0.748p ad=0.748p ps=5.08u  pd=5.08u

* delay line
XMND1   delay1    a         vss   vss sg13_lv_nmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ 0.5 um channels give about 0.25 ns a stage
XMPD1   delay1    a         vdd   vdd sg13_lv_pmos w=0.9u  l=0.5u  as=0.306p ad=0.306p ps=2.48u  pd=2.48u  $ three times the NMOS for equal edges
XMND2   delay2    delay1    vss   vss sg13_lv_nmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMPD2   delay2    delay1    vdd   vdd sg13_lv_pmos w=0.9u  l=0.5u  as=0.306p ad=0.306p ps=2.48u  pd=2.48u
XMND3   delay3    delay2    vss   vss sg13_lv_nmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMPD3   delay3    delay2    vdd   vdd sg13_lv_pmos w=0.9u  l=0.5u  as=0.306p ad=0.306p ps=2.48u  pd=2.48u
XMND4   delay4    delay3    vss   vss sg13_lv_nmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMPD4   delay4    delay3    vdd   vdd sg13_lv_pmos w=0.9u  l=0.5u  as=0.306p ad=0.306p ps=2.48u  pd=2.48u

* delayed phase
XMND    pd        delay4    vss   vss sg13_lv_nmos w=5u    l=0.13u as=1.7p   ad=1.7p   ps=10.68u pd=10.68u $ 0.5 pF load in about 0.2 ns
XMPD    pd        delay4    vdd   vdd sg13_lv_pmos w=11u   l=0.13u as=3.74p  ad=3.74p  ps=22.68u pd=22.68u $ equal rise and fall

* delayed complement
XMNE1   delay_mid delay4    vss   vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ light load on delay4
XMPE1   delay_mid delay4    vdd   vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMNE2   pdb       delay_mid vss   vss sg13_lv_nmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u  $ 0.3 pF load, edge matched to pd within 0.2 ns
XMPE2   pdb       delay_mid vdd   vdd sg13_lv_pmos w=6.6u  l=0.13u as=2.244p ad=2.244p ps=13.88u pd=13.88u

* wire loads
XW1 a         vss cparasitic c=3f
XW2 raw_mid   vss cparasitic c=3f
XW3 delay4    vss cparasitic c=3f
XW4 delay_mid vss cparasitic c=3f

.ends atalf_clk_phase

* -----------------------------------------------------------------------------
* Both phases
* -----------------------------------------------------------------------------
.subckt atalf_clk phi1 phi2 en p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
XPHASE1 phi1 en p1 p1b p1d p1db vdd vss atalf_clk_phase
XPHASE2 phi2 en p2 p2b p2d p2db vdd vss atalf_clk_phase
.ends atalf_clk
