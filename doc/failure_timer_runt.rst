Runt after a short dip to 1.0 V
===============================

1 Failure
---------

The first run of the dip grid (runts bench, schematic, tt at 3.6 V) counted one runt: a
10 ns dip to 1.0 V left por_n below VDD/2 for 4 ns on the return edge, with no brown-out
pulse after it. The same dip at 3.3 V and every other dip of the grid gave either no trip
or a whole pulse.

2 Cause
-------

On the 5 ns return from 1.0 to 3.6 V the wake-up capacitor lifts the Schmitt trigger's
middle node to 1.7 V while por_n still lags the supply, so por_n dipped to 1.36 V for a
few nanoseconds. porb, from an inverter of equal 0.5/0.5 um devices, reached 1.8 V and
the 2 um clamp pulled filt from 1.91 V to 1.62 V. That is short of the Schmitt trigger's
lower level of about 1.2 V at 3.6 V, so the reset did not latch and filt recharged.

3 Fix
-----

The inverter that makes porb is skewed (2/0.5 um PMOS, 0.5/1 um NMOS) to switch at about
0.57 VDD, so it responds before por_n reaches VDD/2, and the clamp devices are 4 um wide.
A glitch of this kind now pulls filt below the lower level and latches a whole pulse. The
runts bench then gave 0 runts at tt, ss_cold and ff_hot at 3.3 and 3.6 V on the
schematic. The change does not touch a power-up, because tmr is at 0 V then and the clamp
stays off.
