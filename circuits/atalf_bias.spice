* =============================================================================
* atalf_bias.spice : constant-gm reference with start-up and bypass
* =============================================================================

.subckt atalf_bias en vbp vbn vbc vdd vss

* -----------------------------------------------------------------------------
* Beta multiplier
* -----------------------------------------------------------------------------
* The vbp and vbn reference diodes are themselves the two core branches,
* which keeps the block at 30 uA with the cascode branch.
XMP1     vbn            vbp   vdd            vdd sg13_lv_pmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ copy of the vbp diode
XMP2     vbp            vbp   vdd            vdd sg13_lv_pmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ vbp reference diode
XMN1     vbn            vbn   vss            vss sg13_lv_nmos w=1u    l=1u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ vbn reference diode

* four unit copies over the gm-setting resistor
XMN2A    vbp            vbn   core_source    vss sg13_lv_nmos w=1u    l=1u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ K = 4, separate units for matching
XMN2B    vbp            vbn   core_source    vss sg13_lv_nmos w=1u    l=1u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMN2C    vbp            vbn   core_source    vss sg13_lv_nmos w=1u    l=1u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMN2D    vbp            vbn   core_source    vss sg13_lv_nmos w=1u    l=1u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XRS      core_source    vss   vss                rppd w=1u l=46.5u b=0                                              $ about 12 kohm, sets 10 uA at tt

* -----------------------------------------------------------------------------
* Cascode gate
* -----------------------------------------------------------------------------
XMP3     vbc            vbp   vdd            vdd sg13_lv_pmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ 10 uA copy
XMNC     vbc            vbc   cascode_source vss sg13_lv_nmos w=1u    l=1u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ same device as the vbn diode
XRC      cascode_source vss   vss                rppd w=1u l=78u b=0                                                $ about 20 kohm, 0.2 V at 10 uA

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* The sense copy lifts q once the core conducts, and the kick then turns off
* along with the latch device that held q low. Only off-state leakage remains.
XMSENSE  q              vbp   vdd            vdd sg13_lv_pmos w=1u    l=1u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 5 uA once started, beats XMLATCH at a quarter of that
XMLATCH  q              kick  vss            vss sg13_lv_nmos w=0.15u l=20u   as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 1 uA while kick is high
XMLEAK   q              vss   vss            vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ off-state leakage defines q before start
XMIP     kick           q     vdd            vdd sg13_lv_pmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow input, little crowbar current
XMIN     kick           q     vss            vss sg13_lv_nmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKICK   vbp            kick  kick_source    vss sg13_lv_nmos w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ pulls the PMOS gates down
XMKEN    kick_source    en    vss            vss sg13_lv_nmos w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* q starts low and kick high on a fast supply ramp
XCQ      q              vss                      cap_cmim w=7u l=7u
XCKICK   kick           vdd                      cap_cmim w=7u l=7u

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
XMENP    enb            en    vdd            vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static inverter
XMENN    enb            en    vss            vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOFFP   vbp            en    vdd            vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ holds all PMOS mirrors off
XMOFFN   vbn            enb   vss            vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMOFFC   vbc            enb   vss            vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMOFFQ   q              enb   vss            vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ rearms the start-up

* -----------------------------------------------------------------------------
* Bypass
* -----------------------------------------------------------------------------
* Sized against the op-amps' series-switch kicks. At each turn-on vbp dips
* about 14 mV and recovers within 10 ns, well inside the settling window.
XCBP     vbp            vdd                      cap_cmim w=73u l=73u                                               $ 8.0 pF
* vbn drives nothing outside the core and has no bypass. A capacitor there
* adds a second pole inside the core's positive-feedback loop and doubles its
* settling time after the supply ramp.
XCBC     vbc            vss                      cap_cmim w=51.6u l=51.6u                                           $ 4.0 pF

* wire loads
XW1 vbp            vss cparasitic c=60f
XW2 vbn            vss cparasitic c=40f
XW3 vbc            vss cparasitic c=40f
XW4 core_source    vss cparasitic c=5f
XW5 cascode_source vss cparasitic c=5f
XW6 q              vss cparasitic c=3f

.ends atalf_bias
