V_TH,LOW read at 0.2 V with the core supply up
==============================================

1 Failure
---------

The first sign-off run with the level shifter (.ci/run on a clean clone, extracted) failed
the locked row vth_low at ss_cold: 0.201-0.255 V in place of about 2.29 V, and the row
crossing_vth_low of regard_crossings.toml at ss_cold_bcs likewise. The 10 us rows read
0.16-0.26 V. Every other row, the function bench's checkpoints among them, passed. The
floor bench at ss_cold then stopped at its first time point ('timestep too small' at
vddp).

2 Cause
-------

The harness raised vdd_lv to its level at the start of every run while vdd was still at
0 V. The input PMOS of the level shifter, with its source and well on vdd_lv, couples 20-30
mV through its gate onto por_n, which nothing drives while vdd is near 0 V. por_n therefore
sat above VDD/2 until VDD had risen to about 0.2 V, and the thresholds bench, which took
V_TH,LOW as the first fall of por_n through VDD/2 once VDD had passed 0.1 V, found that
crossing. The step of vdd_lv in 0.2 ns, with the floor bench's 25 us steps, also left the
solver no way to start.

3 Fix
-----

The thresholds bench takes V_TH,LOW from the end of the rise on, as the crossing back after
the release, which is how the plan defines the assertion. The harness brings vdd_lv up in
1 us from the start. A smaller input PMOS was tried on the extracted netlist: at 0.5 and
0.3 um it left 23 and 21 mV on por_n, because the other gates and wires on por_n couple
too, so the device stays at 1 um. With the first brown-out timer, the valid-output floor
with vdd_lv up was 0.210 V at tt and ss_cold (0 V before) and 0.351 V at ff_hot (floor
bench, extracted), and the datasheet states the floor of the macro as drawn. The core outputs show reset throughout, because the shifter's pull-down needs
vdd.
