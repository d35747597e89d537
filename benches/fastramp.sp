* fastramp.sp   Prolonged reset after a fast supply rise

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 trise=10n trimset=0
.include ../trim/codes.spice

*------------------------------------------------------------------------------
* supply through the harness
*------------------------------------------------------------------------------
VSRC    src   0     pwl(0 0 {trise} {vdd})
.include harness.spice

*------------------------------------------------------------------------------
* run and measures
*------------------------------------------------------------------------------
* The edge's breakpoints set the fine step there; 20 ns bounds it elsewhere.
* The reset hold is from VDD at 3.0 V to por_n's first rise through VDD/2. Then
* the falls of por_n through VDD/2 after that release, with VDD at its level: a
* power-up must not start the brown-out timer, whose pulse would follow the
* release within the run.
.csparam t_from = {0.1/vdd*trise}
.control
tran 1n 30u 0 20n uic
meas tran t_vdd_3v  when v(vddp)=3.0 rise=1
meas tran t_release when v(por_n)=v(half) rise=1 from=$&t_from
let reset_hold_ns = (t_release - t_vdd_3v)*1e9
print reset_hold_ns
let n     = length(time)
let hi    = v(por_n) gt v(half)
let fall  = hi[0,n-2] - hi[1,n-1]
let tt    = time[1,n-1]
let falls = (fall gt 0.5) * (tt gt t_release)
let powerup_single_release = mean(falls)*length(falls)
print powerup_single_release
.endc
.end
