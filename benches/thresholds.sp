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
* 2000 steps a ramp, 1.8 mV of VDD each at 3.6 V; the measures interpolate
.tran 5n {2*tramp+20u} 0 {tramp/2000} uic
.meas tran vth_high_trimmed find v(vddp) when v(por_n)=v(half) rise=1 from={0.1/vdd*tramp}
* The assertion is the crossing back after the release, taken from the rise's
* end on. With vdd_lv up before vdd, por_n starts some tens of mV up and sits
* above VDD/2 until VDD reaches about 0.25 V, below the chain's valid floor.
.meas tran vth_low_trimmed  find v(vddp) when v(por_n)=v(half) fall=1 from={tramp}
.meas tran hyst_trimmed     param='vth_high_trimmed - vth_low_trimmed'
.meas tran ipeak            max i(VMETER)
.meas tran ipeak_ua         param='ipeak*1e6'
.end
