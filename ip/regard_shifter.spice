*------------------------------------------------------------------------------
* regard_shifter.spice   Level shifter of por_n into the vdd_lv domain
*------------------------------------------------------------------------------
.subckt regard_shifter vdd vss vdd_lv por_n por_n_lv por_lv

* input stage, sg13_hv on vdd_lv
* Its gates see por_n and vdd at up to 3.6 V. rst is high for reset. The
* pull-down needs por_n and vdd both high, so with vdd absent rst is pulled up
* whatever level por_n is left floating at, and with por_n low the PMOS holds
* rst at vdd_lv even in subthreshold while vdd_lv ramps alone. The input trips
* at 0.53-0.62 V.
XMIP    rst   por_n vdd_lv vdd_lv sg13_hv_pmos w=1u    l=0.5u ng=1   $ no wider: its overlap kicks rst past the rails on por_n's edges
XMIN    rst   por_n rn     vss    sg13_hv_nmos w=1u    l=0.5u ng=1
XMIV    rn    vdd   vss    vss    sg13_hv_nmos w=1u    l=0.5u ng=1

* inner inverter, sg13_lv in the vdd_lv well
* Shortest NMOS, 0.5 um PMOS: at ff and 125 C the lv NMOS leaks least at its
* shortest length and the PMOS at longer ones.
XMAP    rstb  rst   vdd_lv vdd_lv sg13_lv_pmos w=0.3u  l=0.5u  ng=1
XMAN    rstb  rst   vss    vss    sg13_lv_nmos w=0.3u  l=0.13u ng=1

* output inverters
* Shortest PMOS, so that a high output is held against its gate's edge: at
* 0.5 um, rstb's rise lifted por_lv 43 mV above vdd_lv at ff_hot on the
* extraction. Each state then draws 13-15 nA from vdd_lv at ff_hot.
XMBP    por_lv   rstb vdd_lv vdd_lv sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBN    por_lv   rstb vss    vss    sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCP    por_n_lv rst  vdd_lv vdd_lv sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCN    por_n_lv rst  vss    vss    sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends
