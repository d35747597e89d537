* brownout.sp   Brown-out pulse after the reference dip, with a sag, after a
*               chain of dips and after a dip just after a release

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 trimset=0
.include ../trim/codes.spice

*------------------------------------------------------------------------------
* supply profile, four runs
*------------------------------------------------------------------------------
* Run 1 gives the pulse after the reference dip and V_TH,LOW on a 100 us fall
* at its end; run 2 repeats the dip and sags to V_TH,LOW + 0.1 V for 5 us,
* starting 0.7 of run 1's pulse after the dip. Runs 3 and 4 hold vdd after the
* power-up; their dips are in VDIP, written by the control block.
.param run      = 1
* runs to make: 1 for the pulse alone (mismatch samples), 4 for all
.param runs     = 4
.param sag_at   = 0
.param sag_v    = 0
* power-up in 20 us, released well before the dip
.param t_up     = 20u
.param t_dip    = 40u
* reference dip, to 1.8 V in 10 ns, 5 us held, back in 10 ns
.param v_ref    = 1.8
.param v_dip    = {run <= 2 ? v_ref : vdd}
.param t_edge   = 10n
.param t_low    = 5u
.param t_back   = {t_dip + 2*t_edge + t_low}
* sag, 5 ns edges
.param t_sag    = {t_dip + sag_at}
.param sag_edge = 5n
.param sag_len  = 5u
* run 1 ends on a 100 us fall, run 2 once the pulse must be over
.param t_fall   = {t_dip + 100u}
.param t_long   = 400u
.param t_stop   = {run == 1 ? t_fall + 100u : (run == 2 ? t_dip + 100u : t_long)}
.param v_end    = {run == 1 ? 0 : vdd}
.param sag_end  = {run == 2 ? sag_v : vdd}

.csparam t_dip  = {t_dip}
.csparam t_stop = {t_stop}
.csparam t_fall = {t_fall}
.csparam t_back = {t_back}
.csparam t_edge = {t_edge}
.csparam t_low  = {t_low}
.csparam v_ref  = {v_ref}
.csparam vdd    = {vdd}
.csparam runs   = {runs}

* The kit's MOS stall at 'timestep too small' on the return edge of a 1 us dip
* to 1.0 V with the default voltage tolerance of 1 uV, and with 10 uV on a
* collapse to 0 V inside a running pulse or on a release at ss_cold. 100 uV,
* a tenth of a millivolt on figures of microseconds and of V_TH,LOW, lets them
* through.
.option vntol=1e-4

*------------------------------------------------------------------------------
* supply through the harness
*------------------------------------------------------------------------------
* Run 2 moves the sag's corners into place; in run 1 the sag points sit at vdd.
* The step-down source VDIP stays at 0 V in runs 1 and 2.
VDIP    src   base  pwl(0 0 1 0)
VSRC    base  0     pwl(0 0 {t_up} {vdd} {t_dip} {vdd} {t_dip+t_edge} {v_dip}
+                       {t_back-t_edge} {v_dip} {t_back} {vdd}
+                       {run != 2 ? t_back + 1u : t_sag} {vdd}
+                       {run != 2 ? t_back + 2u : t_sag+sag_edge} {sag_end}
+                       {run != 2 ? t_back + 3u : t_sag+sag_edge+sag_len} {sag_end}
+                       {run != 2 ? t_back + 4u : t_sag+2*sag_edge+sag_len} {vdd}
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
meas tran t_rel_s when v(por_n)=v(half) rise=1 from=$&t_dip
let sag_at = 0.7*low_s
let sag_v  = vth_low_v + 0.1
print sag_v
set pulse_s = $&low_s
set rel_s   = $&t_rel_s

if runs > 1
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

* Runs 3 and 4 write their dips into VDIP as steps below vdd. A release is
* por_n rising through VDD/2 while VDD is above 2.0 V.
* run 3, a chain of dips that each trip a released macro: the reference dip;
* again P - 2 us after the first, while filt recharges; a 30 ns dip to 0 V and
* a 1 us dip to 1.0 V, each 0.7 P after the one before, 5 ns edges. The run
* goes on 100 us past the last dip.
let p    = $pulse_s
let t4   = t_dip + 2.4*p - 2u
let t_end = t4 + 10n + 1u + 100u
alterparam run    = 3
alterparam t_long = $&t_end
reset
let p    = $pulse_s
let e5   = 5n
let d_ref = v_ref - vdd
let t1   = t_dip
let t2   = t1 + p - 2u
let t3   = t2 + 0.7*p
let t4   = t3 + 0.7*p
let t_end = t4 + 2*e5 + 1u + 100u
compose pwl3 values 0 0  0 0  0 0  0 0  0 0  0 0  0 0  0 0  0 0  0 0  0 0  0 0  0 0  0 0  0 0  0 0  0 0  0 0
let pwl3[2]  = t1
let pwl3[4]  = t1 + t_edge
let pwl3[5]  = d_ref
let pwl3[6]  = t1 + t_edge + t_low
let pwl3[7]  = d_ref
let pwl3[8]  = t1 + 2*t_edge + t_low
let pwl3[10] = t2
let pwl3[12] = t2 + t_edge
let pwl3[13] = d_ref
let pwl3[14] = t2 + t_edge + t_low
let pwl3[15] = d_ref
let pwl3[16] = t2 + 2*t_edge + t_low
let pwl3[18] = t3
let pwl3[20] = t3 + e5
let pwl3[21] = -vdd
let pwl3[22] = t3 + e5 + 30n
let pwl3[23] = -vdd
let pwl3[24] = t3 + 2*e5 + 30n
let pwl3[26] = t4
let pwl3[28] = t4 + e5
let pwl3[29] = 1.0 - vdd
let pwl3[30] = t4 + e5 + 1u
let pwl3[31] = 1.0 - vdd
let pwl3[32] = t4 + 2*e5 + 1u
let pwl3[34] = t_end
set t1 = $&t1
set t4 = $&t4
alter @vdip[pwl] = pwl3
save vddp por_n half
tran 5n $&t_end 0 50n uic
let low = v(por_n) lt v(half)
meas tran retrip_s integ low from=$t4 to=$&t_stop
let bo_retrip_us = retrip_s*1e6
let n    = length(time)
let hi   = (v(por_n) gt v(half)) * (v(vddp) gt 2.0)
let rise = hi[1,n-1] - hi[0,n-2]
let tt   = time[1,n-1]
let ups  = (rise gt 0.5) * (tt ge $t1) * (tt le $t4)
let bo_retrip_releases = mean(ups)*length(ups)
print bo_retrip_us bo_retrip_releases

* run 4, the reference dip again 1 us after the release of the first pulse;
* 70 us past its return, so a reset that never ends reads above 60 us
let t2   = $rel_s + 1u
let t_end = t2 + 2*t_edge + t_low + 70u
alterparam t_long = $&t_end
reset
let t2   = $rel_s + 1u
let t_end = t2 + 2*t_edge + t_low + 70u
let d_ref = v_ref - vdd
compose pwl4 values 0 0  0 0  0 0  0 0  0 0  0 0  0 0  0 0  0 0  0 0
let pwl4[2]  = t_dip
let pwl4[4]  = t_dip + t_edge
let pwl4[5]  = d_ref
let pwl4[6]  = t_dip + t_edge + t_low
let pwl4[7]  = d_ref
let pwl4[8]  = t_dip + 2*t_edge + t_low
let pwl4[10] = t2
let pwl4[12] = t2 + t_edge
let pwl4[13] = d_ref
let pwl4[14] = t2 + t_edge + t_low
let pwl4[15] = d_ref
let pwl4[16] = t2 + 2*t_edge + t_low
let pwl4[18] = t_end
set t2 = $&t2
alter @vdip[pwl] = pwl4
save vddp por_n half
tran 5n $&t_end 0 50n uic
let low = v(por_n) lt v(half)
meas tran rearm_s integ low from=$t2 to=$&t_stop
let bo_rearm_us = rearm_s*1e6
print bo_rearm_us
end
.endc
.end
