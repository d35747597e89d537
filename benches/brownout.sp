* brownout.sp   Brown-out pulse after the reference dip, and with a sag

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 trimset=0
.include ../trim/codes.spice

*------------------------------------------------------------------------------
* supply profile, two runs
*------------------------------------------------------------------------------
* Run 1 gives the pulse after the reference dip and V_TH,LOW on a 100 us fall
* at its end; run 2 repeats the dip and sags to V_TH,LOW + 0.1 V for 5 us,
* starting 0.7 of run 1's pulse after the dip.
.param run      = 1
.param sag_at   = 0
.param sag_v    = 0
* power-up in 20 us, released well before the dip
.param t_up     = 20u
.param t_dip    = 40u
* reference dip, to 1.8 V in 10 ns, 5 us held, back in 10 ns
.param v_dip    = 1.8
.param t_edge   = 10n
.param t_low    = 5u
.param t_back   = {t_dip + 2*t_edge + t_low}
* sag, 5 ns edges
.param t_sag    = {t_dip + sag_at}
.param sag_edge = 5n
.param sag_len  = 5u
* run 1 ends on a 100 us fall, run 2 once the pulse must be over
.param t_fall   = {t_dip + 100u}
.param t_stop   = {run == 1 ? t_fall + 100u : t_dip + 100u}
.param v_end    = {run == 1 ? 0 : vdd}
.param sag_end  = {run == 1 ? vdd : sag_v}

.csparam t_dip  = {t_dip}
.csparam t_stop = {t_stop}
.csparam t_fall = {t_fall}
.csparam t_back = {t_back}

*------------------------------------------------------------------------------
* supply through the harness
*------------------------------------------------------------------------------
* Run 2 moves the sag's corners into place; in run 1 the sag points sit at vdd.
VSRC    src   0     pwl(0 0 {t_up} {vdd} {t_dip} {vdd} {t_dip+t_edge} {v_dip}
+                       {t_back-t_edge} {v_dip} {t_back} {vdd}
+                       {run == 1 ? t_back + 1u : t_sag} {vdd}
+                       {run == 1 ? t_back + 2u : t_sag+sag_edge} {sag_end}
+                       {run == 1 ? t_back + 3u : t_sag+sag_edge+sag_len} {sag_end}
+                       {run == 1 ? t_back + 4u : t_sag+2*sag_edge+sag_len} {vdd}
+                       {t_fall} {vdd} {run == 1 ? t_fall + 100u : t_fall + 1u} {v_end})
.include harness.spice

*------------------------------------------------------------------------------
* runs and measures
*------------------------------------------------------------------------------
* A pulse is por_n's time below VDD/2 from the dip on, the integral of a 0/1
* vector, so a pulse that never ends reads as the rest of the run.
.control
* run 1, reference dip and V_TH,LOW
save vddp por_n half
tran 5n $&t_stop 0 50n uic
let low = v(por_n) lt v(half)
meas tran low_s integ low from=$&t_dip to=$&t_fall
let bo_pulse_us = low_s*1e6
print bo_pulse_us
meas tran vth_low_v find v(vddp) when v(por_n)=v(half) fall=1 from=$&t_fall
let sag_at = 0.7*low_s
let sag_v  = vth_low_v + 0.1
print sag_v

* run 2, the same dip with the sag
alterparam run    = 2
alterparam sag_at = $&sag_at
alterparam sag_v  = $&sag_v
reset
save vddp por_n half
tran 5n $&t_stop 0 50n uic
let low = v(por_n) lt v(half)
meas tran sag_low_s integ low from=$&t_dip to=$&t_stop
let bo_sag_us = sag_low_s*1e6
print bo_sag_us
let t_after = t_back + 1u
meas tran sag_min_v min v(vddp) from=$&t_after to=$&t_stop
.endc
.end
