Level shifter layout, first cut
===============================

1 Failure
---------

The first drawing of the shifter failed in four ways:

* DRC gave 34 errors (10 M1.b, 12 M2.b, 12 V1.b), all inside the thin devices.
* Moving the macro's lower left corner to 0, 0 moved the top cell's own shapes but left
  every device behind.
* The LEF's vdd and vss pins covered only the lowest 4-5 um of their straps.
* The shifter did not fit beside the timer's inverter PMOS at the end of the timer's row
  (about 22 um needed, 16 um free).

2 Cause
-------

At 0.3 um width the kit's thin-device generator places the gate contact 0.16 um from the
drain and source metal, where M1.b asks for 0.18 um. In Magic, `select area` takes in the
subcells' paint for display but `move` moves only the cell's own shapes. `lef write`
makes the metal under a port's label the pin, not the whole net that it touches.

3 Fix
-----

Thin devices are drawn with `gate_to_polycont 0.36`, and DRC is clean. Every child
instance is added to the selection with `select more cell` before the move. The supply
labels cover their straps over the whole height, so the LEF's supply pins are the whole
straps. The timer's inverter PMOS moved into the output stage's vdd well one row up, which
freed the end of the timer's row for the shifter at no extra track. The shifter's nets
added five tracks and 3.0 um of height, and the macro measures 70.0 by 147.25 um.
