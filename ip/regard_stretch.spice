*------------------------------------------------------------------------------
* regard_stretch.spice   Brown-out timer, holds filt after a trip
*------------------------------------------------------------------------------
.subckt regard_stretch vdd vss nbias filt por_n

* tmr touches only NMOS terminals, an NMOS gate and C_BO. With no PMOS drain to
* dump it into an NWell it keeps its charge while vdd is gone, so the arm
* outlives a collapse of the supply.

* arm, a follower from vdd while released
* Narrow and long for little leakage back into vdd when vdd is at 0 V. It holds
* tmr a body-affected threshold below vdd, about 2.2 V at 3.3 V.
XMA     vdd   por_n tmr   vss  sg13_hv_nmos w=0.3u  l=2u   ng=1

* run-down current, a mirror of nbias
* Two 15 um units in series carry about 1/35 of the bias diode's current
* (about 40-110 nA over the corners and crossings), which is also the block's
* idle current. At this width the ratio rises with temperature about as fast
* as tmr's swing does, so T_BO moves only a few percent from -40 to 125 C.
XMK1    tmr   nbias tk    vss  sg13_hv_nmos w=0.5u  l=15u  ng=1
XMK2    tk    nbias vss   vss  sg13_hv_nmos w=0.5u  l=15u  ng=1

* C_BO, about 1.2 pF in four equal plates
* Sets T_BO near 35 us at tt with the run-down current. Four plates fit the
* free MIM area over the bias array; their bottom plates are on vss.
XCBO1   tmr   vss   cap_cmim w=13.79u l=13.79u
XCBO2   tmr   vss   cap_cmim w=13.79u l=13.79u
XCBO3   tmr   vss   cap_cmim w=13.79u l=13.79u
XCBO4   tmr   vss   cap_cmim w=13.79u l=13.79u

* reset state
* Strong PMOS, weak NMOS: porb rises once por_n falls below about 0.57 VDD,
* so the clamp is on before por_n reaches VDD/2.
XMIP    porb  por_n vdd   vdd  sg13_hv_pmos w=2u    l=0.5u ng=1
XMIN    porb  por_n vss   vss  sg13_hv_nmos w=0.5u  l=1u   ng=1

* clamp on filt, while in reset and tmr is above a threshold
* Wide, so that a glitch of por_n of a few ns pulls filt below the Schmitt
* trigger's lower level and the reset latches into a whole pulse. It lets go
* where tmr has run down to about an NMOS threshold and its current falls
* below the filter's 1.2 uA of charge.
XMC1    filt  tmr   clx   vss  sg13_hv_nmos w=4u    l=0.5u ng=1
XMC2    clx   porb  vss   vss  sg13_hv_nmos w=4u    l=0.5u ng=1

.ends
