* runts.sp   Grid of supply dips, each a whole brown-out pulse or none

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the row
*------------------------------------------------------------------------------
.param vdd=3.3 trimset=0
.include ../trim/codes.spice

*------------------------------------------------------------------------------
* supply profile, two runs
*------------------------------------------------------------------------------
* Run 1 takes V_TH,LOW on a 100 us fall; run 2 powers up and gives the grid of
* dips, whose depths use it. The grid lives in VDIP, written by the control
* block: depths V_TH,LOW - 0.3 V, 1.0 V and 0 V, each held 10 ns to 10 us
* between 5 ns edges, one dip every 80 us, beyond the longest pulse.
.param run     = 1
.param t_up    = {run == 1 ? 100u : 20u}
.param t_first = 40u
.param spacing = 80u
.param dips    = 21
.param t_stop  = {run == 1 ? 220u : t_first + dips*spacing}
.param v_end   = {run == 1 ? 0 : vdd}

.csparam t_armed = {0.1/vdd*t_up}
.csparam t_first = {t_first}
.csparam spacing = {spacing}
.csparam t_stop  = {t_stop}
.csparam vdd     = {vdd}

* The kit's MOS stall at 'timestep too small' on the return edge of a 1 us dip
* to 1.0 V with the default voltage tolerance of 1 uV; 10 uV lets them through.
.option vntol=1e-5

*------------------------------------------------------------------------------
* supply through the harness
*------------------------------------------------------------------------------
VSRC    base  0     pwl(0 0 {t_up} {vdd} {t_up + 20u} {vdd} {t_stop} {v_end})
VDIP    src   base  pwl(0 0 1 0)
.include harness.spice

*------------------------------------------------------------------------------
* runs and measures
*------------------------------------------------------------------------------
* A dip trips when por_n is below VDD/2 while VDD is above 2.0 V, where its
* level means something (a dip to 0 V drags both to ground). It is a runt when
* it trips and por_n is back above VDD/2 by 20 us after the dip began. Its area
* is the integral of V_TH,LOW less VDD while VDD is below V_TH,LOW.
.control
* run 1, V_TH,LOW on a 100 us fall
save vddp por_n half
tran 5n $&t_stop 0 25n uic
meas tran t_release when v(por_n)=v(half) rise=1 from=$&t_armed
meas tran vth_low_v find v(vddp) when v(por_n)=v(half) fall=1 from=$&t_release
set vth_low = $&vth_low_v

* run 2 profile
alterparam run = 2
reset

* the grid as a PWL of steps below vdd
let edge   = 5n
compose widths values 10n 30n 100n 300n 1u 3u 10u
let depths = vector(3)
let depths[0] = vth_low_v - 0.3
let depths[1] = 1.0
let depths[2] = 0
let count  = 21
let pwl    = vector(8*count + 2)
let k = 0
while k < count
  let start = t_first + k*spacing
  let width = widths[k - 7*floor(k/7)]
  let drop  = depths[floor(k/7)] - vdd
  let pwl[8*k]     = start
  let pwl[8*k + 1] = 0
  let pwl[8*k + 2] = start + edge
  let pwl[8*k + 3] = drop
  let pwl[8*k + 4] = start + edge + width
  let pwl[8*k + 5] = drop
  let pwl[8*k + 6] = start + 2*edge + width
  let pwl[8*k + 7] = 0
  let k = k + 1
end
let pwl[8*count]     = t_stop
let pwl[8*count + 1] = 0
alter @vdip[pwl] = pwl

* run 2, the grid
save vddp por_n half
tran 5n $&t_stop 0 200n uic
let count   = 21
let tripped = (v(por_n) lt v(half)) * (v(vddp) gt 2.0)
let below   = ($vth_low - v(vddp)) * (v(vddp) lt $vth_low)
let low_ns  = vector(count)
let late_ns = vector(count)
let area    = vector(count)
let k = 0
while k < count
  let t_from  = t_first + k*spacing
  let t_late  = t_from + 20u
  let t_to    = t_from + spacing
  meas tran dip_low  integ tripped from=$&t_from to=$&t_to
  meas tran dip_late integ tripped from=$&t_late to=$&t_to
  meas tran dip_area integ below   from=$&t_from to=$&t_to
  let low_ns[k]  = dip_low*1e9
  let late_ns[k] = dip_late*1e9
  let area[k]    = dip_area
  let k = k + 1
end
let trips    = low_ns gt 0
let runt     = trips * (late_ns eq 0)
let bo_runts = mean(runt)*length(runt)
let glitch_area_nvs = vecmax((1 - trips)*area)*1e9
print bo_runts glitch_area_nvs
.endc
.end
