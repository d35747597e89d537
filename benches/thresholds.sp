* thresholds.sp   Release and assertion thresholds on a rise and fall

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 tramp=100u trimset=0
.include ../trim/codes.spice

*------------------------------------------------------------------------------
* supply through the harness
*------------------------------------------------------------------------------
VSRC    src   0     pwl(0 0 {tramp} {vdd} {tramp+20u} {vdd} {2*tramp+20u} 0)
.include harness.spice

*------------------------------------------------------------------------------
* run and measures
*------------------------------------------------------------------------------
.tran 5n {2*tramp+20u} 0 {tramp/4000} uic
.meas tran vth_high_trimmed find v(vddp) when v(por_n)=v(half) rise=1 from={0.1/vdd*tramp}
.meas tran vth_low_trimmed  find v(vddp) when v(por_n)=v(half) fall=1 from={0.1/vdd*tramp}
.meas tran hyst_trimmed     param='vth_high_trimmed - vth_low_trimmed'
.meas tran ipeak            max i(VMETER)
.meas tran ipeak_ua         param='ipeak*1e6'
.end
