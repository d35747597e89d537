Model misses the timer's restart and the collapse
=================================================

1 Failure
---------

With the restarting timer in the schematic, the model bench as it stood stopped on 'timestep
too small' in the front end's block run at -40 C. With the released-once flag held at 0 V
it ran (signoff sim of the model bench, tt, 3.3 V, schematic), and the model's reset after
the reference dip came out 16.8 % short of the transistors' (31.4 us against 37.7 us): the
model counted from the first assertion, from the arm's level, while the circuit refills
tmr to the restart follower's higher level once the supply is back. make glitch's record
of the earlier circuit already showed the model's shortest tripping dip 6.3 times the
transistors' at 0.72 V and 0.55 times at 1.43 V at tt.

2 Cause
-------

The block runs left the new flag armd free, so the restart follower charged tmr in runs
meant to see the arm or the front end alone. The model had no restart, and its only trip
was the front end's dose, W linear in depth through knots fitted at V_AST - 0.3 V, 1.0 V
and 0 V. Runs of dips on the schematic show that the detector does not trip at all below
about 1.2 V (detb moves by less than 0.25 V in 400 ns at 1.07 V). There the macro trips
because filt empties into the junctions while vdd is low and the fast return of vdd lifts
the Schmitt trigger's middle node through its wake-up capacitor; with the timer armed, as
after any release, the clamp then pulls filt down while por_n lags, which makes the reset
regenerative. At tt, 27 C, the armed macro trips on 12 ns at 1.0 V and 1.4 ns at 0.5 V,
against 40 ns and 4.7 ns with the timer idle. The knot at 1.0 V therefore carried the
collapse into the dose and pulled W down at 1.43 V, while the dose at 0.72 V stood far
above the collapse.

Two further faults came up while the repair was run. A dip counted as a trip when por_n
was below VDD/2 at all while VDD was above 2.0 V, and por_n lags a 5 ns return by about
10 ns, so a 0.1 ns dip to 0 V counted as a trip. And the search decks, fed from an ideal
source, stopped on 'timestep too small' now and then where a long dip to about 0.5 V
returns, at 27 and 125 C. A first fit of the collapse as a straight line through two
points, with its time constant from a third point at 10 ns edges, found no time constant
at 125 C once the widths were quantised by the search.

3 Fix
-----

Every block run holds armd at 0 V unless it measures the restart; the arm run's second
macro holds the restart follower on, and a sentinel run gives its let-go time. The model
restarts on its own trips once released: the front end's reset, or a copy of filt that the
clamp never holds falling through the Schmitt trigger's level. It holds tmr at the restart
level until the sentinel has recovered. The dose keeps one knot, V_AST - 0.3 V, flat below.
The collapse is a term of its own: filt's junction discharge as before, and a falling level
of the Schmitt trigger that the return's kick raises, through three knots taken where the
model's own filt and kick stand at the armed macro's knee and at its shortest tripping dips
0.2 V and 0.7 V below it. The kick's time constant comes from the Schmitt trigger alone at
returns of 5 ns and 10 ns. A trip now needs 50 ns of reset, as in make glitch, and the
search decks are fed through the benches' 2 ohm and 100 pF. On the schematic at 3.3 V the
model bench then agreed with the transistors on every check dip at tt, ss_cold and ff_hot,
and make glitch's record gives the ratio of the shortest tripping widths at every depth.
