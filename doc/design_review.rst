REGARD design review
====================

1 Scope
-------

The architecture was reviewed before design by readers who had no part in it and worked
concrete cases by hand. Each finding below states the failing case, its severity, the fix
that the circuit carries and the run that covers it. A second reading of the architecture
added case S1. "Passes today" refers to the sign-off run recorded in the README (schematic,
all three corners) unless the entry says otherwise. Design budgets that the rows do not
judge and that are still missed stand in signoff/pending.

2 Findings
----------

The table lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - No.
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
     - Passes today
   * - R1
     - A hysteresis made of an rppd-set current times an rhigh tap moves with the
       rhigh/rppd ratio (+33 % at ss_cold, -35 % at ff_hot), taking V_TH,LOW out of its window.
     - serious
     - The hysteresis branch shorts fb to vss in reset, so H comes from the ratio of like
       rhigh units in the detector ladder (4 above fb, 7 below). No mirror current sets H, and
       the trim segment sits in the rppd bias string.
     - rows vth_low, hysteresis at every corner
     - yes; H spans 0.43-0.67 V, wider than the 0.50 +-0.08 V design budget, which stays open
   * - R2
     - Switches that bypass a unit when their pin is high make the segment follow the
       unsigned code, so 0000 sits at an end of the range.
     - serious
     - The segment holds (7 - t) units. trim2..0 bypass 4, 2 and 1 units when high, and a
       static sg13_hv inverter on trim3 drives the switch that bypasses 8 units when trim3 is low.
     - trim bench; codes -8, -1, 0, +7 at tt (V_TH,HIGH 3.030, 2.771, 2.733, 2.477 V,
       scratch runs of the thresholds deck)
     - yes
   * - R3
     - The record of codes is never compared with what the search finds.
     - serious
     - The trim command prints code_drift against trim/codes.spice and exits non-zero with
       no bracket.
     - row trim_record
     - yes
   * - R4
     - Trimming a DC trip leaves the filter delay on top of V_TH,HIGH.
     - serious
     - The search judges each 100 us rise at its end, so the delay is trimmed with the trip.
     - rows vth_high, vth_low at every corner
     - yes
   * - R5
     - Trim steps of 25-30 mV cannot reach the untrimmed spread.
     - serious
     - One unit is 23 kOhm of rppd below sense, about 37 mV of V_TH,HIGH a step (36-38 mV
       measured at tt).
     - rows trim_code, trim_record
     - yes at the three corners; process and resistor crossings reach beyond +-8 steps and stay open
   * - R6
     - A function check with deep, long dips passes even with a weak discharge path.
     - serious
     - The function bench dips to 2.55 V for 5 us (must stay released) and to 1.90 V for
       0.5 us (must assert), with checkpoints at 2.50 V rising and 1.90 V falling.
     - rows function_typical, function
     - yes
   * - R7
     - A ripple run with a 100 MHz step over its whole length takes tens of minutes.
     - serious
     - The ripple bench approaches on 10 us ramps and builds the ripple as a PWL window, so
       only the window takes fine steps. Threshold runs use a 25 ns maximum step.
     - row ripple_immunity; CI time in the README
     - yes (ripple run about 25 s of one core)
   * - R8
     - The fast-ramp hold was credited to the detector gate, which in fact pulls det up at
       once.
     - minor
     - Every current that can release (the input-branch limit and the filter charge) is a
       mirror of nbias, which settles through the 1.2 MOhm string.
     - row fast_ramp_hold at 1, 10, 30 and 100 ns
     - yes
   * - R9
     - 2 ohm and 100 pF pass 99.2 % at 100 MHz, so a 300 mVpp source leaves the troughs short
       of V_TH,LOW.
     - minor
     - The source amplitude is 1.015 times 150 mV, which covers the 99.2 % and the 0.7 %
       that the sampled sine loses, and the bench prints the 300 mVpp seen at the pin.
     - row ripple_immunity
     - yes
   * - S1
     - PMOS loads with grounded gates grow with mobility and (VDD - abs(Vtp))^2, while the
       input-branch limit follows (VDD - VGS)/R. At 3.6 V, ff, -40 C and slow resistors the
       load could exceed the limit after release, so detb would rise and reset would assert at
       a valid supply.
     - serious
     - The loads are two 0.3/10 um PMOS in series (2.5 uA at that crossing) and the limit is
       four units of the bias diode (8.3 uA), a margin of 3.3. The hysteretic inverter states
       the rule beside its devices.
     - rows released_hold and load_limit_detb in regard_crossings.toml (ff, 3.6 V, -40 C,
       res wcs)
     - yes
