* supplyhold.sp   Released state held at the full supply

*------------------------------------------------------------------------------
* defaults, replaced by the corner
*------------------------------------------------------------------------------
.param vdd=3.6 trimset=0
.include ../trim/codes.spice

*------------------------------------------------------------------------------
* supply, 100 us rise and 200 us hold
*------------------------------------------------------------------------------
VSRC    src   0     pwl(0 0 100u {vdd} 300u {vdd})
.include harness.spice

*------------------------------------------------------------------------------
* run and measures
*------------------------------------------------------------------------------
* The hold starts 10 us after the ramp, once the filter has charged.
.tran 5n 300u 0 50n uic
.meas tran por_n_min  min v(por_n)      from=110u to=300u
.meas tran detb_max_v max v(xdut.detb)  from=110u to=300u
.meas tran margin_v   param='por_n_min - 0.5*vdd'
.end
