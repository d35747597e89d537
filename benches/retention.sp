* retention.sp   Brown-out pulse after a collapse of vdd to 0 V

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 trimset=0
.include ../trim/codes.spice

*------------------------------------------------------------------------------
* supply profile, one run a collapse length
*------------------------------------------------------------------------------
* Power-up, release, then vdd at 0 V for t_off with 5 ns edges. The pulse that
* follows shows what is left of the released-once flag armd, which lets the
* restart refill tmr once vdd is back; a whole pulse means it held.
.param t_off   = 10u
.param t_up    = 20u
.param t_dip   = 40u
.param t_edge  = 5n
.param t_back  = {t_dip + 2*t_edge + t_off}
.param t_stop  = {t_back + 80u}

.csparam t_dip  = {t_dip}
.csparam t_back = {t_back}
.csparam t_stop = {t_stop}

VSRC    src   0     pwl(0 0 {t_up} {vdd} {t_dip} {vdd} {t_dip+t_edge} 0
+                       {t_back-t_edge} 0 {t_back} {vdd} {t_stop} {vdd})
.include harness.spice

*------------------------------------------------------------------------------
* runs and measures
*------------------------------------------------------------------------------
* The pulse is por_n's time below VDD/2 after vdd is back, from the integral of
* a 0/1 vector; the step is bounded only near the edges, so a collapse of
* 100 ms costs no more than one of 10 us.
.control
compose offs values 2u 10u 100u 1m
let k = 0
while k < length(offs)
  let off = offs[k]
  alterparam t_off = $&off
  reset
  save vddp por_n half xdut.xbo.tmr xdut.xbo.armd
  tran 5n $&t_stop 0 uic
  let low = v(por_n) lt v(half)
  let t_gone = t_dip + 20n
  let t_end  = t_back - 10n
  meas tran pulse_s integ low from=$&t_back to=$&t_stop
  meas tran tmr_gone find v(xdut.xbo.tmr) at=$&t_gone
  meas tran tmr_end  find v(xdut.xbo.tmr) at=$&t_end
  meas tran armd_gone find v(xdut.xbo.armd) at=$&t_gone
  meas tran armd_end  find v(xdut.xbo.armd) at=$&t_end
  let pulse_us = pulse_s*1e6
  let droop_v_per_ms = (armd_gone - armd_end)/off*1e-3
  echo "collapse $&off s: pulse $&pulse_us us, tmr $&tmr_gone V to $&tmr_end V, armd $&armd_gone V to $&armd_end V"
  let k = k + 1
end
print droop_v_per_ms
.endc
.end
