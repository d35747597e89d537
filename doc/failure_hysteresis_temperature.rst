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
