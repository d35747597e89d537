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

Every figure below names the run that made it and the netlist behind it. "Extracted" is
Magic's extraction of the drawn macro (capacitance only), "model" is the real-number model
of section 10 with the parameters that its block runs on the extraction gave.

2 Block diagram
---------------

The five blocks are connected as drawn below.

::

              trim3..trim0
                   |
    vdd --+--> regard_bias --nbias-----+---------------------+-------------------+
          |        | sense             |                     |                   |
          +--> regard_detector --det--> regard_hyst --detb--> regard_filter --filt--> regard_schmitt --> por_n
                   ^ fb                      |                 (C0, 1 pF)
                   +-------------------------+  fb shorted to vss while detb is high

3 Pins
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

4 Operation
-----------

On a slow rise por_n follows vss until the detector releases near V_TH,HIGH, and the filter
then charges C0 for 1.3-2.0 us over the three corners before the Schmitt trigger raises
por_n (model, make sweep, 100 us rises). On a fall the detector asserts near V_TH,LOW and
the filter discharges C0 within about 0.1 us (model parameters at tt, 27 C), so the reset
follows the supply closely. A rise faster than the filter delay reaches full supply
before the release, and por_n then stays low for the filter delay after VDD passes 3.0 V
(section 7). Below the valid-output floor of section 8 por_n is not defined.

5 Trim
------

A higher code lowers V_TH,HIGH by one step. The code is found at 27 C by a binary search
on 100 us rises to 2.78 V (make trim) and is kept over temperature. The first table gives
V_TH,HIGH at every code at the three sign-off corners, from the codes bench of make sweep
(extracted, 100 us rise to 3.3 V at the corner's temperature, runs under
build/sweep/CORNER_codes). The corner's own code is marked with an asterisk.

====  ========  ========  ========
Code  tt (V)    ss_cold   ff_hot
====  ========  ========  ========
-8    3.159     3.197     3.157
-7    3.106     3.146     3.100
-6    3.052     3.094     3.041
-5    2.999     3.043     2.984
-4    2.946     2.991     2.925
-3    2.893     2.940     2.868
-2    2.840     2.889     2.811
-1    2.788 *   2.838     2.755 *
 0    2.734     2.786     2.696
+1    2.682     2.736 *   2.640
+2    2.630     2.685     2.584
+3    2.578     2.634     2.528
+4    2.525     2.583     2.471
+5    2.474     2.533     2.416
+6    2.422     2.482     2.360
+7    2.370     2.432     2.306
====  ========  ========  ========

The second table gives, for each pairing of transistor corner and resistor corner, the code
that the search finds at 27 C with V_TH,HIGH before and after trim, from make trim and make
crossings (trim record and crossings record, extracted, 100 us rise to 3.3 V, 27 C).

=========  ====  ===========  ============  ===========  =========
Pairing    Code  Before (V)   After (V)     Step (mV)    Trimset
=========  ====  ===========  ============  ===========  =========
tt, typ    -1    2.734        2.788         52.4         0
ss, wcs    +1    2.803        2.751         52.5         1
ff, bcs    -1    2.701        2.755         53.1         2
tt, wcs    -3    2.622        2.773         49.7         3
tt, bcs    +3    2.902        2.733         56.2         4
ss, typ    +3    2.923        2.756         55.3         5
ss, bcs    +6    3.102        2.741         60.1         6
ff, typ    -4    2.544        2.741         50.0         7
ff, wcs    -7    2.439        2.767         46.8         8
=========  ====  ===========  ============  ===========  =========

With 200 fixed-seed mismatch samples at tt, code 0 (make mismatch, extracted), the untrimmed
V_TH,HIGH has a sigma of 5.1 mV, and codes -8..+7 cover the 663 mV spread of the pairings
together with 4 sigma at every pairing.

6 Thresholds before and after trim
----------------------------------

The table gives both thresholds at code 0 and at the corner's own code, on rises and falls
of 100 us and 10 us between 0 V and 3.3 V, from the thresholds bench of make sweep
(extracted, runs under build/sweep/CORNER_before and build/sweep/CORNER_after). On a 10 us
rise the release mostly comes after VDD has reached 3.3 V, and V_TH,HIGH is then VDD at the
release.

=========  ====  ======  ===========  ==========  =======
Corner     Code  Ramp    V_TH,HIGH    V_TH,LOW    H (V)
=========  ====  ======  ===========  ==========  =======
tt           0   100 us  2.734        2.209       0.525
tt           0   10 us   3.300        2.000       1.300
tt          -1   100 us  2.788        2.250       0.538
tt          -1   10 us   3.300        2.043       1.257
ss_cold      0   100 us  2.786        2.334       0.452
ss_cold      0   10 us   3.300        2.091       1.209
ss_cold     +1   100 us  2.736        2.293       0.442
ss_cold     +1   10 us   3.300        2.045       1.254
ff_hot       0   100 us  2.696        2.040       0.656
ff_hot       0   10 us   3.178        1.828       1.350
ff_hot      -1   100 us  2.755        2.081       0.673
ff_hot      -1   10 us   3.242        1.873       1.369
=========  ====  ======  ===========  ==========  =======

Over all nine pairings, -40 to 125 C and 3.0 to 3.6 V, each at its own code (make
crossings, extracted), V_TH,HIGH lies in 2.681-2.794 V, V_TH,LOW in 2.042-2.301 V and the
hysteresis in 0.433-0.681 V.

7 Prolonged reset against rise time
-----------------------------------

The reset width is the time from VDD passing 3.0 V to por_n rising through VDD/2. The table
gives it at each corner's own code, on rises to the corner's supply (3.3 V at tt, 3.0 V at
ss_cold, 3.6 V at ff_hot), from the model over make sweep's rises with each corner's
parameter file (model), with the transistor runs of the ramp bench at tt beside it
(extracted, runs under build/sweep/ramp_tt). A dash marks a rise time that was not run on
transistors, and a negative width means that por_n rose before VDD reached 3.0 V.

==========  ==============  ==================  ==================  ==================
Rise time   tt, model (us)  tt, extracted (us)  ss_cold, model      ff_hot, model
==========  ==============  ==================  ==================  ==================
1 ns        2.111           1.780               2.737               1.678
10 ns       2.108           -                   2.733               1.675
100 ns      2.072           1.713               2.689               1.646
1 us        1.807           -                   2.338               1.448
10 us       1.095           1.091               1.160               0.800
100 us      -6.741          -6.422              -9.177              -7.154
1 ms        -85.2           -84.3               -113.6              -86.4
==========  ==============  ==================  ==================  ==================

On the fastest rises the model holds the reset about 19 % longer than the transistors,
because its first-order detector lag is slower on a step than the detector and bias, which
settle within a few hundred nanoseconds. The row fast_ramp_hold of the sign-off run holds
the transistors to at least 500 ns over 1-100 ns rises at every corner (section 9).

The plot gives both thresholds against the ramp time at each corner's own code (left) and
the reset width against the rise time (right), model lines and extracted points at tt
(make sweep).

.. image:: thresholds_vs_ramp.png

The model's record of make sweep holds every point at codes -8, 0, +7 and the corner's own
code, from 1 ns to 100 ms, with the run of each. At ss_cold, 3.0 V, code -8 puts the
release above 3.0 V, so those nine points hold no release.

8 Valid-output floor
--------------------

por_n is valid from the lowest VDD at which it stays below VDD/2 until the release. The
table gives it from the floor bench of make sweep on a 100 ms rise to each corner's supply
(extracted, runs under build/sweep/CORNER/spec/floor). A floor of 0 V means that por_n
never rose above VDD/2 before the release. The sweep counts a release only above the floor.

=========  =============  ====================
Corner     Floor (V)      VDD at release (V)
=========  =============  ====================
tt         0.000          2.711
ss_cold    0.000          2.649
ff_hot     0.351          2.683
=========  =============  ====================

9 Characteristics
-----------------

The table gives the range over the tt, ss_cold and ff_hot corners at 3.3 and 3.6 V final
supply, from the sign-off run of regard.toml that the README names (extracted).
Thresholds are after trim unless stated.

=====================================  ===============  ===============  =====
Parameter                              Limit            Extracted        Unit
=====================================  ===============  ===============  =====
V_TH,HIGH, 100 us rise                 2.60 to 2.95     2.736 to 2.794   V
V_TH,LOW, 100 us fall                  2.00 to 2.45     2.079 to 2.293   V
Hysteresis                             at least 0.25    0.442 to 0.681   V
Hysteresis, 20 mismatch samples, tt    at least 0.25    0.529 to 0.551   V
V_TH,HIGH before trim, 27 C, 3.3 V     reported         2.701 to 2.803   V
V_TH,HIGH, 10 us rise                  reported         3.242 to 3.471   V
V_TH,LOW, 10 us fall                   reported         1.852 to 2.045   V
Prolonged reset after 1-100 ns rises   at least 500     1303 to 2081     ns
Ripple margin, 300 mVpp at 100 MHz     at least 0       1.042 to 1.149   V
Quiescent current, 3.3 V, 27 C         at most 20       5.66 to 7.23     uA
Peak current, 100 us ramps             at most 150      59.3 to 68.1     uA
=====================================  ===============  ===============  =====

The prolonged reset after a 100 ns rise to 3.6 V at ff_hot is at least 1246 ns over 50
mismatch samples (make mismatch, extracted).

10 Model
--------

model/regard_model.sv is a timed real-number SystemVerilog model for chip simulation in
Icarus Verilog (iverilog -g2012). Its ports are given below.

===========  ==============  ============================================================
Port         Type            Function
===========  ==============  ============================================================
vdd          input real      supply, V
trim         input [3:0]     trim3..trim0, an unknown bit makes por_n unknown
temperature  input real      junction temperature, C
por_n        output logic    as the macro's pin
===========  ==============  ============================================================

The front end releases once VDD has stayed above V_REL for tau_rel, and asserts once the
dose of 1 / W(VDD) below V_AST reaches 1, where W runs through tau_ast at V_AST and the
shortest tripping dips at V_AST - 0.3 V, 1.0 V and 0 V; V_REL and V_AST are linear in the
code. The filter node charges at I_UP = g_up (VDD - v_up0) and discharges at I_DN = k_dn
(VDD - v_dn0)^2 on c_filt, clamped at VDD plus a junction drop, and the Schmitt trigger
switches at levels linear in VDD. The brown-out timer's node runs down at I_BO = g_bo (VDD -
v_bo0) on c_bo, is lifted to V_ARM (linear in VDD) while por_n is high, and holds the filter
discharged while por_n is low and it lies above V_LET; it starts at 0 V, so a power-up finds
it idle. Each of the 26 parameters is fitted at -40, 27 and 125 C, and
the model takes the parabola through the three. The file is named by the parameter PARAMS
or by +regard_params=FILE, and a missing, garbled or repeated parameter stops the
simulation.

The parameters come from block runs that the model bench makes on the extracted netlist at
the corner under test: the front end's trips on 1 ms ramps at codes -8, 0 and +7, its lag
on a 100 us ramp, the filter's charge and discharge currents from DC sweeps of the filter
node, C0 from an AC run, the Schmitt trigger's levels at four supplies, the clamp and the
timer from DC sweeps and an AC run, and the shortest tripping dips from a search of dips on
the macro with its timer held idle. The bench never
fits the whole circuit's V_TH,HIGH, which it compares with. The table gives its figures in
the sign-off run that the README names: the model and the transistors on the same 100 us
rise, at the corner's own code, as the size of their difference (the model lay below the
transistors at every corner in the bench runs of make sweep), and the model's untrimmed
V_TH,HIGH over -40 to 125 C.

=========  ======  ==========================  ===================  ===================
Corner     Supply  Difference (mV)             Untrimmed max (V)    Untrimmed min (V)
=========  ======  ==========================  ===================  ===================
tt         3.3 V   10.3                        2.728                2.702
tt         3.6 V   10.6                        2.728                2.702
ss_cold    3.3 V   3.6                         2.789                2.760
ss_cold    3.6 V   3.7                         2.789                2.760
ff_hot     3.3 V   17.1                        2.703                2.659
ff_hot     3.6 V   17.5                        2.703                2.659
=========  ======  ==========================  ===================  ===================

The specification's limit on the model's agreement is 30 mV. Over the three corners the
untrimmed V_TH,HIGH of the model spans 2.659-2.789 V, a spread of 0.130 V (goal
untrimmed_spread_v). model/tb_regard.sv checks the model over a power-up, a shallow and a
deep dip, a recovery, a power-down and a 10 ns rise, and fails on any unknown por_n or on a
release or assertion outside the model's own levels. make model-test runs it in CI with the
parameter files of the three corners at codes -8, 0 and +7 and -40, 27 and 125 C.

11 Layout
---------

The macro measures 70.3 by 133.3 um (9,369 um^2, from the sign-off run of
regard_layout.toml). From the top it holds the rppd bias array with the capacitors over it
and the rhigh ladder, then the PMOS row in one NWell, the NMOS mirror row, and the other
NMOS with the output stage's PMOS in an NWell of their own beside them, each row in its own
tie ring. vss runs on the left edge and vdd on the right, on Metal5. The trim pins enter on
Metal4 at the left edge and por_n leaves at the right.

.. image:: layout.png

12 Power-up
-----------

The plot shows the function bench at tt and 3.3 V (extracted): release near 2.79 V, no trip
in the 2.55 V dip, a trip in the 1.90 V dip, release again on the slow recovery and
assertion near 2.25 V on the final fall.

.. image:: powerup_tt.png
