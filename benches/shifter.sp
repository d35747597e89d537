* shifter.sp   Core-domain outputs over supply sequences

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 vdd_lv=1.2 trimset=0
.include ../trim/codes.spice

*------------------------------------------------------------------------------
* supply profiles, three runs
*------------------------------------------------------------------------------
* Run 1, core supply first: vdd_lv rises in 100 us, then vdd rises in 100 us,
* holds and falls in 100 us; it gives the delays and the vdd_lv current.
* Run 2, vdd first: vdd rises in 100 us and vdd_lv arrives in 1 us while the
* macro still holds reset; once released, vdd_lv is lost for 1 us.
* Run 3, vdd absent with vdd_lv up, the shifter started released by initial
* conditions, so that only a shifter that does not hold its state passes.
.param run      = 1
.param t_ramp   = 100u
.param t_edge   = 1u
* run 1
.param t_up1    = 110u
.param t_fall1  = {t_up1 + t_ramp + 40u}
.param t_stop1  = {t_fall1 + t_ramp + 20u}
* run 2
.param t_lv2    = 50u
.param t_lost2  = {t_ramp + 40u}
.param t_stop2  = {t_lost2 + 30u}
* run 3
.param t_stop3  = 20u
.param t_stop   = {run == 1 ? t_stop1 : (run == 2 ? t_stop2 : t_stop3)}
* released state of the shifter in run 3, a discharged one otherwise
.param lv_ic    = {run == 3 ? vdd_lv : 0}

.csparam t_up1   = {t_up1}
.csparam t_fall1 = {t_fall1}
.csparam t_stop  = {t_stop}
.csparam t_ramp  = {t_ramp}
.csparam t_lv2   = {t_lv2}
.csparam t_lost2 = {t_lost2}
.csparam t_edge  = {t_edge}
.csparam vdd     = {vdd}
.csparam vdd_lv  = {vdd_lv}

*------------------------------------------------------------------------------
* supplies through the harness
*------------------------------------------------------------------------------
* Run 1's profiles; runs 2 and 3 rewrite both from the control block.
VSRC    src   0     pwl(0 0 {t_up1} 0 {t_up1 + t_ramp} {vdd} {t_fall1} {vdd}
+                       {t_fall1 + t_ramp} 0 {t_stop1} 0)
.include harness.spice

.ic v(vlvp)={lv_ic} v(vlvm)={lv_ic}
+   v(xdut.xls.rst)=0 v(xdut.xls.rstb)={lv_ic} v(por_n_lv)={lv_ic} v(por_lv)=0

*------------------------------------------------------------------------------
* runs and measures
*------------------------------------------------------------------------------
* Reset is due while VDD is below 2.0 V or por_n below VDD/2; the outputs are
* judged only where vdd_lv is at least half its level. A checkpoint counts
* once where por_n_lv or por_lv shows the wrong state, reset or released.
* lv_stress is the widest spread between the nets that the sg13_lv devices
* of the macro and the loads touch, which bounds every voltage across them.
.control
set lv_nets = ( vlvp vlvm por_n_lv por_lv xdut.xls.rst xdut.xls.rstb loadn loadr )

* run 1, core supply first
alter @vlv[pwl] = [ 0 0 $&t_ramp $&vdd_lv 1 $&vdd_lv ]
save vddp half vlvp halflv por_n por_n_lv por_lv vlvm xdut.xls.rst xdut.xls.rstb loadn loadr vmetlv#branch
tran 2n $&t_stop 0 50n uic
let top = v(vlvp)*0
let bottom = v(vlvp)*0
foreach net $lv_nets
  let top    = (v($net) gt top)*v($net) + (v($net) le top)*top
  let bottom = (v($net) lt bottom)*v($net) + (v($net) ge bottom)*bottom
end
let spread = top - bottom
meas tran stress1 max spread
let lv_up = v(vlvp) ge 0.5*vdd_lv
let due   = ((v(vddp) lt 2.0) + (v(vddp) ge 2.0)*(v(por_n) lt v(half))) gt 0
let wrong = lv_up*((due*(v(por_n_lv) gt v(halflv)) + due*(v(por_lv) lt v(halflv))
+           + (1 - due)*(v(por_n_lv) lt v(halflv)) + (1 - due)*(v(por_lv) gt v(halflv))) gt 0)
* vdd_lv at 0.6 of its rise, at its level, VDD at 1.9 V rising, released,
* VDD at 1.9 V falling, vdd absent at the end
let t_a = 0.6*t_ramp
let t_b = t_up1 - 5u
let t_c = t_up1 + 1.9/vdd*t_ramp
let t_d = t_fall1 - 1u
let t_e = t_fall1 + (1 - 1.9/vdd)*t_ramp
let t_f = t_stop - 1u
meas tran wrong1a find wrong at=$&t_a
meas tran wrong1b find wrong at=$&t_b
meas tran wrong1c find wrong at=$&t_c
meas tran wrong1d find wrong at=$&t_d
meas tran wrong1e find wrong at=$&t_e
meas tran wrong1f find wrong at=$&t_f
* delays, por_n at VDD/2 to each output at vdd_lv/2, as the time that the
* output disagrees with por_n within 1 us of por_n's edge: early or late
* counts alike, and an output that never follows reads as 1000 ns
* the release between VDD's 2.0 V and the fall, the assertion on the fall
* before VDD is down to 1.9 V
let t_2v = t_up1 + 2.0/vdd*t_ramp
meas tran t_rel when v(por_n)=v(half) rise=1 from=$&t_2v to=$&t_fall1
meas tran t_ast when v(por_n)=v(half) fall=1 from=$&t_fall1 to=$&t_e
let por_high = v(por_n) gt v(half)
let n_off    = abs((v(por_n_lv) gt v(halflv)) - por_high)
let p_off    = abs((v(por_lv) lt v(halflv)) - por_high)
let t_rel_a  = t_rel - 1u
let t_rel_b  = t_rel + 1u
let t_ast_a  = t_ast - 1u
let t_ast_b  = t_ast + 1u
meas tran rel_n integ n_off from=$&t_rel_a to=$&t_rel_b
meas tran rel_p integ p_off from=$&t_rel_a to=$&t_rel_b
meas tran ast_n integ n_off from=$&t_ast_a to=$&t_ast_b
meas tran ast_p integ p_off from=$&t_ast_a to=$&t_ast_b
let ls_release_ns   = ((rel_n gt rel_p)*rel_n + (rel_n le rel_p)*rel_p)*1e9
let ls_assertion_ns = ((ast_n gt ast_p)*ast_n + (ast_n le ast_p)*ast_p)*1e9
let ls_delay_ns     = (ls_release_ns gt ls_assertion_ns)*ls_release_ns
+                   + (ls_release_ns le ls_assertion_ns)*ls_assertion_ns
print ls_release_ns ls_assertion_ns ls_delay_ns
* vdd_lv current, in reset with VDD from 1.5 to 1.9 V and released at the hold
let t_i1 = t_up1 + 1.5/vdd*t_ramp
let t_i2 = t_up1 + 1.9/vdd*t_ramp
let t_i3 = t_fall1 - 20u
let t_i4 = t_fall1 - 2u
meas tran i_reset    avg vmetlv#branch from=$&t_i1 to=$&t_i2
meas tran i_released avg vmetlv#branch from=$&t_i3 to=$&t_i4
let ls_current_reset_na    = i_reset*1e9
let ls_current_released_na = i_released*1e9
* the larger in size: a current pushed back into vdd_lv counts too
let ls_current_na = (abs(i_reset) gt abs(i_released))*abs(ls_current_reset_na)
+                 + (abs(i_reset) le abs(i_released))*abs(ls_current_released_na)
print ls_current_reset_na ls_current_released_na ls_current_na
let errors1 = wrong1a + wrong1b + wrong1c + wrong1d + wrong1e + wrong1f
set errors1 = $&errors1
set stress1 = $&stress1

* run 2, vdd first, then vdd_lv in 1 us while reset, lost for 1 us released
alterparam run = 2
reset
let t_lv_end   = t_lv2 + t_edge
let t_lost_end = t_lost2 + t_edge
let t_back     = t_lost2 + 2*t_edge
let t_back_end = t_lost2 + 3*t_edge
alter @vsrc[pwl] = [ 0 0 $&t_ramp $&vdd 1 $&vdd ]
alter @vlv[pwl]  = [ 0 0 $&t_lv2 0 $&t_lv_end $&vdd_lv $&t_lost2 $&vdd_lv $&t_lost_end 0 $&t_back 0 $&t_back_end $&vdd_lv 1 $&vdd_lv ]
save vddp half vlvp halflv por_n por_n_lv por_lv vlvm xdut.xls.rst xdut.xls.rstb loadn loadr
tran 2n $&t_stop 0 50n uic
let top = v(vlvp)*0
let bottom = v(vlvp)*0
foreach net $lv_nets
  let top    = (v($net) gt top)*v($net) + (v($net) le top)*top
  let bottom = (v($net) lt bottom)*v($net) + (v($net) ge bottom)*bottom
end
let spread = top - bottom
meas tran stress2 max spread
let lv_up = v(vlvp) ge 0.5*vdd_lv
let due   = ((v(vddp) lt 2.0) + (v(vddp) ge 2.0)*(v(por_n) lt v(half))) gt 0
let wrong = lv_up*((due*(v(por_n_lv) gt v(halflv)) + due*(v(por_lv) lt v(halflv))
+           + (1 - due)*(v(por_n_lv) lt v(halflv)) + (1 - due)*(v(por_lv) gt v(halflv))) gt 0)
* vdd_lv just up in reset, released before the loss, back after it
let t_a = t_lv2 + 5u
let t_b = t_lost2 - 1u
let t_c = t_lost2 + 3*t_edge + 5u
meas tran wrong2a find wrong at=$&t_a
meas tran wrong2b find wrong at=$&t_b
meas tran wrong2c find wrong at=$&t_c
meas tran t_rel2 when v(por_n)=v(half) rise=1 from=$&t_lv2
let errors2 = wrong2a + wrong2b + wrong2c
set errors2 = $&errors2
set stress2 = $&stress2

* run 3, vdd absent, the shifter released by initial conditions
alterparam run = 3
reset
alter @vsrc[pwl] = [ 0 0 1 0 ]
alter @vlv[pwl]  = [ 0 $&vdd_lv 1 $&vdd_lv ]
save vddp half vlvp halflv por_n por_n_lv por_lv vlvm xdut.xls.rst xdut.xls.rstb loadn loadr vmetlv#branch
tran 1n $&t_stop 0 20n uic
let top = v(vlvp)*0
let bottom = v(vlvp)*0
foreach net $lv_nets
  let top    = (v($net) gt top)*v($net) + (v($net) le top)*top
  let bottom = (v($net) lt bottom)*v($net) + (v($net) ge bottom)*bottom
end
let spread = top - bottom
* from 1 ns on: the first steps only settle the forced initial state
meas tran stress3 max spread from=1n
let wrong = ((v(por_n_lv) gt v(halflv)) + (v(por_lv) lt v(halflv))) gt 0
let t_a = 1u
let t_b = t_stop - 1u
meas tran wrong3a find wrong at=$&t_a
meas tran wrong3b find wrong at=$&t_b
let errors3 = wrong3a + wrong3b
* vdd_lv current with vdd absent
meas tran i_no_vdd avg vmetlv#branch from=$&t_a to=$&t_b
let ls_current_no_vdd_na = i_no_vdd*1e9
print ls_current_no_vdd_na

let ls_sequence = $errors1 + $errors2 + errors3
let stress1     = $stress1
let stress2     = $stress2
let stress12    = (stress1 gt stress2)*stress1 + (stress1 le stress2)*stress2
let lv_stress_v = (stress12 gt stress3)*stress12 + (stress12 le stress3)*stress3
print ls_sequence lv_stress_v
.endc
.end
