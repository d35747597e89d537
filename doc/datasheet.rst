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

The macro contains no feedback amplifier and no self-biased block. The bias is fed from vdd
through the rppd string and has one operating point, and the detector and the Schmitt
trigger are regenerative by design. No stability or start-up figure therefore applies. The
power-up is shown instead by the rows function (every corner), function_typical and
fast_ramp_hold.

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

3 Trim
------

A higher code lowers V_TH,HIGH by one step. The code is found at 27 C by a binary search
on 100 us rises to 2.78 V (make trim) and is kept over temperature. The table gives the
figures of trim/record.md and trim/crossings.md for each pairing of transistor corner and
resistor corner (extracted layout, 100 us rise to 3.3 V, 27 C).

=========  ====  ===========  ============  ===========  =========
Pairing    Code  Before (V)   After (V)     Step (mV)    Trimset
=========  ====  ===========  ============  ===========  =========
tt, typ    -1    2.734        2.788         52.4         0
ss, wcs    +1    2.804        2.751         52.5         1
ff, bcs    -1    2.701        2.755         53.1         2
tt, wcs    -3    2.623        2.773         49.7         3
tt, bcs    +3    2.903        2.733         56.2         4
ss, typ    +3    2.923        2.756         55.3         5
ss, bcs    +6    3.102        2.741         60.1         6
ff, typ    -4    2.544        2.741         50.0         7
ff, wcs    -7    2.440        2.767         46.8         8
=========  ====  ===========  ============  ===========  =========

With 200 fixed-seed mismatch samples at tt, code 0 (trim/mismatch.md, extracted layout),
the untrimmed V_TH,HIGH has a sigma of 4.8 mV, and codes -8..+7 cover the 662 mV spread of
the pairings together with 4 sigma at every pairing.

4 Characteristics
-----------------

The table gives the range over the tt, ss_cold and ff_hot corners at 3.3 and 3.6 V final
supply, from the sign-off run of regard.toml named in the README (extracted layout).
Thresholds are after trim unless stated.

=====================================  ===============  ===============  =====
Parameter                              Limit            Extracted        Unit
=====================================  ===============  ===============  =====
V_TH,HIGH, 100 us rise                 2.60 to 2.95     2.736 to 2.794   V
V_TH,LOW, 100 us fall                  2.00 to 2.45     2.079 to 2.293   V
Hysteresis                             at least 0.25    0.443 to 0.682   V
Hysteresis, 20 mismatch samples, tt    at least 0.25    0.530 to 0.551   V
V_TH,HIGH before trim, 27 C, 3.3 V     reported         2.701 to 2.804   V
V_TH,HIGH, 10 us rise                  reported         3.244 to 3.473   V
V_TH,LOW, 10 us fall                   reported         1.852 to 2.045   V
Prolonged reset after 1-100 ns rises   at least 500     1303 to 2091     ns
Ripple margin, 300 mVpp at 100 MHz     at least 0       1.042 to 1.149   V
Quiescent current, 3.3 V, 27 C         at most 20       5.66 to 7.23     uA
Peak current, 100 us ramps             at most 150      60.5 to 69.0     uA
=====================================  ===============  ===============  =====

Over all nine pairings, -40 to 125 C and 3.0 to 3.6 V, each at its own code
(trim/crossings.md, extracted layout), V_TH,HIGH lies in 2.681-2.794 V, V_TH,LOW in
2.041-2.301 V and the hysteresis in 0.433-0.681 V. The prolonged reset after a 100 ns rise
to 3.6 V at ff_hot is at least 1229 ns over 50 mismatch samples (trim/mismatch.md).

5 Layout
--------

The macro measures 80.3 by 134.5 um (10,798 um^2, from the sign-off run of
regard_layout.toml). From the top it holds the rppd bias array with the capacitors over it
and the rhigh ladder, then the PMOS row in one NWell, the NMOS mirror row and the other
NMOS, each row in its own tie ring. vss runs on the left edge and vdd on the right, on
Metal5. The trim pins enter on Metal4 at the left edge and por_n leaves at the right.

.. image:: layout.png

6 Waveforms
-----------

The plot shows the function bench at tt and 3.3 V (extracted layout): release near 2.79 V,
no trip in the 2.55 V dip, a trip in the 1.90 V dip, release again on the slow recovery and
assertion near 2.25 V on the final fall.

.. image:: powerup_tt.png
