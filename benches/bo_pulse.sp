* bo_pulse.sp   Brown-out pulse after the reference dip

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 trimset=0
.include ../trim/codes.spice

*------------------------------------------------------------------------------
* supply profile
*------------------------------------------------------------------------------
* power-up in 20 us, released well before the dip
.param t_up     = 20u
.param t_dip    = 40u
* reference dip, to 1.8 V in 10 ns, 5 us held, back in 10 ns
.param v_dip    = 1.8
.param t_edge   = 10n
.param t_low    = 5u
.param t_stop   = {t_dip + 100u}

VSRC    src   0     pwl(0 0 {t_up} {vdd} {t_dip} {vdd} {t_dip+t_edge} {v_dip}
+                       {t_dip+t_edge+t_low} {v_dip} {t_dip+2*t_edge+t_low} {vdd} {t_stop} {vdd})
.include harness.spice

.csparam t_dip  = {t_dip}
.csparam t_stop = {t_stop}

*------------------------------------------------------------------------------
* run and measures
*------------------------------------------------------------------------------
.control
save vddp por_n half
tran 5n $&t_stop 0 50n uic
let low = v(por_n) lt v(half)
meas tran low_s integ low from=$&t_dip to=$&t_stop
let bo_pulse_us = low_s*1e6
print bo_pulse_us
.endc
.end
