* function.sp   Power-up, two supply dips, recovery and power-down

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 trimset=0
.include ../trim/codes.spice

*------------------------------------------------------------------------------
* supply profile
*------------------------------------------------------------------------------
* power-up and hold
.param t_up      = 100u
.param t_hold1   = {t_up + 40u}
* dip to 2.55 V, no trip
.param v_dip1    = 2.55
.param t_dip1    = {t_hold1 + 2u}
.param t_dip1end = {t_dip1 + 5u}
.param t_back1   = {t_dip1end + 2u}
.param t_hold2   = {t_back1 + 10u}
* dip to 1.90 V, trip
.param v_dip2    = 1.90
.param t_dip2    = {t_hold2 + 2u}
.param t_dip2end = {t_dip2 + 0.5u}
* recovery, hold and power-down
.param t_back2   = {t_dip2end + 100u}
.param t_hold3   = {t_back2 + 40u}
.param t_down    = {t_hold3 + 100u}

*------------------------------------------------------------------------------
* supply through the harness
*------------------------------------------------------------------------------
VSRC    src   0     pwl(0 0 {t_up} {vdd} {t_hold1} {vdd}
+                       {t_dip1} {v_dip1} {t_dip1end} {v_dip1} {t_back1} {vdd} {t_hold2} {vdd}
+                       {t_dip2} {v_dip2} {t_dip2end} {v_dip2} {t_back2} {vdd} {t_hold3} {vdd}
+                       {t_down} 0)
.include harness.spice

*------------------------------------------------------------------------------
* run
*------------------------------------------------------------------------------
.tran 5n {t_down} 0 25n uic

*------------------------------------------------------------------------------
* checkpoints, por_n less VDD/2
*------------------------------------------------------------------------------
* low at 2.50 V on the power-up
.meas tran margin1_v find par('v(por_n) - v(half)') when v(vddp)=2.50 rise=1
* high at the end of the first hold
.meas tran margin2_v find par('v(por_n) - v(half)') at={t_hold1}
* high at the end of the 2.55 V dip
.meas tran margin3_v find par('v(por_n) - v(half)') at={t_dip1end}
* low at the end of the 1.90 V dip
.meas tran margin4_v find par('v(por_n) - v(half)') at={t_dip2end}
* high at the end of the second hold
.meas tran margin5_v find par('v(por_n) - v(half)') at={t_hold3}
* low at 1.90 V on the power-down
.meas tran margin6_v find par('v(por_n) - v(half)') when v(vddp)=1.90 fall=1 from={t_hold3}

*------------------------------------------------------------------------------
* core outputs at the same checkpoints, por_n_lv less vdd_lv/2
*------------------------------------------------------------------------------
* por_lv is the complement, so its margin is read with the sign turned.
.meas tran lv_margin1_v find par('v(por_n_lv) - v(halflv)') when v(vddp)=2.50 rise=1
.meas tran lv_margin2_v find par('v(por_n_lv) - v(halflv)') at={t_hold1}
.meas tran lv_margin3_v find par('v(por_n_lv) - v(halflv)') at={t_dip1end}
.meas tran lv_margin4_v find par('v(por_n_lv) - v(halflv)') at={t_dip2end}
.meas tran lv_margin5_v find par('v(por_n_lv) - v(halflv)') at={t_hold3}
.meas tran lv_margin6_v find par('v(por_n_lv) - v(halflv)') when v(vddp)=1.90 fall=1 from={t_hold3}
.meas tran lv_comp1_v   find par('v(halflv) - v(por_lv)') when v(vddp)=2.50 rise=1
.meas tran lv_comp2_v   find par('v(halflv) - v(por_lv)') at={t_hold1}
.meas tran lv_comp3_v   find par('v(halflv) - v(por_lv)') at={t_dip1end}
.meas tran lv_comp4_v   find par('v(halflv) - v(por_lv)') at={t_dip2end}
.meas tran lv_comp5_v   find par('v(halflv) - v(por_lv)') at={t_hold3}
.meas tran lv_comp6_v   find par('v(halflv) - v(por_lv)') when v(vddp)=1.90 fall=1 from={t_hold3}

*------------------------------------------------------------------------------
* checkpoints failed, 1 each
*------------------------------------------------------------------------------
.meas tran check1 param='margin1_v < 0 ? 0 : 1'
.meas tran check2 param='margin2_v > 0 ? 0 : 1'
.meas tran check3 param='margin3_v > 0 ? 0 : 1'
.meas tran check4 param='margin4_v < 0 ? 0 : 1'
.meas tran check5 param='margin5_v > 0 ? 0 : 1'
.meas tran check6 param='margin6_v < 0 ? 0 : 1'
.meas tran errors param='check1 + check2 + check3 + check4 + check5 + check6'

* core outputs wrong at a checkpoint, 1 each
.meas tran lv_check1 param='lv_margin1_v < 0 && lv_comp1_v < 0 ? 0 : 1'
.meas tran lv_check2 param='lv_margin2_v > 0 && lv_comp2_v > 0 ? 0 : 1'
.meas tran lv_check3 param='lv_margin3_v > 0 && lv_comp3_v > 0 ? 0 : 1'
.meas tran lv_check4 param='lv_margin4_v < 0 && lv_comp4_v < 0 ? 0 : 1'
.meas tran lv_check5 param='lv_margin5_v > 0 && lv_comp5_v > 0 ? 0 : 1'
.meas tran lv_check6 param='lv_margin6_v < 0 && lv_comp6_v < 0 ? 0 : 1'
.meas tran ls_errors param='lv_check1 + lv_check2 + lv_check3 + lv_check4 + lv_check5 + lv_check6'

*------------------------------------------------------------------------------
* falls of por_n after the power-up's first release
*------------------------------------------------------------------------------
* Falls of por_n through VDD/2 from the first release to the first dip, VDD at
* or near its level: a power-up must not start the brown-out timer. The block
* ends in quit, or batch mode would run the .tran a second time.
.csparam t_dip1 = {t_dip1}
.control
run
meas tran t_first when v(por_n)=v(half) rise=1
let n     = length(time)
let hi    = v(por_n) gt v(half)
let fall  = hi[0,n-2] - hi[1,n-1]
let tt    = time[1,n-1]
let falls = (fall gt 0.5) * (tt gt t_first) * (tt lt t_dip1)
let powerup_single_release = mean(falls)*length(falls)
print powerup_single_release
quit
.endc

.end
