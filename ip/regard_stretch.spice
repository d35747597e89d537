*------------------------------------------------------------------------------
* regard_stretch.spice   Brown-out timer, holds filt after a trip
*------------------------------------------------------------------------------
.subckt regard_stretch vdd vss nbias pd detb filt por_n

* tmr and arm touch only NMOS terminals, gates and a capacitor. With no PMOS
* drain to dump them into an NWell they keep their charge while vdd is gone,
* so the timer outlives a collapse of the supply.

* arm, a follower from vdd while released
* Narrow and long for little leakage back into vdd when vdd is at 0 V. It holds
* tmr a body-affected threshold below vdd, about 2.2 V at 3.3 V.
XMA     vdd   por_n tmr   vss  sg13_hv_nmos w=0.3u  l=2u   ng=1

* run-down current, a mirror of nbias
* Four 1/15 um units in series carry about 1/35 of the bias diode's current
* (about 40-110 nA over the corners and crossings), which is also the block's
* idle current. At this width the ratio rises with temperature about as fast
* as tmr's swing does, so T_BO moves only a few percent from -40 to 125 C.
* Four units rather than two of half the width: the same current on four
* times the gate area halves its mismatch, a few percent a sigma in weak to
* moderate inversion, which the window's long end needs.
XMK1    tmr   nbias tk1   vss  sg13_hv_nmos w=1u    l=15u  ng=1
XMK2    tk1   nbias tk2   vss  sg13_hv_nmos w=1u    l=15u  ng=1
XMK3    tk2   nbias tk3   vss  sg13_hv_nmos w=1u    l=15u  ng=1
XMK4    tk3   nbias vss   vss  sg13_hv_nmos w=1u    l=15u  ng=1

* C_BO, about 1.15 pF in four equal plates
* Sets the reference dip's reset near 38 us at tt with the run-down current,
* and 27-53 us from the slow, hot, bcs pairing to the fast, cold, wcs one, so
* that mismatch and the next code still fit the window at the long end. Four
* plates fit the free MIM area over the bias array; their bottom plates are on
* vss.
XCBO1   tmr   vss   cap_cmim w=13.4u l=13.4u
XCBO2   tmr   vss   cap_cmim w=13.4u l=13.4u
XCBO3   tmr   vss   cap_cmim w=13.4u l=13.4u
XCBO4   tmr   vss   cap_cmim w=13.4u l=13.4u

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

* ---- restart ---------------------------------------------------------------

* sentinel, a copy of the filter that the clamp never holds
* Half the filter's charge current on a quarter of C0: a dip empties it at
* least as fast as filt, the detector through XSN and a collapse of vdd
* through XSU's drain junction, and it recovers in about half the filter's
* time, before any release. XSN has the filter discharge's ratio on a quarter
* of its gate area, and XSU half the filter switch's width, because detb is
* slow to rise and every gate on it delays the trip: at ff_hot and 3.6 V the
* function bench's second dip trips within tens of nanoseconds of its
* checkpoint.
XSS     ss    pd    vdd   vdd  sg13_hv_pmos w=1u    l=4u   ng=1   $ half of the filter's mirror
XSU     sen   detb  ss    vdd  sg13_hv_pmos w=0.5u  l=0.5u ng=1
XSN     sen   detb  vss   vss  sg13_hv_nmos w=0.5u  l=2u   ng=1
XCS     sen   vss   cap_cmim w=13u l=13u                          $ about 0.27 pF, a quarter of C0

* tripped, high while the sentinel is below about 0.55 VDD
XTP     trp   sen   vdd   vdd  sg13_hv_pmos w=1u    l=0.5u ng=1
XTN     trp   sen   vss   vss  sg13_hv_nmos w=0.5u  l=1u   ng=1

* released-once flag, set by the first release after a power-up
* A power-up from 0 V finds it at 0 V, so the detector's state on the way up
* starts no count. A follower like the arm, into a small plate: it reaches
* about 2 V within a few ns of a release and then droops by tens of mV a ms at
* 125 C with vdd gone.
XMO     vdd   por_n armd  vss  sg13_hv_nmos w=0.3u  l=2u   ng=1
XCO     armd  vss   cap_cmim w=8u l=8u                            $ about 0.1 pF

* restart enable, tripped and released once
* armd sits a threshold below vdd, so the PMOS on it is long and weak and the
* NMOS stack wins; with trp low both PMOS hold rsb at vdd and nothing flows.
XRP1    rsb   armd  vdd   vdd  sg13_hv_pmos w=0.3u  l=4u   ng=1
XRP2    rsb   trp   vdd   vdd  sg13_hv_pmos w=0.5u  l=0.5u ng=1
XRN1    rsb   armd  rsx   vss  sg13_hv_nmos w=1u    l=0.5u ng=1
XRN2    rsx   trp   vss   vss  sg13_hv_nmos w=1u    l=0.5u ng=1
XRIP    rst   rsb   vdd   vdd  sg13_hv_pmos w=1u    l=0.5u ng=1
XRIN    rst   rsb   vss   vss  sg13_hv_nmos w=0.5u  l=0.5u ng=1

* restart, a follower that refills C_BO while the sentinel is tripped
* Wider than the arm: it fills C_BO to about 2.3 V at 3.3 V within the
* sentinel's 0.45-0.8 us of recovery after the supply's return. Like the arm it
* can only add charge, so a dip never shortens a run, and it is off while vdd
* is gone, so a restart is made from the supply's return.
XMR     vdd   rst   tmr   vss  sg13_hv_nmos w=1u    l=0.5u ng=1

.ends
