*------------------------------------------------------------------------------
* regard_schmitt.spice   Non-inverting Schmitt trigger, three inverters
*------------------------------------------------------------------------------
.subckt regard_schmitt vdd vss filt por_n

* input inverter
* Long channels limit the crossbar current while filt ramps for a microsecond.
XMAP    mid   filt  vdd   vdd  sg13_hv_pmos w=1u    l=4u   ng=1
XMAN    mid   filt  vss   vss  sg13_hv_nmos w=0.5u  l=4u   ng=1

* output inverter
XMBP    por_n mid   vdd   vdd  sg13_hv_pmos w=2u    l=0.5u ng=1   $ 13 ns edge (10-90 %, tt) into the load
XMBN    por_n mid   vss   vss  sg13_hv_nmos w=1u    l=0.5u ng=1

* feedback inverter, weak
XMCP    mid   por_n vdd   vdd  sg13_hv_pmos w=0.3u  l=10u  ng=1   $ weak, the input inverter overrides it
XMCN    mid   por_n vss   vss  sg13_hv_nmos w=0.3u  l=10u  ng=1

* wake-up coupling
* Lifts mid with vdd on a 1-10 ns rise, before the long input PMOS can, so the
* output inverter starts in reset and por_n shows no release pulse.
XCW     vdd   mid   cap_cmim w=7u l=7u

.ends
