* quiescent.sp   Quiescent supply current once released

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 tramp=100u trimset=0
.param tsettle=50u twindow=10u
.include ../trim/codes.spice

*------------------------------------------------------------------------------
* supply through the harness
*------------------------------------------------------------------------------
VSRC    src   0     pwl(0 0 {tramp} {vdd})
.include harness.spice

*------------------------------------------------------------------------------
* run and measures
*------------------------------------------------------------------------------
.tran 5n {tramp+tsettle+twindow} 0 {tramp/4000} uic
.meas tran por_n_v find v(por_n) at={tramp+tsettle}
.meas tran iq      avg i(VMETER) from={tramp+tsettle} to={tramp+tsettle+twindow}
.meas tran iq_ua   param='iq*1e6'
.end
