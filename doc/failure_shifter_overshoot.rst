Level shifter outputs past vdd_lv
=================================

1 Failure
---------

The first shifter (input PMOS 2/0.5 um, NMOS 0.5/1 um, output PMOS 0.6/0.5 um) met every
row of the shifter bench, but its lv_stress was 1.252 V at tt and 1.342 V at ff_hot on the
schematic, 22-52 mV beyond vdd_lv, where the limit is 1.40 V. On the extraction, after the
input stage had been resized, por_lv still rose to 1.363 V at ff_hot (shifter bench,
vdd_lv 1.32 V), 37 mV from the limit.

2 Cause
-------

Two edges couple into the thin devices' nets. On the assertion, por_n falls by 3.3-3.6 V
in a few nanoseconds while the weak input NMOS lets go of rst, and the overlap of the wide
input PMOS pulled rst 52 mV below vss at tt. On the release, rstb rises through the output
inverter's overlap and the 2.1 fF of wire that rstb shares with por_lv in the layout, and a
0.5 um output PMOS could not hold por_lv at vdd_lv against it.

3 Fix
-----

The input stage is 1/0.5 um for the PMOS and both NMOS, which took rst's undershoot to
6 mV at ff_hot on the schematic and still trips at 0.53-0.62 V. Both output PMOS are
0.6/0.13 um, the shortest length, which holds a high output: lv_stress is 1.342 V at
ff_hot on the extraction. The shorter PMOS leak more, so vdd_lv draws about 14 nA at
ff_hot in place of 6 nA, still far below the 100 nA of ls_current.
