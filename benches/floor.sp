* floor.sp   VDD and por_n on the slowest rise, for the lowest valid VDD

*------------------------------------------------------------------------------
* defaults, replaced by the corner
*------------------------------------------------------------------------------
.param vdd=3.3 tramp=100m trimset=0
.include ../trim/codes.spice

* 100 ms, the slowest ramp of the sweep, gives leakage its longest time to
* lift por_n while the chain has too little supply to hold it low. The hold
* at the top covers the release's filter delay (3-4 us on slow rises) if the
* release comes at full supply.
.param thold=100u
* largest step tramp/4000: 0.8 mV of VDD a step at 3.3 V
.param tmax={tramp/4000}
* The kit's MOS stall at 'timestep too small' near the release at ss_cold and
* 3.0 V with the default voltage tolerance of 1 uV; 10 uV lets them through.
.option vntol=1e-5

*------------------------------------------------------------------------------
* supply through the harness
*------------------------------------------------------------------------------
VSRC    src   0     pwl(0 0 {tramp} {vdd} {tramp+thold} {vdd})
.include harness.spice

*------------------------------------------------------------------------------
* run; model/floor.py reads VDD at the pin and por_n from floor.txt
*------------------------------------------------------------------------------
.save v(vddp) v(por_n)
.tran {tmax} {tramp+thold} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata floor.txt v(vddp) v(por_n)
.endc
.end
