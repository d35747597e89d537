*------------------------------------------------------------------------------
* regard_stretch.spice   Brown-out timer, holds filt after a trip
*------------------------------------------------------------------------------
.subckt regard_stretch vdd vss nbias filt por_n

* arm, a follower from vdd while released
XMA     vdd   por_n tmr   vss  sg13_hv_nmos w=0.3u  l=2u   ng=1

* run-down current, a mirror of nbias
XMK1    tmr   nbias tk    vss  sg13_hv_nmos w=0.5u  l=15u  ng=1
XMK2    tk    nbias vss   vss  sg13_hv_nmos w=0.5u  l=15u  ng=1

* C_BO, four equal plates to fit the free MIM area over the bias array
XCBO1   tmr   vss   cap_cmim w=13.79u l=13.79u
XCBO2   tmr   vss   cap_cmim w=13.79u l=13.79u
XCBO3   tmr   vss   cap_cmim w=13.79u l=13.79u
XCBO4   tmr   vss   cap_cmim w=13.79u l=13.79u

* reset state
XMIP    porb  por_n vdd   vdd  sg13_hv_pmos w=0.5u  l=0.5u ng=1
XMIN    porb  por_n vss   vss  sg13_hv_nmos w=0.5u  l=0.5u ng=1

* clamp on filt
XMC1    filt  tmr   clx   vss  sg13_hv_nmos w=2u    l=0.5u ng=1
XMC2    clx   porb  vss   vss  sg13_hv_nmos w=2u    l=0.5u ng=1

.ends
