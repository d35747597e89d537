Glitch area of the dip grid
===========================

1 Aim
-----

The stretch row glitch_area asks that no dip of the runts bench's grid with more than
100 nV s below V_TH,LOW leaves por_n high, after the seed paper's detection of dips above
100 nV s. The grid's widths step by about three, so the figure is the area of the longest
clear dip at the depth where the boundary falls.

2 Attempt
---------

The clamp's first sizing (porb from an inverter of equal 0.5/0.5 um devices, 2 um clamp)
left a 1 us dip to V_TH,LOW - 0.3 V clear at ss_cold and 3.6 V, 393 nV s on the schematic
(runts bench, signoff sim). The skewed inverter and the 4 um clamp of the note Runt after
a short dip to 1.0 V latch the short fall of por_n that such a dip gives on its return, so
the same dip now trips, and on the schematic the figure fell to 90.2-90.4 nV s at every
locked corner and supply (the 300 ns dip to V_TH,LOW - 0.3 V).

3 Outcome
---------

On the extracted layout (signoff run of regard.toml) the figure is 90.3 nV s at tt and
ss_cold at 3.6 V and 109.9-132.7 nV s elsewhere, set by the 100 ns dip to 1.0 V, which
trips at 3.6 V but not at 3.3 V. On the schematic the same dip trips at both supplies;
the difference was not traced further. The aim is therefore met at two of six points and
the row stays a printed stretch row. A wider clamp would trip shorter dips still, but the trip there comes from
the wake-up coupling on the supply's return, not from the detector, and widening the
coupling would move the locked fast-ramp hold, so no further attempt was made.
