Brown-out pulse too long when fast and cold
===========================================

1 Failure
---------

The first cut of regard_stretch ran tmr down through one 0.3/20 um NMOS mirrored from
nbias. On the schematic (signoff sim of the brownout bench's first form, 3.3 and 3.6 V)
the reset after the reference dip was 29.4-30.1 us at ff_hot, 37.6 us at tt and
45.8-47.5 us at ss_cold, but 62.7-64.1 us at the crossing ff_cold_wcs (code -7) and
22.6-23.4 us at ss_hot_bcs (code +6). The ratio of 2.8 between the two leaves no room to
centre 20-60 us.

2 Cause
-------

The run-down current carries the bias current's spread with the resistor corner and the
code, about 1.9 times between the two crossings, which no choice of C_BO removes. On top of
it, the narrow mirror's ratio to the 2/4 um bias diode rose 42 % from -40 to 125 C (DC
runs of the diode at 2 uA: 42, 50 and 60 nA), much faster than tmr's swing, which grows
about 15-20 % over the range as both NMOS thresholds fall. Cold dies therefore ran long and
hot ones short, and at the two crossings temperature added to the code and resistor terms.

3 Fix
-----

Wider units track the diode better. The same DC runs gave +8 % for three 1/20 um units in
series, +14 % for three 0.5/10 um and +18 % for two 0.5/15 um, which is about the rise of
tmr's swing. The mirror is now two 0.5/15 um NMOS in series, and C_BO grew by 12 % to about
1.2 pF to centre the window. On the schematic the reset is then 24.2-25.0 us at ss_hot_bcs
and 54.2-55.8 us at ff_cold_wcs, with 36.4-37.7 us at tt.
