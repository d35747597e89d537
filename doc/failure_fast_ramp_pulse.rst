Release pulse on a fast supply rise
===================================

1 Failure
---------

The first sign-off run of the schematic (fastramp bench, all corners) gave reset_hold_ns of
-5.0 to -0.07 ns for 1 ns rises at every corner and for 10 ns rises at tt (3.6 V) and
ff_hot. por_n rose to 1.8 V within the edge and fell back 1.5 ns later. The release that
followed 1.3-1.9 us later was correct, but the first crossing of VDD/2 counts as the
release, and a pulse of that size can start the chip's logic.

2 Cause
-------

The Schmitt trigger's middle node starts at 0 V. Only the long-channel input PMOS
(1/4 um) pulls it up, so on a 1 ns edge it stayed below 0.6 V while VDD passed 2.7 V. The
output inverter's PMOS then saw its full gate drive and pulled por_n up with the supply.

3 Fix
-----

A 7 x 7 um cap_cmim from vdd to the middle node couples it up with the supply, about
four times the node's other capacitance, so some 80 % of a supply step reaches the node. In a scratch run of the fast-ramp deck at tt,
1 ns to 3.3 V, the middle node stays above 2.2 V after the edge, por_n peaks at 0.34 V and
the release comes 1.68 us after VDD reaches 3.0 V. signoff sim of the fastramp bench then
met fast_ramp_hold at all three corners (1.29-2.00 us). The same coupling moves the middle
node by 0.24 Vpp when 300 mVpp of 100 MHz ripple sits on a released supply at 2.41 V (tt,
scratch run with a sine source), well inside the output inverter's threshold, and the ripple
bench's margin stays above 1.05 V at every corner.
