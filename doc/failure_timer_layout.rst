Restarting timer layout, first cut
==================================

1 Failure
---------

The first drawing of the restarting brown-out timer measured 70.0 by 166.3 um, about
11,640 um^2 (Magic's bounding box of the built layout), over the area target of 11,000
um^2. It held the four run-down units in a block of their own beside the level shifter, in
a new row below the timer's, and its new channels gave each net a track of its own. The
later cuts met three kinds of DRC error in the kit's deck: the mirror block's tie ring 0.1
um from its units' Activ (Act.b, pSD.d), the gate tie of the hysteresis loads with its
EXTBlock under 0.31 um from the bias array's (EXTB.b), and the sentinel's TopMetal1 strip
0.68 um from the flag capacitor's plate (TM1.b, MIM.e).

2 Cause
-------

The timer's devices doubled. The run-down units grew from two 0.5/15 um to four 1/15 um,
and with the sentinel, the flag and the restart logic the timer and the level shifter need
about 150 um of row, where one row holds about 64 um, so a row and a channel were added.
Most trunks stood in one block right of 54 um, so nearly every track ran from its pins to
the right side and no two could share a height. Channel D grew by six tracks, channel E by
twelve, and the new channel F took six, 14.4 um in all. The gate tie stood 2.2 um above
channel Z, which was 4.2 um high for five tracks.

The mirror block's ring took the row's 0.7 um margin, which counts from the end of the gap
after the last device, from the last device itself. The rotated gate tie was placed first
0.6 um above the bias array. The sentinel's landing stood 0.1 um inside its capacitor's
left edge, beside the flag's plate.

3 Fix
-----

Most trunks now stand at or between their net's pins, and those of the trim taps under the
taps, so most tracks are short, and nets whose tracks do not overlap share a height. The
script stops with an error where two tracks that share a height come closer than 0.25 um,
and where a net runs on two tracks without a trunk. The gate tie lies across channel Z,
whose height now follows from its three tracks. The mirror block's ring clears its units
by 0.7 um, the gate tie lies 1.0 um above the bias array, and the sentinel's landing
stands 1.1 um inside its capacitor.

signoff run signoff/regard_layout.toml: 70.0 by 142.555 um, 9,979 um^2, zero DRC errors,
LVS matched, the LEF check passed and the planted tie-ring fault caught, SIGNOFF PASS.
`make rules` finds no LU.b or wide-metal spacing violation.
