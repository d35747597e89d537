* thresholds.sp   Release and assertion thresholds on a rise and fall

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 tramp=100u trimset=0
.include ../trim/codes.spice
.include trim_pins.spice

*------------------------------------------------------------------------------
* supply, 2 ohm and 100 pF at the pin
*------------------------------------------------------------------------------
VSRC    src   0     pwl(0 0 {tramp} {vdd} {tramp+20u} {vdd} {2*tramp+20u} 0)
RSRC    src   vddp  2
CSUP    vddp  0     100p
VMETER  vddp  vddm  0
EHALF   half  0     vddp 0 0.5

*------------------------------------------------------------------------------
* macro and load
*------------------------------------------------------------------------------
XDUT    vddm  0  t0 t1 t2 t3  por_n  regard
XLP     load  por_n vddp vddp sg13_hv_pmos w=2u l=0.5u
XLN     load  por_n 0    0    sg13_hv_nmos w=1u l=0.5u
CLOAD   por_n 0     20f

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
