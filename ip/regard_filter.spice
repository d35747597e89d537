*------------------------------------------------------------------------------
* regard_filter.spice   Asymmetric RC filter on cap_cmim
*------------------------------------------------------------------------------
.subckt regard_filter vdd vss detb nbias filt pd

* charge reference, 0.6 of the bias current
XMR     pd    nbias vss   vss  sg13_hv_nmos w=1.2u  l=4u   ng=1
XMPD    pd    pd    vdd   vdd  sg13_hv_pmos w=2u    l=4u   ng=1   $ long, for mirror matching

* starved pull-up
XMPS    ps    pd    vdd   vdd  sg13_hv_pmos w=2u    l=4u   ng=1
XMPU    filt  detb  ps    vdd  sg13_hv_pmos w=1u    l=0.5u ng=1   $ switch only, the mirror sets the current

* discharge
* Saturated at 20-60 uA with detb at the supply, so a slow fall trips at once
* while a 5 ns glitch of detb removes little charge.
XMPN    filt  detb  vss   vss  sg13_hv_nmos w=1u    l=4u   ng=1

* C0
XC0     filt  vss   cap_cmim w=26u l=26u   $ about 1.1 pF, so about 1.2 uA of charge gives 1.3-2.0 us of delay

.ends
