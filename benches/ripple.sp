* ripple.sp   Ripple immunity just above the assertion threshold

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 trimset=0
.include ../trim/codes.spice

*------------------------------------------------------------------------------
* supply profile, two runs
*------------------------------------------------------------------------------
* Run 1 takes V_TH,LOW on a 100 us fall; run 2 holds hold_v and adds the ripple.
.param run          = 1
.param hold_v       = 0
*                      run 1          run 2
.param t_up         = {run == 1 ? 100u : 10u}
.param t_top        = {run == 1 ? 20u  : 10u}
.param t_down       = {run == 1 ? 100u : 10u}
.param v_end        = {run == 1 ? 0    : hold_v}
.param ripple_start = {t_up + t_top + t_down + 5u}
.param t_stop       = {ripple_start + 7u}

* ripple, 300 mVpp at the pin
* The 2 ohm and 100 pF pass 99.2 % at 100 MHz and the sampled sine loses
* 0.7 % more, hence 1.015 at the source (ripple_vpp prints what the pin sees).
.param ripple_frequency = 100meg
.param ripple_amplitude = {0.150*1.015}
.param ripple_length    = 5u
.param points_per_cycle = 20

* values for the control block
.csparam t_armed          = {0.1/vdd*t_up}
.csparam t_stop           = {t_stop}
.csparam ripple_start     = {ripple_start}
.csparam ripple_frequency = {ripple_frequency}
.csparam ripple_amplitude = {ripple_amplitude}
.csparam ripple_length    = {ripple_length}
.csparam points_per_cycle = {points_per_cycle}

*------------------------------------------------------------------------------
* supply through the harness
*------------------------------------------------------------------------------
VSRC    base    0       pwl(0 0 {t_up} {vdd} {t_up+t_top} {vdd} {t_up+t_top+t_down} {v_end} {t_stop} {v_end})
VRIPPLE src     base    pwl(0 0 1 0)
.include harness.spice

*------------------------------------------------------------------------------
* runs and measures
*------------------------------------------------------------------------------
.control
* run 1, V_TH,LOW on a 100 us fall
save vddp por_n half
tran 5n $&t_stop 0 25n uic
meas tran t_release when v(por_n)=v(half) rise=1 from=$&t_armed
meas tran vth_low_v find v(vddp) when v(por_n)=v(half) fall=1 from=$&t_release
let hold_v = vth_low_v + 0.15
print hold_v

* run 2 profile
alterparam run = 2
alterparam hold_v = $&hold_v
reset

* ripple window, a sine sampled as a PWL
* Its points are the only fine breakpoints, so the step is coarse outside it.
let points = floor(ripple_length*ripple_frequency*points_per_cycle + 0.5) + 1
let index  = vector(2*points + 2)
let point  = floor(index/2)
let odd    = index - 2*point
let sample = point - 1
let times  = ripple_start + sample/(ripple_frequency*points_per_cycle)
let values = ripple_amplitude*sin(2*pi*sample/points_per_cycle)
let window = (point gt 0)*((1 - odd)*times + odd*values)
alter @vripple[pwl] = window

* run 2, ripple at hold_v
save vddp por_n half
tran 1n $&t_stop 0 50n uic
let margin   = v(por_n) - v(half)
let t_window = ripple_start + ripple_length + 1u
meas tran min_margin_v min margin from=$&ripple_start to=$&t_window
meas tran ripple_vpp   pp  v(vddp) from=$&ripple_start to=$&t_window
.endc
.end
