Model trips on dips that the circuit ignores
============================================

1 Failure
---------

The first model bench on the extraction with the timer (signoff sim of the model bench,
3.3 V) counted one disagreement at tt and one at ff_hot: a dip to 0 V held 0.7-1.0 ns
between its 5 ns edges, a third of the shortest tripping width, left the transistors
released but reset the model. At ff_hot the bench first stopped on 'timestep too small' in
the Schmitt trigger's block run at -40 C.

2 Cause
-------

Two parts of the model each tripped on the short deep dip. The front end's dose ran
through W values equal to the measured shortest widths, but the 5 ns edges spend several
nanoseconds below V_AST too, so the dose reached 1 before the measured width. And filt was
clamped at once to VDD plus 0.2 V whenever VDD fell below it, which emptied the filter on
any dip below about 0.8 V. In the circuit the clamp's current is set by a junction in series
with about 3 kOhm (340 uA a volt above about 1 V of offset at ff_hot, 125 C), so C0 empties
with a time constant of about 3 ns and a dip of a few nanoseconds leaves most of its charge.
The stalled block run had the timer's clamp drawing from the source that drives filt.

3 Fix
-----

W at each depth is now solved so that the measured dip, edges included, gives a dose of
exactly 1 (fit.dose_widths, with known-answer tests). The clamp is an exponential junction
up to the knee where its slope meets the series resistance fitted from the top third of a
DC sweep of filt to 3 V above VDD, and the model integrates it in closed form with VDD held.
The Schmitt trigger's block run holds tmr at 0 V. The bench then gave no disagreement at
tt, ss_cold and ff_hot at 3.3 and 3.6 V on the extraction.
