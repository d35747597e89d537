* supplyhold.sp   Released state held at the full supply

*------------------------------------------------------------------------------
* defaults, replaced by the corner
*------------------------------------------------------------------------------
.param vdd=3.6 trimset=0
.include ../trim/codes.spice
.include trim_pins.spice

*------------------------------------------------------------------------------
* supply, 100 us rise and 200 us hold
*------------------------------------------------------------------------------
VSRC    src   0     pwl(0 0 100u {vdd} 300u {vdd})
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
* The hold starts 10 us after the ramp, once the filter has charged.
.tran 5n 300u 0 50n uic
.meas tran por_n_min  min v(por_n)      from=110u to=300u
.meas tran detb_max_v max v(xdut.detb)  from=110u to=300u
.meas tran margin_v   param='por_n_min - 0.5*vdd'
.end
