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

A brown-out timer makes every reset that follows a release last 34-42 us at the locked
corners and 27-54 us over the crossings with the extreme trim codes, counted from the last
trip (section 9). Its node tmr sits on a 1.15 pF cap_cmim, is lifted by an NMOS follower
while por_n is high and runs down through a small mirror of the bias once reset is
asserted. While it is above about an NMOS threshold, a clamp holds the filter discharged.
A sentinel, a copy of the filter that the clamp never holds, trips on every dip that trips
the filter, and while it is tripped a second follower refills tmr, so every trip restarts
the count, inside a pulse too. The restart is enabled by a flag that the first release
after a power-up sets, so a power-up from 0 V leaves the timer idle and is unchanged.

A level shifter gives the reset in the 1.2 V core domain as por_n_lv and its complement
por_lv, from sg13_lv inverters in an NWell of their own on vdd_lv (section 10). Its input
stage is sg13_hv on vdd_lv and pulls down only while por_n and vdd are both high, so with
vdd absent the core outputs show reset. vdd_lv draws only leakage, and the two domains
meet only at gates, so no current flows between vdd and vdd_lv when either is absent.

The macro contains no feedback amplifier and no self-biased block. The bias is fed from vdd
through the rppd string and has one operating point, and the detector and the Schmitt
trigger are regenerative by design. No stability or start-up figure therefore applies. The
power-up is shown instead by the rows function (every corner), function_typical and
fast_ramp_hold.

Every figure below names the run that made it and the netlist behind it. "Extracted" is
Magic's extraction of the drawn macro (capacitance only), "model" is the real-number model
of section 12 with the parameters that its block runs on the extraction gave. Rows marked
"own" are the project's design targets for the later work, beside the specification's.

2 Block diagram
---------------

The seven blocks are connected as drawn below.

::

              trim3..trim0
                   |
    vdd --+--> regard_bias --nbias-----+---------------------+-------------------+-----------------+
          |        | sense             |                     |                   |                 |
          +--> regard_detector --det--> regard_hyst --detb--> regard_filter --filt--> regard_schmitt --> por_n
                   ^ fb                      |                 (C0, 1 pF)   ^                      |
                   +-------------------------+                              | clamp                |
                     fb shorted to vss while detb is high              regard_stretch <------------+
                                                                        (C_BO, 1.15 pF)            |
                                                                                                   |
    vdd_lv ------------------------------------------------------------> regard_shifter <----------+
                                                                          (sg13_hv in, sg13_lv out)
                                                                                 +--> por_n_lv, por_lv

3 Pins
------

The macro's pins are listed below.

=============  =========  ==================================================================
Pin            Type       Function
=============  =========  ==================================================================
vdd            supply     3.0-3.6 V, ramps from 0 V
vss            ground     ground and substrate
trim3..trim0   input      static trim code t = -8 trim3 + 4 trim2 + 2 trim1 + trim0,
                          at vdd level (1 is vdd, 0 is vss)
por_n          output     low while reset is asserted, vdd once released
vdd_lv         supply     1.08-1.32 V core supply, in either order with vdd
por_n_lv       output     por_n in the vdd_lv domain: low while reset is asserted
por_lv         output     the complement of por_n_lv: high while reset is asserted
=============  =========  ==================================================================

The trim pins drive the gates of the trim switches and of trim3's inverter directly, so each
is tied to vdd or vss or driven from the vdd domain; a 1 at the 1.2 V core level does not
set the code. por_n drives an sg13_hv inverter and 20 fF, and each core output an sg13_lv
inverter and 20 fF.

4 Operation
-----------

On a slow rise por_n follows vss until the detector releases near V_TH,HIGH, and the filter
then charges C0 for 1.3-2.1 us over the three corners before the Schmitt trigger raises
por_n (model, make sweep, 100 us rises). On a fall the detector asserts near V_TH,LOW and
the filter discharges C0 within about 0.1 us (model parameters at tt, 27 C), so the reset
follows the supply closely. A rise faster than the filter delay reaches full supply
before the release, and por_n then stays low for the filter delay after VDD passes 3.0 V
(section 7). Below the valid-output floor of section 8 por_n is not defined.

Once por_n has been released, every trip starts the brown-out timer, and a trip while it
runs starts it again. The release comes at the later of the usual release and the end of
the timer's run from the last trip, plus the filter's charge time. A dip that trips
therefore gives a whole pulse and one that does not trip gives none (section 9).

por_n_lv follows por_n within a few nanoseconds whenever vdd_lv is up, and shows reset
while vdd is absent, so the core sees reset in every order of the two supplies (section
10).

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
-2    2.843     2.892     2.813
-1    2.791 *   2.841     2.757 *
 0    2.737     2.789     2.698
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
tt, typ    -1    2.735        2.788         52.3         0
ss, wcs    +1    2.804        2.752         52.4         1
ff, bcs    -1    2.701        2.755         53.0         2
tt, wcs    -3    2.623        2.773         49.6         3
tt, bcs    +3    2.903        2.733         56.1         4
ss, typ    +3    2.923        2.757         55.2         5
ss, bcs    +6    3.103        2.741         60.1         6
ff, typ    -4    2.544        2.742         50.0         7
ff, wcs    -7    2.440        2.767         46.8         8
=========  ====  ===========  ============  ===========  =========

With 200 fixed-seed mismatch samples at tt, code 0 (make mismatch, extracted), the untrimmed
V_TH,HIGH has a sigma of 5.2 mV, and codes -8..+7 cover the 663 mV spread of the pairings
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
tt           0   100 us  2.735        2.211       0.524
tt           0   10 us   3.300        1.998       1.301
tt          -1   100 us  2.788        2.251       0.537
tt          -1   10 us   3.300        2.042       1.257
ss_cold      0   100 us  2.787        2.335       0.452
ss_cold      0   10 us   3.300        2.089       1.210
ss_cold     +1   100 us  2.736        2.294       0.442
ss_cold     +1   10 us   3.300        2.044       1.256
ff_hot       0   100 us  2.697        2.041       0.656
ff_hot       0   10 us   3.189        1.827       1.362
ff_hot      -1   100 us  2.755        2.082       0.673
ff_hot      -1   10 us   3.251        1.872       1.379
=========  ====  ======  ===========  ==========  =======

Over all nine pairings, -40 to 125 C and 3.0 to 3.6 V, each at its own code (make
crossings, extracted), V_TH,HIGH lies in 2.681-2.795 V, V_TH,LOW in 2.043-2.302 V and the
hysteresis in 0.432-0.681 V.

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
1 ns        1.862           1.882               2.307               1.561
10 ns       1.861           -                   2.306               1.560
100 ns      1.853           1.828               2.296               1.552
1 us        1.775           -                   2.191               1.473
10 us       1.119           1.116               1.190               0.830
100 us      -6.729          -6.409              -9.141              -7.126
1 ms        -85.3           -84.3               -113.5              -86.4
==========  ==============  ==================  ==================  ==================

On 1-100 ns rises the model's reset lies within 1.4 % of the transistors' at tt. Its
front end releases a fixed delay tau_rel after VDD passes V_REL, the delay that the block
runs measure on a ramp, where a first-order lag had held it 19 % longer. The row
fast_ramp_hold of the sign-off run holds the transistors to at least 500 ns over 1-100 ns
rises at every corner (section 11).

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
tt         0.197          2.711
ss_cold    0.235          2.650
ff_hot     0.351          2.683
=========  =============  ====================

With vdd_lv up and vdd at 0 V, the gate of the level shifter's input PMOS couples 20-30 mV
onto the otherwise undriven por_n, which sits above VDD/2 until VDD reaches about 0.2 V.
Before the level shifter was added, the floor was 0 V at tt and ss_cold. The core-domain
outputs are not affected: they show reset at 0.6 of vdd_lv's level on its rise and from
then on (section 10).

9 Brown-out pulse
-----------------

9.1 Reset after a dip
^^^^^^^^^^^^^^^^^^^^^

A trip empties the sentinel, and while it is below about 0.55 VDD and the flag is set, the
restart follower holds tmr at V_RST, about a body-affected NMOS threshold below VDD and a
little above the arm's level V_ARM, because the restart follower is the wider. The count
starts once the sentinel has recovered after the supply's return, 0.45-0.8 us later
(schematic, tt). tmr then runs down to V_LET, about an NMOS threshold, at a mirror of the
bias current (54-82 nA, model parameters from block runs on the extraction, 3.3-3.6 V,
-40 to 125 C), which is also the timer's idle current (69-92 nA at 3.6 V at
tt, ff_hot and ss_hot_bcs, 125 C where hot, from a scratch transient of the schematic with
the timer's supply metered on its own). A fall of VDD lowers that current and so can only
lengthen the run. The table gives the reset after the reference dip (VDD from its level to
1.8 V in 10 ns, held 5 us, back in 10 ns) and the same dip followed by a sag to V_TH,LOW +
0.1 V for 5 us, starting after 0.7 of the first pulse, from the brownout bench (extracted,
sign-off run of regard.toml), as por_n's time below VDD/2 from the dip on.

=========  ======  ================  ================
Corner     Supply  Reference (us)    With sag (us)
=========  ======  ================  ================
tt         3.3 V   38.25             40.06
tt         3.6 V   39.11             41.25
ss_cold    3.3 V   40.75             42.56
ss_cold    3.6 V   42.07             44.23
ff_hot     3.3 V   34.42             36.44
ff_hot     3.6 V   34.86             37.17
=========  ======  ================  ================

The run-down current follows the bias current, which the trim code and the resistor corner
move. At the pairings with the extreme codes the reference dip gives 27.2-27.8 us at
ss_hot_bcs (code +6) and 53.0-54.1 us at ff_cold_wcs (code -7), at 3.3 and 3.6 V
(regard_crossings.toml, extracted). The limit of the project's own row is 20-60 us. Five
fixed-seed mismatch samples at ff_cold_wcs give 52.3-55.7 us in CI at 3.3 and 3.6 V (row
bo_pulse_mismatch),
and trim/mismatch.md holds 50 samples at both pairings, both supplies, the pairing's code
and the next code toward the longer pulse (section 9.6).

9.2 Restart
^^^^^^^^^^^

Every trip restarts the count: inside a pulse while the clamp holds filt, while filt
recharges after the clamp has let go, and just after a release. Both kinds of trip count.
A dip that the detector sees empties the sentinel through its discharge device, and a
collapse of VDD to 0 V for a few tens of nanoseconds, which trips the filter through C0's
junction discharge while detb hardly moves, empties it through its switch's drain
junction. The restart adds charge from VDD once VDD is back, so a dip to 0 V, which leaves
no supply to charge from, restarts the count at the supply's return.

The brownout bench's third run chains four dips, each of which trips a released macro:
the reference dip, the same dip again P - 2 us after the first (P from the first run, so it
falls while filt recharges), a 30 ns dip to 0 V and then a 1 us dip to 1.0 V, each 0.7 P
after the one before, with 5 ns edges for the last two. Its fourth run repeats the
reference dip 1 us after the release of the first pulse. The table gives por_n's time below
VDD/2 from the last dip's start and from the second dip's start (extracted, sign-off runs
of regard.toml and regard_crossings.toml). No release occurred inside the chain at any
corner or supply (rows bo_retrip_releases and bo_retrip_releases_crossings).

=============  ======  =================  =================
Corner         Supply  After chain (us)   After re-arm (us)
=============  ======  =================  =================
tt             3.3 V   34.43              38.25
tt             3.6 V   35.42              39.11
ss_cold        3.3 V   37.05              40.75
ss_cold        3.6 V   38.50              42.07
ff_hot         3.3 V   30.70              34.42
ff_hot         3.6 V   31.26              34.86
ss_hot_bcs     3.3 V   23.58              -
ss_hot_bcs     3.6 V   24.25              -
ff_cold_wcs    3.3 V   49.19              -
ff_cold_wcs    3.6 V   50.45              -
=============  ======  =================  =================

A second dip starting 1 us after a release gives the same pulse as the first to within
0.01 us: the flag is set within a few nanoseconds of the release, and the restart refills
tmr whatever the arm has reached.

A harsher sequence was run once outside CI, on the extracted netlists of the CI run's
brownout bench at tt and ss_cold at 3.3 V and ff_hot at 3.6 V, with a scratch deck: after
the release, ten 30 ns collapses to 0 V 4 us apart, five 2 us dips to 1.8 V 10 us apart,
then VDD at 1.9 V for 200 us. por_n did not rise through VDD/2 with VDD above 2.0 V at any
point of the sequence, and the reset ended 33.8 us (tt), 38.4 us (ss_cold) and 29.9 us
(ff_hot) after VDD's return from the long sag.

A power-up is not a brown-out. The restart's flag is set only by a release of por_n, so a
start from 0 V finds it at 0 V and no count starts, and the sentinel recovers in about half
the filter's time, so it has recovered before the first release. por_n did not fall after
the first release of any power-up of the fast-ramp (1 ns to 10 us rises, to 30 us) and
function benches (rows powerup_single_release and powerup_single_release_function).

9.3 Pulse against dip depth and length
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The runts bench puts 21 dips with 5 ns edges into one run, 80 us apart, and counts por_n
as low only while VDD is above 2.0 V, where its level means something. The table gives
that time after each dip at tt and 3.3 V (extracted, the sign-off run's deck of regard.toml
rerun with the per-dip vector printed), with a dash for a dip that left por_n high. A dip
to V_TH,LOW - 0.3 V (1.95 V here) is itself below 2.0 V, so the pulse after it excludes the
dip. Because the count restarts from the supply's return, the pulse after a long dip is as
long as after a short one. No dip at any corner or supply gave a reset that ended less
than 20 us after the dip began (row bo_runts).

==============  =====  =====  ======  ======  =====  =====  =====
Depth           10 ns  30 ns  100 ns  300 ns  1 us   3 us   10 us
==============  =====  =====  ======  ======  =====  =====  =====
1.95 V          -      -      -       -       34.2   34.2   34.2
1.0 V           -      -      -       33.4    33.5   34.2   34.2
0 V             33.5   33.7   33.8    34.0    34.4   34.5   34.5
==============  =====  =====  ======  ======  =====  =====  =====

The largest area below V_TH,LOW among the dips that left por_n high is 90.3-128.5 nV s over
the corners and supplies, set by a 300 ns dip to V_TH,LOW - 0.3 V or a 100 ns dip to 1.0 V
(stretch row glitch_area, aim 100 nV s; note Glitch area of the dip grid). The grid's
depths and widths are coarse: make glitch's record (section 9.4) shows clear dips of 0.66
uV s at ff_hot (876 ns to 1.32 V), 0.76 uV s at tt (930 ns to 1.43 V) and 0.82 uV s at
ss_cold (987 ns to 1.46 V), computed from its longest clear widths with their 5 ns edges.

9.4 Shortest tripping dip
^^^^^^^^^^^^^^^^^^^^^^^^^

make glitch finds, at each corner and 3.3 V, the shortest dip with 5 ns edges that trips
(por_n below VDD/2 for at least 50 ns while VDD is above 2.0 V), at seven depths from
V_TH,LOW - 0.1 V to 0 V, by bisection on the transistors and on the model, and the pulse
that follows (model/glitch.md, which holds every trial; transistors extracted, model with
the parameter files of make model-params). A dip to V_TH,LOW - 0.1 V needs 0.88-1.11 us,
one to about 1.8 V 0.78-0.88 us, one to about 1.4 V 0.93-1.05 us, one to about 1.0 V
0.21-0.36 us, one to about 0.7 V 15-19 ns and one to 0 V 6-8 ns. The curve is not
monotonic, and it falls steeply between about 1.1 and 0.7 V as the detector gives way to
the collapse of section 12. The model's shortest tripping width lies within 0.70-1.19
times the transistors' at every depth and corner. The pulses after the shortest tripping
dips are 29.2-36.8 us on the transistors and 29.3-38.0 us in the model. The plot gives the
widths against depth (left) and the pulses (right).

.. image:: glitch.png

9.5 Retention and power cycles
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The restart's flag armd and tmr touch only NMOS terminals, gates and capacitor plates, so
they keep their charge while VDD is at 0 V. A power cycle shorter than the flag's retention
therefore counts as a brown-out: the sentinel is emptied by the collapse, and once VDD is
back the restart refills tmr, so the cycle gives a whole pulse from the supply's return.
The table gives that pulse after a collapse of VDD to 0 V (5 ns edges) of each length, and
armd's level before and at the end of the collapse, from the retention bench (signoff sim
of benches/retention.toml, extracted, run outside CI). armd loses 40-52 mV at the falling
edge and then droops slowly.

=========  ======  =====  ========  ============  ============  ========
Corner     Temp    VDD    Collapse  Pulse (us)    armd before   armd end
=========  ======  =====  ========  ============  ============  ========
tt         27 C    3.3 V  2 us      34.49         2.118 V       2.066 V
tt         27 C    3.3 V  1 ms      34.50         2.118 V       2.061 V
tt         125 C   3.3 V  2 us      35.88         2.212 V       2.169 V
tt         125 C   3.3 V  1 ms      36.01         2.212 V       2.154 V
ff_hot     125 C   3.6 V  2 us      30.92         2.455 V       2.410 V
ff_hot     125 C   3.6 V  1 ms      31.03         2.455 V       2.374 V
=========  ======  =====  ========  ============  ============  ========

From 2 us to 1 ms armd droops by 4 mV at 27 C and by 15-36 mV at 125 C, against the 1 V or
more that the restart's enable needs, so the flag holds for at least 1 ms at 125 C with no
loss of pulse. No run checks longer collapses. A cycle shorter than the pulse stays in
reset throughout: with two cycles of the sequence 2 us at 0 V, a 16 us rise and a 16 us
fall after a release, por_n stayed low while VDD was above 2.0 V from the first collapse
until 24 us after the second rise (scratch run of the schematic at tt, 3.3 V, outside CI).

9.6 Mismatch of the timer
^^^^^^^^^^^^^^^^^^^^^^^^^

make mismatch samples the reset after the reference dip with 50 fixed seeds at the pairings
with the shortest and the longest run-down, at 3.3 and 3.6 V, at the pairing's code and at
the next code toward the longer pulse (trim/mismatch.md, extracted). The table gives the
extreme sets. Every sample, and the mean with 3 sigma either side, lies inside 20-60 us in
all eight sets.

=============  =====  ====  ==========  ==========  ===============  ================
Corner         VDD    Code  Mean (us)   Sigma (us)  Range (us)       Mean +-3 sigma
=============  =====  ====  ==========  ==========  ===============  ================
ss_hot_bcs     3.3 V  +6    27.21       0.35        26.39-28.14      26.17-28.26
ff_cold_wcs    3.6 V  -7    54.25       1.19        51.26-57.66      50.67-57.82
ff_cold_wcs    3.6 V  -8    55.39       1.23        52.30-58.91      51.71-59.07
=============  =====  ====  ==========  ==========  ===============  ================

The long end keeps 0.9 us to the window at the next code. The run-down mirror is four
1/15 um devices in series, placed in a block of its own about 50 um from the bias diode
that it copies; the samples hold random mismatch only, and no run checks a gradient across
that distance.

10 1.2 V output
---------------

regard_shifter gives por_n in the vdd_lv domain. Its input stage is sg13_hv on vdd_lv,
because its gates see por_n and vdd at up to 3.6 V: a 1/0.5 um PMOS from vdd_lv, gated by
por_n, pulls the inner node rst up (reset), and two 1/0.5 um NMOS in series, gated by
por_n and by vdd, pull it down. rst drives the output inverter of por_n_lv, and an inner
inverter drives the output inverter of por_lv. These three inverters are sg13_lv, in an
NWell of their own on vdd_lv. The input trips at 0.53-0.62 V of por_n (DC sweeps of the
block's schematic at the three corners, outside CI), so the release reaches the core a few
nanoseconds before por_n reaches VDD/2. Because the pull-down needs vdd, a vdd that
is absent or collapsing leaves rst pulled up, and the core sees reset whatever level
por_n floats at. The only links between the domains are gates, so no current flows
between vdd and vdd_lv when either is absent.

The table gives the shifter bench's figures at each corner (extracted, 3.3 and 3.6 V, with
vdd_lv at 1.2 V at tt, 1.08 V at ss_cold and 1.32 V at ff_hot, each corner's own code). They
come from the shifter bench's runs in the sign-off run of regard.toml by .ci/run on a clean
clone of commit 3631917 on 2026-12-25, whose ls_delay, ls_current and lv_stress give the
README's figures for those rows. The delay is the time that an output disagrees with por_n
within 1 us of por_n's edge, early or late, the larger of por_n_lv and por_lv, on the
release after a 100 us rise and on the assertion on a 100 us fall. On the release the core
outputs lead por_n (the model bench's block runs at the corners' own temperatures give -1.0
to -6.1 ns). The current is the static current into vdd_lv, the larger in size of reset and
released. The stress is the widest spread between the nets that the sg13_lv devices and
their loads touch, over the bench's three runs, which bounds the voltage across every
sg13_lv device.

=========  ===============  =================  ================  ===============  ============
Corner     Release (ns)     Assertion (ns)     vdd_lv (nA)       Stress (V)       Sequence
=========  ===============  =================  ================  ===============  ============
tt         2.58 to 2.60     4.77 to 4.86       0.09              1.260 to 1.267   0 errors
ss_cold    1.57             6.83 to 6.86       0.08              1.208 to 1.211   0 errors
ff_hot     3.99 to 4.04     4.53               14.4              1.354 to 1.359   0 errors
=========  ===============  =================  ================  ===============  ============

The project's own limits are 100 ns (ls_delay), 100 nA (ls_current) and 1.40 V (lv_stress).
At tt and ss_cold the reset figure flows out of vdd_lv, 0.003-0.010 nA at tt and 0.08 nA at
ss_cold, taken while VDD rises at 33-36 mV/us, which is the ramp's displacement current
through the input stage's gates. With vdd at 0 V vdd_lv draws 0.08 nA at tt and 13 nA at
ff_hot. The function bench checks both core outputs at its six checkpoints at every corner
and supply and finds no error (row ls_function).

The outputs in each order of the supplies are listed below, from the shifter bench's three
runs. Reset is due while VDD is below 2.0 V or por_n is below VDD/2, and the row
ls_sequence counts the checkpoints, with vdd_lv above half its level, at which either
output shows the wrong state. It found none at any corner or supply.

==========================================  ===============================================
Sequence                                    por_n_lv and por_lv
==========================================  ===============================================
vdd_lv rises in 100 us with vdd at 0 V      reset, checked at 0.6 of vdd_lv's rise and at
                                            its level
then vdd rises in 100 us                    reset until por_n releases, then released,
                                            the earlier output 1.6-4.0 ns before por_n
                                            reaches VDD/2
vdd falls in 100 us with vdd_lv up          reset within 4-7 ns of por_n's assertion, and
                                            reset with vdd at 0 V
vdd up first, vdd_lv rises in 1 us          follow por_n from vdd_lv's arrival: reset
                                            while por_n holds reset, released after
vdd_lv lost for 1 us while released         fall with vdd_lv, and released again once it
                                            is back
vdd at 0 V, shifter started released        reset at the checkpoints 1 us in and at the
(initial conditions), vdd_lv up             end, where a latch would have stayed released
vdd_lv at 0 V                               unpowered, near 0 V (not judged)
==========================================  ===============================================

Through the runts bench's grid of 21 dips (section 9.2) at ff_hot and 3.3 V, each core
output disagreed with por_n for 81-100 ns in all while VDD was above 2.0 V, a few
nanoseconds at each edge (signoff sim of the runts bench with the two outputs integrated,
extracted, run once outside CI).

The model (section 12) gives the core outputs with the delays of a block run at each
corner, shows reset while vdd is below its valid level, and gives both outputs as unknown
while vdd_lv is below 0.6 V.

11 Characteristics
------------------

The table gives the range over the tt, ss_cold and ff_hot corners at 3.3 and 3.6 V final
supply, from the sign-off runs of regard.toml and regard_layout.toml that the README names
(extracted). Thresholds are after trim unless stated. It holds the specification's list:
thresholds before and after trim, the prolonged-reset width, current and area.

=========================================  ===============  ===============  ======
Parameter                                  Limit            Extracted        Unit
=========================================  ===============  ===============  ======
V_TH,HIGH, 100 us rise                     2.60 to 2.95     2.736 to 2.795   V
V_TH,LOW, 100 us fall                      2.00 to 2.45     2.080 to 2.294   V
Hysteresis                                 at least 0.25    0.442 to 0.681   V
Hysteresis, 20 mismatch samples, tt        at least 0.25    0.529 to 0.550   V
V_TH,HIGH before trim, 27 C, 3.3 V         reported         2.701 to 2.804   V
V_TH,HIGH, 10 us rise                      reported         3.251 to 3.486   V
V_TH,LOW, 10 us fall                       reported         1.850 to 2.044   V
Prolonged reset after 1-100 ns rises       at least 500     1369 to 2187     ns
Ripple margin, 300 mVpp at 100 MHz         at least 0       1.043 to 1.150   V
Quiescent current, 3.3 V, 27 C             at most 20       5.72 to 7.30     uA
Peak current, 100 us ramps                 at most 150      103.4 to 108.2   uA
Reset after the reference dip (own)        20 to 60         34.4 to 42.1     us
Reset with a sag (own)                     at least 20      36.4 to 44.2     us
Reset after the chain of dips (own)        20 to 60         30.7 to 38.5     us
Releases inside the chain (own)            0                0
Reset, dip 1 us after a release (own)      20 to 60         34.4 to 42.1     us
Runts of the dip grid (own)                0                0
Glitch area, clear dips (own)              aim 100          90.3 to 128.5    nV s
Reset after 1 ns-10 us rises (own)         at most 5000     760 to 2187      ns
Falls after a power-up's release (own)     0                0
Model on the reference dip (own)           at most 10       1.6 to 3.3       %
Model on the chain of dips (own)           at most 10       0.1 to 5.3       %
Model trip disagreements (own)             0                0
Core outputs, function checkpoints (own)   0                0
Core output delay (own)                    at most 100      4.5 to 6.9       ns
Core output sequences (own)                0                0
vdd_lv current (own)                       at most 100      0.08 to 14.4     nA
Voltage across sg13_lv devices (own)       at most 1.40     1.208 to 1.359   V
Area (regard_layout.toml)                  target 11,000    9,979            um^2
=========================================  ===============  ===============  ======

The prolonged reset after a 100 ns rise to 3.6 V at ff_hot is at least 1313 ns over 50
mismatch samples (make mismatch, extracted). The reset after the reference dip lies within
26.4-58.9 us over 400 mismatch samples at ss_hot_bcs and ff_cold_wcs (section 9.6).

12 Model
--------

model/regard_model.sv is a timed real-number SystemVerilog model for chip simulation in
Icarus Verilog (iverilog -g2012). Its ports are given below.

===========  ==============  ============================================================
Port         Type            Function
===========  ==============  ============================================================
vdd          input real      supply, V
trim         input [3:0]     trim3..trim0, an unknown bit makes por_n unknown
temperature  input real      junction temperature, C
vdd_lv       input real      core supply, V
por_n        output logic    as the macro's pin
por_n_lv     output logic    as the macro's pin, unknown while vdd_lv is below 0.6 V
por_lv       output logic    as the macro's pin, unknown while vdd_lv is below 0.6 V
===========  ==============  ============================================================

The front end releases once VDD has stayed above V_REL for tau_rel, and asserts once the
dose of 1 / W(VDD) below V_AST reaches 1. W runs linearly from tau_ast at V_AST to a value
at V_AST - 0.3 V chosen so that the shortest tripping dip found there by the block runs,
its 5 ns edges included, gives a dose of exactly 1, and stays at that value below. V_REL and
V_AST are linear in the code. The filter node charges at I_UP = g_up (VDD - v_up0) and
discharges at I_DN = k_dn (VDD - v_dn0)^2 on c_filt. Above VDD its junctions draw
c_filt x 1 V/us at v_junction, a factor e more every v_junction_slope, and beyond the knee
where the slopes meet the series resistance r_junction sets the current, so a short dip
empties the filter only in part. The Schmitt trigger switches at levels linear in VDD.

Below about 1.2 V the detector has no supply to trip on, and a dip trips by the collapse,
which the model takes as a term of its own. While VDD is low the filter empties into its
junctions as above, and a fast return of VDD lifts the Schmitt trigger's middle node
through its wake-up capacitor, which the armed timer's clamp makes regenerative. The model
follows VDD's rises with a kick that decays with tau_kick, and the Schmitt trigger's falling
level rises with the kick over VDD, linearly through three knots, from V_SL up to a level
near the filter's own after a collapse to 0 V. A released macro always has its timer armed,
so the knots are taken with the clamp's help.

The brown-out timer's node runs down at I_BO = g_bo (VDD - v_bo0) on c_bo, is lifted to
V_ARM (linear in VDD) while por_n is high, and holds the filter discharged while por_n is
low and it lies above V_LET (linear in VDD). It starts at 0 V, so a power-up finds it idle,
and it keeps its level while VDD is 0 V. A flag set by the first release, and kept while
VDD is 0 V, lets every later trip restart the count: the front end's reset, or a copy of
the filter node that the clamp never holds falling through the Schmitt trigger's level.
The node is then held at V_RST (linear in VDD) until a sentinel, charged at I_UP from the
front end's release, has reached c_sen VDD / I_UP, after which the count runs down again. While vdd_lv is at least 0.6 V, por_n_lv follows por_n
after ls_rel_n on a release and ls_ast_n on an assertion, and por_lv is its complement after
ls_rel_p and ls_ast_p, each delay taken as 0 where the block run gives it negative. While
VDD is below ls_vdd the core outputs show reset, and they hold it after VDD returns until
por_n has passed a release, or once a kick no longer raises the Schmitt trigger's level
while the front end stays released. Each of the 41 parameters is fitted at -40, 27 and 125 C,
and the model takes the parabola through the three. The file is named by the parameter
PARAMS or by +regard_params=FILE, and a missing, garbled or repeated parameter stops the
simulation.

The parameters come from block runs that the model bench makes on the extracted netlist at
the corner under test: the front end's trips on 1 ms ramps at codes -8, 0 and +7, its delay
each way on a 100 us ramp, the filter's charge and discharge currents from DC sweeps of the
filter node, C0 from an AC run, the Schmitt trigger's levels at three supplies, the clamp
from a DC sweep of filt above VDD at 1.0 V, the timer from DC sweeps of tmr (with the
restart follower held on in a second macro) and an AC run, the sentinel's recovery from a
run in which detb falls with tmr held, the shifter's delays and ls_vdd from one run that
switches por_n through filt with vdd_lv at the corner's level and then runs VDD down, and
three search decks that bisect in ngspice's control block from the operating point at
3.3 V, through 2 ohm and 100 pF: the shortest tripping dip to V_AST - 0.3 V with the timer
held idle, the collapse's knee (the shallowest depth at which a dip of 100 ns trips) and
its shortest tripping dips 0.2 V and 0.7 V below it with the timer armed, and the depths
at which returns of 5 ns and 10 ns reset the Schmitt trigger alone with the filter node
held halfway between its levels. The bench never fits the whole circuit's V_TH,HIGH,
which it compares with. The first table gives its figures in the sign-off run that the
README names: the model and the transistors on the same 100 us rise, at the corner's own
code, as the size of their difference, and the model's untrimmed V_TH,HIGH over -40 to
125 C.

=========  ======  ==========================  ===================  ===================
Corner     Supply  Difference (mV)             Untrimmed max (V)    Untrimmed min (V)
=========  ======  ==========================  ===================  ===================
tt         3.3 V   10.3                        2.728                2.703
tt         3.6 V   9.8                         2.735                2.709
ss_cold    3.0 V   3.2                         2.790                2.761
ss_cold    3.3 V   3.6                         2.798                2.769
ss_cold    3.6 V   2.8                         2.805                2.776
ff_hot     3.3 V   16.6                        2.699                2.654
ff_hot     3.6 V   17.1                        2.704                2.660
=========  ======  ==========================  ===================  ===================

The untrimmed rows are judged at each corner's own supply (3.3, 3.0 and 3.6 V). The
model's untrimmed release rises by 6-7 mV from a 3.3 V to a 3.6 V final supply, through
the steeper ramp.

The specification's limit on the model's agreement is 30 mV. Over the three locked corners
the untrimmed V_TH,HIGH of the model spans 2.660-2.790 V, a spread of 0.130 V (goal
untrimmed_spread_v). That spread covers the three locked corners only. Over the nine
pairings of transistor and resistor corner the untrimmed release of the transistors spans
663 mV (make crossings, extracted), above the stretch row's 350 mV, and the trim code takes
it up.

The second table gives the brown-out figures of the same runs: the reset after the
reference dip in the model and in the transistors and their difference over the
transistors' pulse, the same difference for the reset after the last dip of the brown-out
bench's chain, the releases inside the chain on each side, and the disagreements on trip
or no trip over ten check dips. The check dips lie at V_AST - 0.3 V, 1.4 V, the collapse's
two depths and 0 V, twice and half as wide as the transistors' shortest tripping width,
which at 1.4 V and 0 V the bench finds at the corner's temperature by three halvings from
the model's own; a dip trips when por_n stays below VDD/2 for 50 ns.

=========  ======  ==========  ================  ==========  =========  ========  =============
Corner     Supply  Model (us)  Transistors (us)  Diff. (%)   Chain (%)  Releases  Disagreements
=========  ======  ==========  ================  ==========  =========  ========  =============
tt         3.3 V   37.56       38.25             1.81        0.12       0 and 0   0
tt         3.6 V   38.40       39.11             1.81        0.30       0 and 0   0
ss_cold    3.3 V   42.10       40.75             3.30        5.29       0 and 0   0
ss_cold    3.6 V   43.45       42.06             3.30        4.85       0 and 0   0
ff_hot     3.3 V   33.85       34.42             1.66        0.16       0 and 0   0
ff_hot     3.6 V   34.28       34.86             1.65        0.55       0 and 0   0
=========  ======  ==========  ================  ==========  =========  ========  =============

The same bench at ss_cold's own supply of 3.0 V, which it runs for the untrimmed rows and
where no brown-out row is judged, found one disagreement over the ten check dips: at 0 V
the transistors' boundary search stopped at its floor of 1 ns, so the check dips there
held 0 V for 2 ns and 0.5 ns between 5 ns edges.

model/tb_regard.sv checks the model over a power-up with the timer idle and a single
release, a shallow and a deep dip, a brown-out pulse from a 1.0 V dip armed by the release
before it, a collapse of VDD to 0 V that the arm survives, a second dip halfway through a
pulse, a 30 ns collapse to 0 V from a release and inside a pulse, a 1 ns one that must not
trip, a recovery, a power-down and a 10 ns rise, and the core
outputs with vdd_lv first and with vdd first, vdd_lv lost for 1 us while released and vdd
at 0 V with vdd_lv up. It fails on any unknown por_n, on any unknown core output while
vdd_lv is valid, and on a release, assertion or core-output delay other than the model's
own. make model-test
runs it in CI with the parameter files of the three corners (made by make model-params on
the extraction) at codes -8, 0 and +7 and -40, 27 and 125 C.

13 Layout
---------

The macro measures 70.0 by 142.555 um (9,979 um^2, from the sign-off run of
regard_layout.toml), against the target of 11,000 um^2 with the later blocks and the aim
of 10,000 um^2. From the top it holds the rppd bias array with C0, C_BO's four plates and
the small capacitors over it and the rhigh ladder, then the PMOS row in one NWell, the NMOS
mirror row, the other NMOS with the output stage's and the timer's reset-inverter PMOS in
an NWell of their own beside them, and the timer's row: its NMOS in a tie ring, then its
sentinel, tripped-inverter and restart-enable PMOS in an NWell of their own. The bottom row
holds the timer's run-down mirror, its four 1/15 um units two to a line in a tie ring of
their own, under the sentinel's and the flag's capacitors, whose vss plates face it. The
level shifter fills the right end of that row: its five NMOS in a tie ring of their own on
vss, thin and thick devices 1 um apart, and its four PMOS in an NWell of its own on vdd_lv
with a vdd_lv tie ring, 7.7 um from the nearest vdd well. In the extracted netlist tmr and
armd reach only NMOS terminals, gates and capacitor plates. vss runs on the left edge and
vdd on the right, on Metal5. The trim pins enter on Metal4 at the left edge, and por_n,
vdd_lv, por_lv and por_n_lv meet the right edge on Metal4. The lower left corner lies at
0, 0.

make layout also writes the LEF abstract build/layout/regard.lef (Magic's lef write with
-hide): a CLASS BLOCK macro of 70.000 by 142.555 um with its origin at 0, 0, each port's
metal as a PIN and the rest as obstruction. signoff's lef check of regard_layout.toml
passes it (size, pins on their nets' metal, every piece of metal under a PIN or OBS). The
pins are listed below.

=========  =========  ======  ======  =====================================
Pin        Direction  Use     Layer   Place
=========  =========  ======  ======  =====================================
vss        inout      ground  Metal5  left edge, 2 um strap
vdd        inout      power   Metal5  right edge, 2 um strap
trim0..3   input      signal  Metal4  left edge, y 44.2-46.3 um
por_n      output     signal  Metal4  right edge, y 29.0 um
vdd_lv     inout      power   Metal4  right edge, y 3.85 um
por_lv     output     signal  Metal4  right edge, y 1.45 um
por_n_lv   output     signal  Metal4  right edge, y 0.85 um
=========  =========  ======  ======  =====================================

.. image:: layout.png

14 Power-up
-----------

The plot shows the function bench at tt and 3.3 V (extracted): release near 2.79 V, no trip
in the 2.55 V dip, a trip in the 1.90 V dip, release again on the slow recovery and
assertion near 2.25 V on the final fall. por_n_lv follows por_n at every edge. During the
first 20 us por_n sits up to about 0.2 V, below the valid-output floor of section 8, while
the core output stays low.

.. image:: powerup_tt.png
