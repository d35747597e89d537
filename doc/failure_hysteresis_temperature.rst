Hysteresis growing with temperature
===================================

1 Failure
---------

The first cut of the detector ladder held four rhigh units between det and fb and ten below
fb. Thresholds from 100 us ramps to 3.3 V at code 0 (schematic, scratch runs of the
thresholds deck outside CI):

========  ======  ==========  =========  ======
Process   Temp    V_TH,HIGH   V_TH,LOW   H
========  ======  ==========  =========  ======
tt        -40 C   2.707 V     2.206 V    0.501 V
tt        27 C    2.733 V     2.149 V    0.584 V
tt        125 C   2.715 V     2.003 V    0.712 V
ff, bcs   125 C   2.695 V     1.953 V    0.742 V
========  ======  ==========  =========  ======

V_TH,LOW fell below the specification's 2.00 V at ff_hot.

2 Cause
-------

The release current is Vtrip / R(det) and the assertion current is that times
R(det) / (R(det) + R(fb)). The detector PMOS runs in strong inversion, so the gap between
the two source-gate voltages scales with its overdrive, which rises as the mobility falls
(about +0.25 %/K). H therefore grows by about 0.25 %/K of itself, while V_TH,HIGH was set
near zero coefficient, so the whole growth landed on V_TH,LOW.

3 Fix
-----

The ladder below fb was cut to seven units (ratio 4:11). H at 27 C fell to 0.506 V, and
V_TH,LOW at ff, bcs, 125 C rose to 2.059 V before trim. The coefficient of H itself is
unchanged (+1.1 mV/K at tt from 27 to 125 C), so V_TH,LOW still moves by -1.29 mV/K on the
hot side against the design budget of +-1.0 mV/K. Splitting it evenly between the two
thresholds, or adding a hysteresis share with the opposite coefficient, is open work for the
corner closure.

4 Design 3, longer detector and shorter ladder
----------------------------------------------

Designs 1 and 2 are the first cut and the fix above, with four units above fb and ten or
seven below. The third design tilted V_TH,HIGH upwards with the detector's overdrive. The
detector PMOS went from l=8u to l=10u, the two fixed units below sense were removed (alpha
rose from 0.76 to 0.80, which keeps code 0 near 2.75 V at tt), and the ladder below fb was
cut to six units (ratio 4:10). The trim search at 27 C found codes -7 (ff, wcs) to +6 (ss,
bcs) at the five pairings run, and code 0 at tt. All figures below come from the schematic,
scratch runs outside CI, with 100 us ramps and the thresholds deck. Run folders are under
build/tc3/runs/ of the working copy, and design 2 was run the same way for comparison.

The thresholds at tt, 3.3 V, at the code found (code 0, which is also the untrimmed code)
were:

========  ==========  =========  =======  ==========================================
Temp      V_TH,HIGH   V_TH,LOW   H        Run
========  ==========  =========  =======  ==========================================
-40 C     2.702 V     2.279 V    0.423 V  ``d3c_tt_typ_-40_27_125_c0_v3.3``
27 C      2.744 V     2.253 V    0.492 V  ``d3c_tt_typ_-40_27_125_c0_v3.3``
125 C     2.753 V     2.157 V    0.596 V  ``d3c_tt_typ_-40_27_125_c0_v3.3``
========  ==========  =========  =======  ==========================================

The coefficients, over -40..27 C and 27..125 C, compare with design 2 as follows:

==========  ===================  ===================  ==========================================
Figure      Design 2 (code -1)   Design 3 (code 0)    Runs
==========  ===================  ===================  ==========================================
V_TH,HIGH   +0.42 / -0.16 mV/K   +0.63 / +0.09 mV/K   ``base_ss_wcs_ff_bcs_ff_wcs_ss_bcs_tt_typ_-40_27_125_ctrim_v3.3``, d3c above
V_TH,LOW    -0.66 / -1.27 mV/K   -0.39 / -0.97 mV/K   as above
H           +1.07 / +1.11 mV/K   +1.02 / +1.06 mV/K   as above
==========  ===================  ===================  ==========================================

H after trim at the extreme pairings was:

==============  ======  ======  =========  =========  ==========================================
Pairing         Temp    VDD     Design 2   Design 3   Design 3 run
==============  ======  ======  =========  =========  ==========================================
ss, wcs         -40 C   3.3 V   0.420 V    0.410 V    ``d3c_ss_wcs_ff_bcs_-40_27_125_ctrim_v3.3``
ss, wcs         -40 C   3.0 V   -          0.402 V    ``d3c_ss_wcs_-40_ctrim_v3.0``
ss, bcs         -40 C   3.3 V   0.423 V    0.412 V    ``d3c_ff_wcs_ss_bcs_tt_typ_-40_27_125_ctrim_v3.3``
ff, wcs         125 C   3.3 V   0.630 V    0.621 V    ``d3c_ff_wcs_ss_bcs_tt_typ_-40_27_125_ctrim_v3.3``
ff, bcs         125 C   3.3 V   0.648 V    0.638 V    ``d3c_ss_wcs_ff_bcs_-40_27_125_ctrim_v3.3``
ff, bcs         125 C   3.6 V   -          0.644 V    ``d3c_ff_bcs_125_ctrim_v3.6``
==============  ======  ======  =========  =========  ==========================================

Design 3 meets the coefficient budget at tt only just (-0.97 mV/K), and misses it at ff with
wcs, where V_TH,LOW moves -1.42 mV/K from 27 to 125 C. H stays within 0.40-0.65 V on the
schematic by 2-6 mV at 3.0 and 3.6 V, which extraction would use up (the crossings record
shows H about 4 % higher on the extracted layout than these runs). The budget is not met.

5 Design 4, mixed ladder and tilted bias string
-----------------------------------------------

The fourth design adds a second coefficient on each side. Half of the ladder above fb, by
resistance, is rppd (two rhigh units of 50 um and eight rppd units of 65 um), and the six
units below fb are shortened to 46 um. The top twelve units of the bias string are rhigh
units of 12 um, of about the same resistance as the rppd units that they replace. The
detector stays at l=10u with no fixed units below sense. The specification's windows and the
architecture's budgets were checked on the schematic, scratch runs outside CI, with the
codes that the trim search found there (-7 to +6 over all nine pairings, steps 45.4-64.8
mV, code 0 at tt). The runs are the d4c folders under build/tc3/runs/.

The thresholds at tt, 3.3 V, at code 0 (the code found) were:

========  ==========  =========  =======  ==========================================
Temp      V_TH,HIGH   V_TH,LOW   H        Run
========  ==========  =========  =======  ==========================================
-40 C     2.715 V     2.254 V    0.462 V  ``d4c_tt_typ_-40_27_125_c0_v3.3``
27 C      2.763 V     2.253 V    0.510 V  ``d4c_tt_typ_-40_27_125_c0_v3.3``
125 C     2.756 V     2.191 V    0.565 V  ``d4c_tt_typ_-40_27_125_c0_v3.3``
========  ==========  =========  =======  ==========================================

The coefficients at tt are +0.71 / -0.07 mV/K for V_TH,HIGH, -0.01 / -0.63 mV/K for
V_TH,LOW and +0.72 / +0.56 mV/K for H. The figures over the nine pairings at -40, 27 and
125 C and 3.0 and 3.6 V (54 points, runs
``d4c_tt_typ_ss_wcs_ff_bcs_tt_wcs_tt_bcs_ss_typ_ss_bcs_ff_typ_ff_wcs_-40_27_125_ctrim_v3.0``
and ``_v3.6``) were:

=====================================  ==========================================
Figure                                 Design 4
=====================================  ==========================================
V_TH,HIGH after trim                   2.675-2.795 V
V_TH,LOW after trim                    2.146-2.290 V
H after trim                           0.423 V (ss, bcs, -40 C, 3.0 V) to 0.625 V (ff, wcs, 125 C, 3.6 V)
Coefficient of V_TH,HIGH               -0.15 to +0.81 mV/K
Coefficient of V_TH,LOW                -0.79 to +0.09 mV/K
=====================================  ==========================================

The locked rows were run at tt, ss_cold and ff_hot on the schematic for both designs (runs
``base_locked`` and ``d4c_locked``), and the hysteresis under mismatch at tt (run
``d4p_mismatch``, 20 samples, seed 1, 3.3 and 3.6 V). Each figure is the least over the
corners and supplies, except the quiescent current (tt) and the peak current (greatest):

=================================  ===========  ===========
Row                                Design 2     Design 4
=================================  ===========  ===========
V_TH,HIGH after trim               2.726 V      2.717 V
V_TH,LOW after trim                2.093 V      2.172 V
Hysteresis                         0.420 V      0.465 V
Hysteresis under mismatch          -            0.503 V
Reset hold after a fast rise       1255 ns      1114 ns
Ripple margin                      1.049 V      1.088 V
Quiescent current, tt, 27 C        6.25 uA      6.56 uA
Function checkpoints wrong         0            0
Peak current                       69.3 uA      68.3 uA
=================================  ===========  ===========

Design 4 meets both budgets on the schematic at every pairing run, with 25 mV left under
0.65 V and 23 mV above 0.40 V for H, and every row of the specification. The extraction's
rise of about 4 % would bring the greatest H to about 0.65 V, so units of 44 um below fb
are the better centre. With them H was 0.414 V (ss, bcs, -40 C, 3.0 V) and 0.613 V (ff, wcs,
125 C, 3.6 V) at the same codes (runs ``d4d_ss_bcs_-40_ctrim_v3.0`` and
``d4d_ff_wcs_125_ctrim_v3.6``). Design 4 has not been drawn, extracted or run through make
crossings, and it is not adopted.

Design 4 leaves the circuit that the specification describes. The specification's block
list asks for an rppd string in the bias and an rhigh ladder under the detector, and the
REGARD architecture (section 3) asks for a hysteresis that is a ratio of like resistors.
Half of the resistance above fb is rppd, so H follows the rhigh/rppd ratio with about a
third of the sensitivity that the architecture warns of, and the bias string holds rhigh as
well as rppd. It is recorded as the way the budget can be met if the specification is
changed.

6 Analysis
----------

Both thresholds follow the detector's source-gate voltage divided by alpha, plus the
bias diode's voltage. Their coefficient comes mostly from the overdrive term, which grows by
about 0.25 %/K, and H is the difference of two such overdrives, so it grows at the same
relative rate. Within one mechanism, raising the coefficient of V_TH,HIGH means raising
the overdrive or the diode voltage, and both raise the threshold itself. The trim segment
fixes how far that can go. Code +7 must still bring the highest pairing (ss with bcs) below
2.78 V, which holds the threshold at code +7 to about 2.36 V at tt. Removing the two fixed
units freed about 0.1 V of it, worth only +0.3 mV/K of tilt (design 3), since each volt of
overdrive or diode voltage gives about 2.5-3.4 mV/K.
H kept its relative growth, so its spread over temperature, corners and supply (a ratio of
1.60 from least to greatest) stayed close to the 1.63 that 0.40-0.65 V allows, and no
ladder ratio centres it with margin for extraction.

Design 4 gets each coefficient from a ratio instead of a voltage. The rhigh units make
alpha fall by about 0.02 %/K, which lifts both thresholds by about +0.4 mV/K at no cost in
trim range. The rppd share above fb makes the ladder's ratio fall with temperature, which
halves the growth of H. It also lowers H at the bcs corner and raises it at wcs, opposite to
the pairings where temperature pushed H to its extremes before, so the spread of H fell to
a ratio of 1.48. The price is the architectural change noted above and a reset hold 11 %
shorter at ff_hot, where the bias current, which now rises by about 0.1 %/K, charges the
filter faster.

Within the specification's blocks, designs 1, 2 and 3 are the three recorded attempts, and
none meets the budget. The best figures on the extracted layout are those of design 2 as
built (crossings record, make crossings): V_TH,LOW moves -1.3 mV/K at tt from 27 to 125 C,
and H after trim spans 0.433-0.681 V over the nine pairings, while every point meets the
specification's windows. Both budgets therefore stay open as unmet, with these figures.
