* fastramp.sp   Prolonged reset after a fast supply rise

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 trise=10n trimset=0
.include ../trim/codes.spice

*------------------------------------------------------------------------------
* supply through the harness
*------------------------------------------------------------------------------
VSRC    src   0     pwl(0 0 {trise} {vdd})
.include harness.spice

*------------------------------------------------------------------------------
* run and measures
*------------------------------------------------------------------------------
* The edge's breakpoints set the fine step there; 20 ns bounds it elsewhere.
.tran 1n 30u 0 20n uic
.meas tran t_vdd_3v      when v(vddp)=3.0 rise=1
.meas tran t_release     when v(por_n)=v(half) rise=1 from={0.1/vdd*trise}
.meas tran reset_hold_ns param='(t_release - t_vdd_3v)*1e9'
.end
