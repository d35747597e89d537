* fastramp.sp   Prolonged reset after a fast supply rise

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 trise=10n trimset=0
.include ../trim/codes.spice
.include trim_pins.spice

*------------------------------------------------------------------------------
* supply, 2 ohm and 100 pF at the pin
*------------------------------------------------------------------------------
VSRC    src   0     pwl(0 0 {trise} {vdd})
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
* The edge's breakpoints set the fine step there; 20 ns bounds it elsewhere.
.tran 1n 30u 0 20n uic
.meas tran t_vdd_3v      when v(vddp)=3.0 rise=1
.meas tran t_release     when v(por_n)=v(half) rise=1 from={0.1/vdd*trise}
.meas tran reset_hold_ns param='(t_release - t_vdd_3v)*1e9'
.end
