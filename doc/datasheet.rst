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

A brown-out timer makes every reset that follows a release last 31-43 us at the locked
corners and 24-56 us over the crossings with the extreme trim codes (section 9).
Its node tmr sits on a 1.2 pF cap_cmim, is lifted by an NMOS follower while por_n is high
and runs down through a small mirror of the bias once reset is asserted. While it is above
about an NMOS threshold, a clamp holds the filter discharged. A power-up from 0 V finds tmr
at 0 V, so the timer stays idle and the power-up is unchanged.

The macro contains no feedback amplifier and no self-biased block. The bias is fed from vdd
through the rppd string and has one operating point, and the detector and the Schmitt
trigger are regenerative by design. No stability or start-up figure therefore applies. The
power-up is shown instead by the rows function (every corner), function_typical and
fast_ramp_hold.

Every figure below names the run that made it and the netlist behind it. "Extracted" is
Magic's extraction of the drawn macro (capacitance only), "model" is the real-number model
of section 11 with the parameters that its block runs on the extraction gave. Rows marked
"own" are the project's design targets for the later work, beside the specification's.

2 Block diagram
---------------

The six blocks are connected as drawn below.

::

              trim3..trim0
                   |
    vdd --+--> regard_bias --nbias-----+---------------------+-------------------+-----------------+
          |        | sense             |                     |                   |                 |
          +--> regard_detector --det--> regard_hyst --detb--> regard_filter --filt--> regard_schmitt --> por_n
                   ^ fb                      |                 (C0, 1 pF)   ^                      |
                   +-------------------------+                              | clamp                |
                     fb shorted to vss while detb is high              regard_stretch <------------+
                                                                        (C_BO, 1.2 pF)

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
then charges C0 for 1.3-2.1 us over the three corners before the Schmitt trigger raises
por_n (model, make sweep, 100 us rises). On a fall the detector asserts near V_TH,LOW and
the filter discharges C0 within about 0.1 us (model parameters at tt, 27 C), so the reset
follows the supply closely. A rise faster than the filter delay reaches full supply
before the release, and por_n then stays low for the filter delay after VDD passes 3.0 V
(section 7). Below the valid-output floor of section 8 por_n is not defined.

Once por_n has been released, every assertion starts the brown-out timer, and the release
comes at the later of the usual release and the end of the timer's run plus the filter's
charge time. A dip that trips therefore gives a whole pulse and one that does not trip
gives none (section 9).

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
-8    3.162     3.200     3.160
-7    3.109     3.149     3.102
-6    3.055     3.097     3.044
-5    3.002     3.046     2.986
-4    2.949     2.994     2.928
-3    2.896     2.943     2.871
-2    2.843     2.892     2.814
-1    2.791 *   2.841     2.757 *
 0    2.737     2.789     2.699
+1    2.685     2.739 *   2.642
+2    2.632     2.688     2.586
+3    2.580     2.637     2.530
+4    2.528     2.586     2.473
+5    2.476     2.536     2.418
+6    2.424     2.485     2.362
+7    2.373     2.435     2.308
====  ========  ========  ========

The second table gives, for each pairing of transistor corner and resistor corner, the code
that the search finds at 27 C with V_TH,HIGH before and after trim, from make trim and make
crossings (trim record and crossings record, extracted, 100 us rise to 3.3 V, 27 C).

=========  ====  ===========  ============  ===========  =========
Pairing    Code  Before (V)   After (V)     Step (mV)    Trimset
=========  ====  ===========  ============  ===========  =========
tt, typ    -1    2.737        2.791         52.4         0
ss, wcs    +1    2.806        2.754         52.5         1
ff, bcs    -1    2.703        2.757         53.1         2
tt, wcs    -3    2.625        2.776         49.7         3
tt, bcs    +3    2.905        2.735         56.2         4
ss, typ    +3    2.926        2.759         55.3         5
ss, bcs    +6    3.105        2.743         60.2         6
ff, typ    -4    2.546        2.744         50.1         7
ff, wcs    -7    2.442        2.770         46.9         8
=========  ====  ===========  ============  ===========  =========

With 200 fixed-seed mismatch samples at tt, code 0 (make mismatch, extracted), the untrimmed
V_TH,HIGH has a sigma of 4.9 mV, and codes -8..+7 cover the 663 mV spread of the pairings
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
tt           0   100 us  2.737        2.207       0.530
tt           0   10 us   3.300        1.988       1.311
tt          -1   100 us  2.791        2.248       0.542
tt          -1   10 us   3.300        2.032       1.268
ss_cold      0   100 us  2.789        2.332       0.458
ss_cold      0   10 us   3.300        2.078       1.221
ss_cold     +1   100 us  2.739        2.291       0.448
ss_cold     +1   10 us   3.300        2.032       1.267
ff_hot       0   100 us  2.699        2.038       0.660
ff_hot       0   10 us   3.192        1.818       1.373
ff_hot      -1   100 us  2.757        2.080       0.677
ff_hot      -1   10 us   3.255        1.863       1.392
=========  ====  ======  ===========  ==========  =======

Over all nine pairings, -40 to 125 C and 3.0 to 3.6 V, each at its own code (make
crossings, extracted), V_TH,HIGH lies in 2.683-2.797 V, V_TH,LOW in 2.039-2.299 V and the
hysteresis in 0.438-0.686 V.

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
1 ns        1.896           1.824               2.348               1.582
10 ns       1.896           -                   2.347               1.581
100 ns      1.888           1.765               2.336               1.573
1 us        1.809           -                   2.232               1.494
10 us       1.147           1.131               1.224               0.847
100 us      -6.672          -6.337              -9.104              -7.106
1 ms        -85.1           -84.1               -113.5              -86.4
==========  ==============  ==================  ==================  ==================

On 1-100 ns rises the model holds the reset 4-7 % longer than the transistors at tt. Its
front end releases a fixed delay tau_rel after VDD passes V_REL, the delay that the block
runs measure on a ramp, where a first-order lag had held it 19 % longer. The row
fast_ramp_hold of the sign-off run holds the transistors to at least 500 ns over 1-100 ns
rises at every corner (section 10).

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
table gives it from the floor bench on a 100 ms rise to each corner's supply, with vdd_lv
brought up in 1 us at the start as every bench's harness does (extracted, signoff sim of
model/sweep.toml, bench floor). A floor of 0 V would mean that por_n never rose above
VDD/2 before the release. The sweep counts a release only above the floor.

=========  =============  ====================
Corner     Floor (V)      VDD at release (V)
=========  =============  ====================
tt         0.210          2.711
ss_cold    0.210          2.650
ff_hot     0.351          2.683
=========  =============  ====================

With vdd_lv up and vdd at 0 V, the gate of the level shifter's input PMOS couples 20-30 mV
onto the otherwise undriven por_n, which sits above VDD/2 until VDD reaches about 0.2 V.
Before the level shifter was added, the floor was 0 V at tt and ss_cold. The core-domain
outputs are not affected: they show reset from vdd_lv's first 0.6 V on (section 10).

9 Brown-out pulse
-----------------

9.1 Reset after a dip
^^^^^^^^^^^^^^^^^^^^^

The timer counts from the assertion of por_n. tmr then runs down from V_ARM, about a
body-affected NMOS threshold below VDD, to V_LET, about an NMOS threshold, at a mirror of
the bias current (48-79 nA, model parameters from block runs on the extraction, 3.3-3.6 V,
-40 to 125 C), which is also the timer's idle current. A fall of VDD lowers that current and
so can only lengthen the run. The table gives the reset after the reference dip (VDD from
its level to 1.8 V in 10 ns, held 5 us, back in 10 ns) and the same dip followed by a sag to
V_TH,LOW + 0.1 V for 5 us, starting after 0.7 of the first pulse, from the brownout bench
(extracted, sign-off run of regard.toml), as por_n's time below VDD/2 from the dip on.

=========  ======  ================  ================
Corner     Supply  Reference (us)    With sag (us)
=========  ======  ================  ================
tt         3.3 V   36.76             38.60
tt         3.6 V   38.02             40.20
ss_cold    3.3 V   41.18             43.04
ss_cold    3.6 V   42.96             45.17
ff_hot     3.3 V   31.48             33.51
ff_hot     3.6 V   32.24             34.57
=========  ======  ================  ================

The run-down current follows the bias current, which the trim code and the resistor corner
move. At the pairings with the extreme codes the reference dip gives 24.3-25.1 us at ss_hot_bcs (code +6) and 54.8-56.4 us at ff_cold_wcs (code -7), at 3.3 and 3.6 V
(regard_crossings.toml, extracted). The limit of the project's own row is 20-60 us.

9.2 Pulse against dip depth and length
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The runts bench puts 21 dips with 5 ns edges into one run, 80 us apart, and counts por_n
as low only while VDD is above 2.0 V, where its level means something. The table gives
that time after each dip at tt and 3.3 V (extracted, sign-off run of regard.toml), with a
dash for a dip that left por_n high. A dip to V_TH,LOW - 0.3 V (1.95 V here) is itself below
2.0 V, so the pulse after it excludes the dip. No dip at any corner or supply gave a reset
that ended less than 20 us after the dip began (row bo_runts).

==============  =====  =====  ======  ======  =====  =====  =====
Depth           10 ns  30 ns  100 ns  300 ns  1 us   3 us   10 us
==============  =====  =====  ======  ======  =====  =====  =====
1.95 V          -      -      -       -       34.4   33.4   30.1
1.0 V           -      -      -       34.8    34.8   34.5   33.7
0 V             34.9   34.9   34.9    34.9    35.0   35.0   35.0
==============  =====  =====  ======  ======  =====  =====  =====

The largest area below V_TH,LOW among the dips that left por_n high is 90.3-132.7 nV s over
the corners and supplies, set by a 300 ns dip to V_TH,LOW - 0.3 V or a 100 ns dip to 1.0 V
(stretch row glitch_area, aim 100 nV s; note Glitch area of the dip grid).

9.3 Shortest tripping dip
^^^^^^^^^^^^^^^^^^^^^^^^^

make glitch finds, at each corner and 3.3 V, the shortest dip with 5 ns edges that trips
(por_n below VDD/2 for at least 50 ns while VDD is above 2.0 V), at seven depths from
V_TH,LOW - 0.1 V to 0 V, by bisection on the transistors (extracted) and on the model, and
the pulse that follows (model/glitch.md, which holds every trial). A dip to about 1.8 V
needs 0.78-0.93 us, one to 1.0 V 0.21-0.32 us, one to 0 V 6-8 ns. The pulses after the
shortest tripping dips are 29.2-39.0 us on the transistors and 28.8-40.3 us in the model.
The plot gives the widths against depth (left) and the pulses (right).

.. image:: glitch.png

9.4 Arm retention
^^^^^^^^^^^^^^^^^

tmr keeps its charge while VDD is at 0 V, so a power cycle shorter than the arm's retention
counts as a brown-out and gives a whole pulse. The table gives the pulse after a collapse of
VDD to 0 V (5 ns edges) of each length, and tmr's level before and at the end of the
collapse, from the retention bench (signoff sim of benches/retention.toml, extracted, run
outside CI). tmr loses 11-13 mV at the falling edge and then droops slowly.

=========  ======  =====  ========  ============  ============  ========
Corner     Temp    VDD    Collapse  Pulse (us)    tmr before    tmr end
=========  ======  =====  ========  ============  ============  ========
tt         27 C    3.3 V  10 us     35.03         2.182 V       2.171 V
tt         27 C    3.3 V  1 ms      35.03         2.182 V       2.170 V
tt         125 C   3.3 V  10 us     35.12         2.234 V       2.223 V
tt         125 C   3.3 V  1 ms      35.09         2.234 V       2.219 V
ff_hot     125 C   3.6 V  10 us     30.36         2.524 V       2.511 V
ff_hot     125 C   3.6 V  1 ms      30.31         2.524 V       2.505 V
=========  ======  =====  ========  ============  ============  ========

From 10 us to 1 ms tmr droops by 1.6 mV at 27 C and by 3.5-6.7 mV at 125 C, and a volt of
tmr is worth 14-21 us of pulse (C_BO over the run-down current). The arm therefore holds
for at least 1 ms at 125 C with no measurable loss of pulse. A straight extrapolation of
the droop, which no run checks, puts a 10 % shorter pulse after about 30 ms at ff_hot and
about 100 ms at tt and 27 C.

10 Characteristics
------------------

The table gives the range over the tt, ss_cold and ff_hot corners at 3.3 and 3.6 V final
supply, from the sign-off runs of regard.toml and regard_layout.toml that the README names
(extracted). Thresholds are after trim unless stated. It holds the specification's list:
thresholds before and after trim, the prolonged-reset width, current and area.

=========================================  ===============  ===============  ======
Parameter                                  Limit            Extracted        Unit
=========================================  ===============  ===============  ======
V_TH,HIGH, 100 us rise                     2.60 to 2.95     2.739 to 2.797   V
V_TH,LOW, 100 us fall                      2.00 to 2.45     2.077 to 2.291   V
Hysteresis                                 at least 0.25    0.448 to 0.686   V
Hysteresis, 20 mismatch samples, tt        at least 0.25    0.535 to 0.556   V
V_TH,HIGH before trim, 27 C, 3.3 V         reported         2.703 to 2.806   V
V_TH,HIGH, 10 us rise                      reported         3.255 to 3.487   V
V_TH,LOW, 10 us fall                       reported         1.841 to 2.032   V
Prolonged reset after 1-100 ns rises       at least 500     1336 to 2124     ns
Ripple margin, 300 mVpp at 100 MHz         at least 0       1.042 to 1.149   V
Quiescent current, 3.3 V, 27 C             at most 20       5.72 to 7.30     uA
Peak current, 100 us ramps                 at most 150      86.9 to 98.0     uA
Reset after the reference dip (own)        20 to 60         31.5 to 43.0     us
Reset with a sag (own)                     at least 20      33.5 to 45.2     us
Runts of the dip grid (own)                0                0
Glitch area, clear dips (own)              aim 100          90.3 to 132.7    nV s
Reset after 1 ns-10 us rises (own)         at most 5000     774 to 2124      ns
Model on the reference dip (own)           at most 10       2.0 to 3.3        %
Model trip disagreements (own)             0                0
Area (regard_layout.toml)                  target 11,000    10,141           um^2
=========================================  ===============  ===============  ======

The prolonged reset after a 100 ns rise to 3.6 V at ff_hot is at least 1295 ns over 50
mismatch samples (make mismatch, extracted).

11 Model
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
dose of 1 / W(VDD) below V_AST reaches 1. W runs linearly through tau_ast at V_AST and
through values at V_AST - 0.3 V, 1.0 V and 0 V chosen so that the shortest tripping dip
found there by the block runs, its 5 ns edges included, gives a dose of exactly 1. V_REL and
V_AST are linear in the code. The filter node charges at I_UP = g_up (VDD - v_up0) and
discharges at I_DN = k_dn (VDD - v_dn0)^2 on c_filt. Above VDD its junctions draw
c_filt x 1 V/us at v_junction, a factor e more every v_junction_slope, and beyond the knee
where the slopes meet the series resistance r_junction sets the current, so a short dip
empties the filter only in part. The Schmitt trigger switches at levels linear in VDD. The
brown-out timer's node runs down at I_BO = g_bo (VDD - v_bo0) on c_bo, is lifted to V_ARM
(linear in VDD) while por_n is high, and holds the filter discharged while por_n is low and
it lies above V_LET (linear in VDD). It starts at 0 V, so a power-up finds it idle, and it
keeps its level while VDD is 0 V. Each of the 28 parameters is fitted at -40, 27 and 125 C,
and the model takes the parabola through the three. The file is named by the parameter
PARAMS or by +regard_params=FILE, and a missing, garbled or repeated parameter stops the
simulation.

The parameters come from block runs that the model bench makes on the extracted netlist at
the corner under test: the front end's trips on 1 ms ramps at codes -8, 0 and +7, its delay
each way on a 100 us ramp, the filter's charge and discharge currents from DC sweeps of the
filter node, C0 from an AC run, the Schmitt trigger's levels at four supplies, the clamp
from a DC sweep of filt above VDD at 1.0 V, the timer from DC sweeps of tmr and an AC run,
and the shortest tripping dips from a search of dips on the macro with its timer held idle
(five halvings between 1 ns and 5 us). The bench never fits the whole circuit's V_TH,HIGH,
which it compares with. The first table gives its figures in the sign-off run that the
README names: the model and the transistors on the same 100 us rise, at the corner's own
code, as the size of their difference, and the model's untrimmed V_TH,HIGH over -40 to
125 C.

=========  ======  ==========================  ===================  ===================
Corner     Supply  Difference (mV)             Untrimmed max (V)    Untrimmed min (V)
=========  ======  ==========================  ===================  ===================
tt         3.3 V   10.8                        2.730                2.705
tt         3.6 V   11.1                        2.730                2.705
ss_cold    3.3 V   3.9                         2.791                2.762
ss_cold    3.6 V   3.9                         2.791                2.762
ff_hot     3.3 V   17.9                        2.705                2.661
ff_hot     3.6 V   18.4                        2.705                2.661
=========  ======  ==========================  ===================  ===================

The specification's limit on the model's agreement is 30 mV. Over the three locked corners
the untrimmed V_TH,HIGH of the model spans 2.661-2.791 V, a spread of 0.130 V (goal
untrimmed_spread_v). That spread covers the three locked corners only. Over the nine
pairings of transistor and resistor corner the untrimmed release of the transistors spans
663 mV (make crossings, extracted), above the stretch row's 350 mV, and the trim code takes
it up.

The second table gives the brown-out figures of the same runs: the reset after the
reference dip in the model and in the transistors, their difference over the transistors'
pulse, and the count of disagreements on trip or no trip over six dips, at each of the
three depths one three times and one a third as wide as the shortest tripping width.

=========  ======  ============  ==================  ================  ===============
Corner     Supply  Model (us)    Transistors (us)    Difference (%)    Disagreements
=========  ======  ============  ==================  ================  ===============
tt         3.3 V   36.00         36.76               2.07              0
tt         3.6 V   37.25         38.02               2.01              0
ss_cold    3.3 V   42.47         41.18               3.14              0
ss_cold    3.6 V   44.35         42.95               3.26              0
ff_hot     3.3 V   30.75         31.48               2.31              0
ff_hot     3.6 V   31.52         32.24               2.22              0
=========  ======  ============  ==================  ================  ===============

model/tb_regard.sv checks the model over a power-up with the timer idle, a shallow and a
deep dip, a brown-out pulse from a 1.0 V dip armed by the release before it, a collapse of
VDD to 0 V that the arm survives, a recovery, a power-down and a 10 ns rise, and fails on any
unknown por_n or on a release or assertion outside the model's own levels. make model-test
runs it in CI with the parameter files of the three corners (made by make model-params on
the extraction) at codes -8, 0 and +7 and -40, 27 and 125 C.

12 Layout
---------

The macro measures 70.3 by 144.25 um (10,141 um^2, from the sign-off run of
regard_layout.toml), against the target of 11,000 um^2 with the later blocks. From the top
it holds the rppd bias array with C0, C_BO's four plates and the small capacitors over it
and the rhigh ladder, then the PMOS row in one NWell, the NMOS mirror row, the other NMOS
with the output stage's PMOS in an NWell of their own beside them, and the timer's NMOS
with its one PMOS in an NWell beside them, each row in its own tie ring. vss runs on the left edge and vdd on the right, on Metal5. The trim pins enter on
Metal4 at the left edge and por_n leaves at the right.

.. image:: layout.png

13 Power-up
-----------

The plot shows the function bench at tt and 3.3 V (extracted): release near 2.79 V, no trip
in the 2.55 V dip, a trip in the 1.90 V dip, release again on the slow recovery and
assertion near 2.25 V on the final fall.

.. image:: powerup_tt.png
