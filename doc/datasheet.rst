REGARD power-on and brown-out reset
===================================

1 Description
-------------

REGARD holds a chip in reset while its 3.3 V supply is too low and releases it once the
supply passes V_TH,HIGH. A PMOS detector, biased from an rppd string with a four-bit trim
segment, drives an rhigh ladder. Its tap det feeds an inverter whose input branch is limited
by a mirror of the bias, and which shorts the lower part of the ladder while in reset, so
the hysteresis is a ratio of like resistors. The inverter's output detb drives a current-
starved filter on a 1 pF cap_cmim (slow charge, fast discharge) and a non-inverting Schmitt
trigger gives por_n. A fast rise therefore gives a prolonged reset, and a slow fall trips
within a few millivolts of the detector.

2 Pins
------

The macro's pins are listed below.

=============  =========  ==================================================================
Pin            Type       Function
=============  =========  ==================================================================
vdd            supply     3.0-3.6 V, ramps from 0 V
vss            ground     ground and substrate
trim3..trim0   input      static trim code t = -8 trim3 + 4 trim2 + 2 trim1 + trim0
por_n          output     low while reset is asserted, vdd once released
=============  =========  ==================================================================

A higher code lowers V_TH,HIGH by 36-38 mV a step (tt, 27 C, scratch runs of the thresholds
deck at codes -8 to +7 give 3.030 V to 2.477 V). 0000 is untrimmed.

3 Characteristics
-----------------

The table gives the range over the tt, ss_cold and ff_hot corners at 3.3 and 3.6 V, from the
sign-off run named in the README (schematic). Thresholds are after trim unless stated.

=====================================  ===============  ===============  =====
Parameter                              Limit            Schematic        Unit
=====================================  ===============  ===============  =====
V_TH,HIGH, 100 us rise                 2.60 to 2.95     2.751 to 2.783   V
V_TH,LOW, 100 us fall                  2.00 to 2.45     2.114 to 2.322   V
Hysteresis                             at least 0.25    0.429 to 0.669   V
V_TH,HIGH before trim, 27 C, 3.3 V     reported         2.703 to 2.803   V
V_TH,HIGH, 10 us rise                  reported         3.234 to 3.458   V
V_TH,LOW, 10 us fall                   reported         1.955 to 2.132   V
Prolonged reset after 1-100 ns rises   at least 500     1292 to 2000     ns
Quiescent current, 3.3 V, 27 C         at most 20       5.66 to 7.22     uA
Peak current, 100 us ramps             at most 150      64.7 to 71.5     uA
=====================================  ===============  ===============  =====

Area is not known until the macro is drawn.

4 Waveforms
-----------

The plot shows the function bench at tt and 3.3 V (schematic): release near 2.77 V, no
trip in the 2.55 V dip, a trip in the 1.90 V dip, release again on the slow recovery and
assertion near 2.26 V on the final fall.

.. image:: powerup_tt.png
