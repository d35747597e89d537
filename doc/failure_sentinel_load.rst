Sentinel that slowed the trip
=============================

1 Failure
---------

The first whole sign-off run with the restart drawn (signoff run of regard.toml, extracted)
failed ls_function at ff_hot and 3.6 V. At the function bench's fourth checkpoint, the end
of the 0.5 us dip to 1.90 V, por_n was still falling (0.37 V against VDD/2 at 0.95 V) and
por_n_lv had not yet followed, so the core output showed released. por_n crossed VDD/2
about 10 ns before the checkpoint.

2 Cause
-------

The sentinel copied the filter's devices on detb: a 1/0.5 um PMOS switch and a 1/4 um NMOS
discharge, about 4.5 um^2 of gate more on a node that the hysteretic inverter raises slowly
at a low supply, plus the wire to the timer's row. On the schematic, por_n's fall in that
dip came 70 ns later than with the first timer (161.253 against 161.183 us).

3 Fix
-----

The sentinel's discharge became 0.5/2 um, the filter's ratio on a quarter of the area, and
its switch 0.5/0.5 um, whose drain still empties the quarter-size capacitor on a collapse
twice as fast for its size as the filter's switch does C0. The fall came 22 ns after the
first timer's on the schematic, and on the extraction por_n crosses VDD/2 49 ns before the
checkpoint, with margin4_v at -0.95 V and no core output error (signoff sim of the function
bench at ff_hot and 3.6 V). The brown-out bench's figures moved by less than 0.05 us.
