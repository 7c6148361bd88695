* =============================================================================
* atalf_vcm.spice : rppd mid-supply divider with bypass
* =============================================================================

.subckt atalf_vcm en vcm vdd vss

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
XMENP    enb    en  vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static inverter
XMENN    enb    en  vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Wide switches keep their on-resistance under 0.5% of the string.
XMTOP    top    enb vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ twice the NMOS to balance on-resistance
XMBOTTOM bottom en  vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOFF    vcm    enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks vcm at ground while off

* -----------------------------------------------------------------------------
* Resistor string
* -----------------------------------------------------------------------------
XRU1 top    upper1 vss rppd w=1u l=57u b=0                                                    $ eight equal units of 14.8 kohm, 10 uA at tt
XRU2 upper1 upper2 vss rppd w=1u l=57u b=0
XRU3 upper2 upper3 vss rppd w=1u l=57u b=0
XRU4 upper3 vcm    vss rppd w=1u l=57u b=0
XRL1 vcm    lower1 vss rppd w=1u l=57u b=0
XRL2 lower1 lower2 vss rppd w=1u l=57u b=0
XRL3 lower2 lower3 vss rppd w=1u l=57u b=0
XRL4 lower3 bottom vss rppd w=1u l=57u b=0

* -----------------------------------------------------------------------------
* Bypass
* -----------------------------------------------------------------------------
* Halves to either rail, so vcm follows VDD/2 through supply steps.
XCUP   vcm vdd cap_cmim w=31.6u l=31.6u                                                       $ 1.5 pF
XCDOWN vcm vss cap_cmim w=31.6u l=31.6u                                                       $ 1.5 pF

* wire load
XW1 vcm vss cparasitic c=30f

.ends atalf_vcm
