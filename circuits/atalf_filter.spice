* =============================================================================
* atalf_filter.spice : ATALF second-order switched-opamp low-pass filter
* =============================================================================

* atalf_amp, the drawn op-amp with its CMFB, is included here for its
* schematic; signoff puts its extracted netlist in its place.
.include atalf_amp.spice

.subckt atalf_filter vinp vinn voutp voutn vcm phi1 phi2 en vdd vss

* -----------------------------------------------------------------------------
* Integrators
* -----------------------------------------------------------------------------
XA1   x1p x1n o1p o1n p1d p1db vbp vbn vbc vdd vss atalf_amp
XA2   x2p x2n o2p o2n p2d p2db vbp vbn vbc vdd vss atalf_amp

XNET  vinp vinn x1p x1n o1p o1n x2p x2n o2p o2n
+     p1 p1b p1d p1db p2 p2b p2d p2db vdd vss atalf_scnet

* -----------------------------------------------------------------------------
* Support blocks
* -----------------------------------------------------------------------------
XBIAS en vbp vbn vbc vdd vss atalf_bias
XVCM  en vcm vdd vss atalf_vcm
XCLK  phi1 phi2 en p1 p1b p1d p1db p2 p2b p2d p2db vdd vss atalf_clk

* -----------------------------------------------------------------------------
* Output routes
* -----------------------------------------------------------------------------
* The route from A2 to the pins is kept as its own resistor so that o2p and
* o2n stay nets of this cell, where the benches probe them.
XROUTP o2p voutp Rparasitic r=5
XROUTN o2n voutn Rparasitic r=5

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
XWO1P   o1p   vss  cparasitic c=40f
XWO1N   o1n   vss  cparasitic c=40f
XWO2P   o2p   vss  cparasitic c=40f
XWO2N   o2n   vss  cparasitic c=40f
XWOUTP  voutp vss  cparasitic c=20f
XWOUTN  voutn vss  cparasitic c=20f
XWX1P   x1p   vss  cparasitic c=5f
XWX1N   x1n   vss  cparasitic c=5f
XWX2P   x2p   vss  cparasitic c=5f
XWX2N   x2n   vss  cparasitic c=5f
XWP1    p1    vss  cparasitic c=30f
XWP1B   p1b   vss  cparasitic c=10f
XWP1D   p1d   vss  cparasitic c=30f
XWP1DB  p1db  vss  cparasitic c=20f
XWP2    p2    vss  cparasitic c=30f
XWP2B   p2b   vss  cparasitic c=10f
XWP2D   p2d   vss  cparasitic c=30f
XWP2DB  p2db  vss  cparasitic c=20f
XWVBP   vbp   vss  cparasitic c=20f
XWVBN   vbn   vss  cparasitic c=20f
XWVBC   vbc   vss  cparasitic c=20f
XWVINP  vinp  vss  cparasitic c=10f
XWVINN  vinn  vss  cparasitic c=10f
XWVCM   vcm   vss  cparasitic c=20f

.ends atalf_filter
