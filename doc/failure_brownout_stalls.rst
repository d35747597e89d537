Brown-out bench runs that stalled
=================================

1 Failure
---------

With the restart drawn, ngspice stopped on 'timestep too small' in runs of the brown-out
bench that had passed before: on the schematic at the chain's 30 ns collapse to 0 V (tt,
3.3 V), and in the first CI run with the restart at the release after a reference dip at
ss_cold, 3.3 V, under the planted fault bo_cap_quarter. That fault then counted as not
caught, because a run that gives no value is an error and not a failing row. The floor
bench of make sweep stopped the same way near the release on a 100 ms rise at ss_cold and
3.0 V.

2 Cause
-------

The kit's MOS models fail to converge on these fast edges of a nearly idle macro at the
default voltage tolerance of 1 uV, and at the 10 uV that the runts bench already used. A
current tolerance of 100 pA in place of 1 pA let the first cases through but moved the stall
to the chain's runs at ss_cold and ff_cold_wcs at 3.6 V.

3 Fix
-----

The brown-out bench runs at a voltage tolerance of 100 uV and the floor bench at 10 uV,
each with the reason in the deck. All ten points of the brown-out bench, the fault runs
and the sweep then completed. The brown-out figures moved by less than 0.01 us from the
runs at 10 uV that had completed.
