* =============================================================================
* scnet_small.spice : reduced network for capacitor tracing tests
* =============================================================================
.subckt atalf_scnet vinp vinn x1p x1n o1p o1n x2p x2n o2p o2n
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
XMGINP rin_p p2 vss vss sg13_lv_nmos w=4u l=0.13u
XMXINP rin_p p1 x1n vss sg13_lv_nmos w=4u l=0.13u
XMGINN rin_n p2 vss vss sg13_lv_nmos w=4u l=0.13u
XMXINN rin_n p1 x1p vss sg13_lv_nmos w=4u l=0.13u
XMGFBP rfb_p p2 vss vss sg13_lv_nmos w=4u l=0.13u
XMXFBP rfb_p p1 x1p vss sg13_lv_nmos w=4u l=0.13u
XMGFBN rfb_n p2 vss vss sg13_lv_nmos w=4u l=0.13u
XMXFBN rfb_n p1 x1n vss sg13_lv_nmos w=4u l=0.13u
XMGDP  rd_p  p2 vss vss sg13_lv_nmos w=6u l=0.13u
XMXDP  rd_p  p1 x1n vss sg13_lv_nmos w=6u l=0.13u
XMGDN  rd_n  p2 vss vss sg13_lv_nmos w=6u l=0.13u
XMXDN  rd_n  p1 x1p vss sg13_lv_nmos w=6u l=0.13u
XMG12P r12_p p1 vss vss sg13_lv_nmos w=4u l=0.13u
XMX12P r12_p p2 x2n vss sg13_lv_nmos w=4u l=0.13u
XMG12N r12_n p1 vss vss sg13_lv_nmos w=4u l=0.13u
XMX12N r12_n p2 x2p vss sg13_lv_nmos w=4u l=0.13u
* 100 um2 is 0.15 pF at typical
XCINP   rin_p vinp   cap_cmim w=10u l=10u
XCINN   rin_n vinn   cap_cmim w=10u l=10u
XCDCINP rin_p dcin_p cap_cmim w=10u l=5u
XCDCINN rin_n dcin_n cap_cmim w=10u l=5u
XCFBP   rfb_p o2p    cap_cmim w=10u l=10u
XCFBN   rfb_n o2n    cap_cmim w=10u l=10u
XCDP    rd_p  o1p    cap_cmim w=10u l=20u
XCDN    rd_n  o1n    cap_cmim w=10u l=20u
XC12P   r12_p o1p    cap_cmim w=10u l=10u
XC12N   r12_n o1n    cap_cmim w=10u l=10u
XCF1P   x1n   o1p    cap_cmim w=10u l=30u
XCF1N   x1p   o1n    cap_cmim w=10u l=30u
XCF2P   x2n   o2p    cap_cmim w=10u
+ l=40u
XCF2N   x2p   o2n    cap_cmim w=10u l=40u $ trailing comment
.ends atalf_scnet
