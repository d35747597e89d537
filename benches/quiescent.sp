* quiescent.sp   Quiescent supply current once released

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 tramp=100u trimset=0
.param tsettle=50u twindow=10u
.include ../trim/codes.spice
.include trim_pins.spice

*------------------------------------------------------------------------------
* supply, 2 ohm and 100 pF at the pin
*------------------------------------------------------------------------------
VSRC    src   0     pwl(0 0 {tramp} {vdd})
RSRC    src   vddp  2
CSUP    vddp  0     100p
VMETER  vddp  vddm  0
EHALF   half  0     vddp 0 0.5

*------------------------------------------------------------------------------
* macro and load
*------------------------------------------------------------------------------
XDUT    vddm  0  t0 t1 t2 t3  por_n  regard
XLP     load  por_n vddp vddp sg13_hv_pmos w=2u l=0.5u
XLN     load  por_n 0    0    sg13_hv_nmos w=1u l=0.5u
CLOAD   por_n 0     20f

*------------------------------------------------------------------------------
* run and measures
*------------------------------------------------------------------------------
.tran 5n {tramp+tsettle+twindow} 0 {tramp/4000} uic
.meas tran por_n_v find v(por_n) at={tramp+tsettle}
.meas tran iq      avg i(VMETER) from={tramp+tsettle} to={tramp+tsettle+twindow}
.meas tran iq_ua   param='iq*1e6'
.end
