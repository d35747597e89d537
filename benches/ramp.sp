* ramp.sp   Release, trip and filter delay on one rise and fall of tramp
*
* Prints vth_high (VDD at the release: the first rise of por_n through VDD/2
* once the source has passed 0.1 V), vth_low (VDD at the assertion, once the
* fall has begun), t_trip (the front end's release: detb falls through VDD/2
* before the fall), t_filter (release less t_trip) and t_hold (release less
* the time VDD reaches 3.0 V, negative when the release comes first), in V
* and s, with t_release and t_vdd_3v that they rest on.

*------------------------------------------------------------------------------
* defaults, replaced by the corner and the sweep
*------------------------------------------------------------------------------
.param vdd=3.3 tramp=100u trimset=0
.include ../trim/codes.spice

* 20 us hold at the top: the longest release, a 1 ns rise at ss_cold, comes
* about 2.3 us after VDD reaches its level. The same hold follows the fall.
.param thold=20u
* largest step: tramp/4000 (under 1 mV of VDD a step), but at least 1 ns so
* that a 1 ns or 100 ns rise runs its 40 us in tens of thousands of steps;
* up to 40 us ramps it stays at or below 10 ns. The ramp's breakpoints set
* the fine steps on a fast edge.
.param tmax={max(tramp/4000, 1n)}
* the source passes 0.1 V, where a release starts to count
.param tfrom={0.1/vdd*tramp}
* the fall starts
.param tfall={tramp+thold}

*------------------------------------------------------------------------------
* supply through the harness
*------------------------------------------------------------------------------
VSRC    src   0     pwl(0 0 {tramp} {vdd} {tfall} {vdd} {tfall+tramp} 0 {2*tramp+2*thold} 0)
.include harness.spice

*------------------------------------------------------------------------------
* run and measures
*------------------------------------------------------------------------------
.save v(vddp) v(half) v(por_n) v(xdut.detb)
.tran {tmax} {2*tramp+2*thold} 0 {tmax} uic
.meas tran t_release  when v(por_n)=v(half) rise=1 from={tfrom}
.meas tran vth_high   find v(vddp) when v(por_n)=v(half) rise=1 from={tfrom}
.meas tran vth_low    find v(vddp) when v(por_n)=v(half) fall=1 from={tfall}
* the front end releases: detb falls through VDD/2 on the rise
.meas tran t_trip     when v(xdut.detb)=v(half) fall=1 from={tfrom} to={tfall}
.meas tran t_filter   param='t_release - t_trip'
.meas tran t_vdd_3v   when v(vddp)=3.0 rise=1
.meas tran t_hold     param='t_release - t_vdd_3v'
.end
