Brown-out timer that counts from the first trip only
====================================================

1 Failure
---------

The first timer drawn gave a whole brown-out pulse after one dip, but a second dip inside
the pulse got only the filter's short reset. With the chained dips of the brown-out bench's
third run (the reference dip, the same dip again P - 2 us after the first, a 30 ns dip to
0 V and a 1 us dip to 1.0 V, each 0.7 P after the one before), the first timer released
once inside the chain and left 10.1 us of reset at tt and 8.6 us at ff_hot after the last
dip's start (signoff sim of the brownout bench at 3.3 V on the extracted layout of the
first timer, with the chain added to the bench). The row asks for 20-60 us.

2 Cause
-------

The arm was a follower from vdd gated by por_n, so it could charge tmr only while the macro
was released. During a pulse por_n is already low, so a second trip changed nothing and
the release came T_BO after the first assertion. A trip in the microseconds after the
clamp had let go (while filt recharged) found tmr run down and gave the filter's
recharge of about 2 us. A restart taken from detb alone would also have missed the 30 ns
collapse to 0 V, which trips through C0's junction discharge while detb hardly moves.

3 Fix
-----

regard_stretch gained a restart. A sentinel, a copy of the filter with half its charge
current on a quarter of C0 that the clamp never holds, is emptied by both kinds of trip:
by detb through its discharge device, and by a collapse of vdd through its switch's drain
junction. While it is below about 0.55 VDD and the macro has been released once since the
power-up, a follower refills C_BO from vdd. The released-once flag is an NMOS follower into
a small plate, set by the first release and held while vdd is gone, so a power-up from
0 V starts no count. The restart can only add charge and works from the supply's return,
so a dip to 0 V, which leaves no supply to charge from, restarts the count when vdd is
back, within the sentinel's 0.45-0.8 us of recovery.

Stopping the count during a dip lengthened the reference dip's reset by about 6 us, to
42.4 us at tt (schematic). C_BO was cut from 13.79 to 13.4 um plates, and the run-down
mirror was redrawn as four 1/15 um devices in series, four times the gate area at the same
ratio. The four-device stack carries about 12 % more current than two 0.5/15 um devices,
so the pulse came to 37.7 us at tt and 26.9-53.3 us from ss_hot_bcs to ff_cold_wcs on the
schematic. The larger mirror did not halve the pulse's mismatch: 12 fixed-seed samples at
ff_cold_wcs and 3.6 V gave a sigma of 1.16 us on the schematic, and the 50-sample record on
the extraction 1.19-1.25 us at ff_cold_wcs, so other devices carry most of it. Every
sample and every mean with 3 sigma either side still lies inside 20-60 us
(trim/mismatch.md).
