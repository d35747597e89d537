*------------------------------------------------------------------------------
* regard_hyst.spice   Hysteretic inverter with mirror-limited input branch
*------------------------------------------------------------------------------
.subckt regard_hyst vdd vss det fb nbias detb

* loads
* Two long PMOS in series with grounded gates. The input branch's limit must stay
* at least three times their current at 3.6 V, ff, -40 C with wcs resistors
* (8.3 against 2.5 uA), or detb rises and reset asserts at a valid supply.
XML1    detb  lg    lm    vdd  sg13_hv_pmos w=0.3u  l=10u  ng=1
XML2    lm    lg    vdd   vdd  sg13_hv_pmos w=0.3u  l=10u  ng=1
XRG     lg    vss   vss  rppd  w=0.5u  l=5u    b=0     $ gate tie, no current

* input
* Wide, so that its trip stays near the threshold voltage whatever the load.
XMIN    detb  det   tail  vss  sg13_hv_nmos w=10u   l=1u   ng=2

* input branch limit, four units of the bias diode
* Holds detb high until nbias has settled after a fast ramp.
XMT1    tail  nbias vss   vss  sg13_hv_nmos w=2u    l=4u   ng=1
XMT2    tail  nbias vss   vss  sg13_hv_nmos w=2u    l=4u   ng=1
XMT3    tail  nbias vss   vss  sg13_hv_nmos w=2u    l=4u   ng=1
XMT4    tail  nbias vss   vss  sg13_hv_nmos w=2u    l=4u   ng=1

* hysteresis branch, active while detb is high
* The mirror can sink several times the ladder current, so it sits in triode
* and fb is held within tens of mV of vss.
XMF     fb    detb  hm    vss  sg13_hv_nmos w=4u    l=0.5u ng=1   $ switch, 0.3-0.6 kOhm over the corners
XMH1    hm    nbias vss   vss  sg13_hv_nmos w=2u    l=4u   ng=1
XMH2    hm    nbias vss   vss  sg13_hv_nmos w=2u    l=4u   ng=1
XMH3    hm    nbias vss   vss  sg13_hv_nmos w=2u    l=4u   ng=1
XMH4    hm    nbias vss   vss  sg13_hv_nmos w=2u    l=4u   ng=1

.ends
