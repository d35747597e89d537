*------------------------------------------------------------------------------
* regard_detector.spice   PMOS supply detector into the rhigh ladder
*------------------------------------------------------------------------------
.subckt regard_detector vdd vss sense det fb

* detector
* Trips near 1.4 V source-gate, above the PMOS zero-temperature-coefficient
* point, so its rising drive cancels the bias diode's falling voltage.
XMD     det   sense vdd   vdd  sg13_hv_pmos w=1u    l=8u   ng=1

* ladder, det to fb
XRL1    det   l1    vss  rhigh w=0.5u  l=50u   b=0
XRL2    l1    l2    vss  rhigh w=0.5u  l=50u   b=0
XRL3    l2    l3    vss  rhigh w=0.5u  l=50u   b=0
XRL4    l3    fb    vss  rhigh w=0.5u  l=50u   b=0

* ladder, fb to vss
* Shorted by the hysteresis branch while in reset. The ratio of like units sets
* the hysteresis, so it tracks neither the rhigh corner nor temperature.
XRH1    fb    h1    vss  rhigh w=0.5u  l=50u   b=0
XRH2    h1    h2    vss  rhigh w=0.5u  l=50u   b=0
XRH3    h2    h3    vss  rhigh w=0.5u  l=50u   b=0
XRH4    h3    h4    vss  rhigh w=0.5u  l=50u   b=0
XRH5    h4    h5    vss  rhigh w=0.5u  l=50u   b=0
XRH6    h5    h6    vss  rhigh w=0.5u  l=50u   b=0
XRH7    h6    vss   vss  rhigh w=0.5u  l=50u   b=0

* ripple filter on det
* Sets a time constant of at least 20 ns with the ladder at ff_hot.
XCD     det   vss   cap_cmim w=6u l=6u

.ends
