REGARD design review
====================

1 Scope
-------

The architecture was reviewed before design by readers who had no part in it and worked
concrete cases by hand. Each finding below states the failing case, its severity, the fix
that the circuit carries and the run that covers it. A second reading of the architecture
added case S1. A review of the corners and layout plan, read against the as-built netlists,
benches and configurations, added D1-D6 (section 3). "Passes today" refers to the sign-off
runs recorded in the README (extracted layout, all corners of each configuration) unless the
entry says otherwise. Design budgets that the rows do not judge and that are still missed
stand in signoff/pending.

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
     - yes; after trim H spans 0.44-0.69 V over the nine pairings of corners (trim/crossings.md),
       above the budget of D3 at 125 C, which stays open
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
     - Replaced by D2. One unit is a 65 um rppd bar (33 kOhm) below sense, 47-60 mV of
       V_TH,HIGH a step over the pairings.
     - rows trim_code, trim_record
     - yes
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

3 Corners and layout
--------------------

The corners and layout plan was read by one reviewer with no part in it, against the
specification and the as-built files. It worked by reading and hand arithmetic. The runs
named below were made afterwards on the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - No.
     - Failing case
     - Severity
     - Fix in the circuit or flow
     - Covered by
     - Passes today
   * - D1
     - The trim search read only the locked configuration, and the selector gave any other
       trimset the typical corner's code, so the crossing ff_cold_wcs ran at ff_hot's code,
       which no die at ff with wcs resistors gets.
     - serious
     - The search covers every configuration's corners, one search a trimset, and keeps the
       codes of trimsets it did not search. trim/codes.spice stops any run whose trimset it
       does not hold. Each of the nine pairings has its own trimset, and
       regard_crossings.toml carries the trim bench.
     - selector tests on ngspice (tests/test_trim_search.py); row trim_record_crossings;
       trim/crossings.md
     - yes
   * - D2
     - A step is a fixed fraction of V_TH,HIGH less nbias. With 37 mV steps, codes -8..+7
       could not bring 2.439 V (ff, wcs) or 3.105 V (ss, bcs) to 2.78 V.
     - serious
     - The bias string is drawn in one 65 um unit bar, 28 above sense, 2 fixed and 15 in the
       segment. The step is 46.8 mV at (ff, wcs), 52-53 mV at the locked corners and
       60.1 mV at (ss, bcs), and the codes found run from -7 to +6.
     - trim/crossings.md (every pairing brackets); trim/mismatch.md (reach against the
       spread and 4 sigma)
     - yes
   * - D3
     - H moves by about a quarter of a step, so the per-step clause cannot hold.
     - moderate
     - The clause is dropped. What V_TH,LOW needs is H within about 0.40-0.65 V after trim.
     - trim/crossings.md
     - partly; every point meets the specification's windows (V_TH,LOW at least 2.043 V)
       but H reaches 0.681 V at 125 C, listed in signoff/pending
   * - D4
     - Once drawn, the schematic loses its wire loads, and a configuration without the layout
       key judges a netlist with no wiring at all.
     - moderate
     - regard has its layout key in regard.toml, regard_crossings.toml and the
       configurations of make crossings and make mismatch, and every code is found on the
       extraction.
     - rows of regard_crossings.toml; trim/record.md
     - yes
   * - D5
     - The 1.2 um filter reference does not fit a row of 2 um fingers.
     - minor
     - XMR is drawn as its own finger at the end of the NMOS mirror row, inside the dummies.
     - LVS of regard_layout.toml; row fast_ramp_hold
     - yes
   * - D6
     - A circuit fault patched into ip/ alone only breaks LVS once the rows run on the
       extraction.
     - serious (for the faults)
     - The fault wakeup_cap_left_out removes the wake-up capacitor from
       ip/regard_schmitt.spice and layout/regard.tcl alike, and its build step rebuilds the
       layout.
     - [[fault]] of regard.toml, caught by row fast_ramp_hold
     - yes

The specification's other crossings were run once each on the extracted layout, outside
CI, with signoff sim on a scratch configuration. The function, fast-ramp (10 ns, and 1 ns
to 3.6 V) and ripple benches at ff with wcs passives at -40 C (code -7) and at ss with bcs
passives at 125 C (code +6) gave no function error, holds of 2270-2359 ns and 1232-1283 ns,
and ripple margins of 1.143 V and 1.074 V. Slow and cold at 3.0 V and fast and hot at
3.0 V are points of trim/crossings.md.


4 Later work: the brown-out pulse
---------------------------------

The plan for the later work (the brown-out pulse, the 1.2 V output and the LEF view) was
read by one reviewer with no part in it, against the specification, the locked corners and
the as-built files. It worked by reading and hand arithmetic. The runs named below were made
afterwards on the extracted layout with the timer drawn (signoff run of regard.toml and
regard_crossings.toml, 3.3 and 3.6 V) unless the entry names another.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - No.
     - Failing case
     - Severity
     - Fix in the circuit or flow
     - Covered by
     - Passes today
   * - L1
     - A reference dip to 1.8 V held 1 us sits on the trip boundary, and at ff_hot the
       model's first-order front end gives no pulse at all, so a 10 % agreement row cannot
       run.
     - serious
     - The reference dip holds 1.8 V for 5 us. The shortest tripping dip to about 1.8 V is
       0.78-0.93 us on the extraction (make glitch), so the dip lasts five to six times the
       boundary.
     - rows bo_pulse (every corner), bo_pulse_crossings (ss_hot_bcs, ff_cold_wcs),
       bo_model_agreement
     - yes; 34.4-42.1 us at the locked corners, model within 1.6-3.3 %
   * - L2
     - A timer that runs on a power-up pushes the fast-ramp release past the bench's 30 us,
       hides the filter-mirror fault and moves the ripple bench's release.
     - serious
     - tmr starts at 0 V and is lifted only by a follower gated by por_n, so only a release
       arms the timer. tmr touches only NMOS terminals, a gate and C_BO, so the arm outlives
       a collapse of vdd: a 10 us dip to 0 V gives a whole pulse at ff_hot.
     - locked rows fast_ramp_hold and ripple_immunity; faults wakeup_cap_left_out and
       filter_mirror_ratio; rows powerup_hold_max and bo_runts (10 us at 0 V)
     - yes; power-up holds 0.76-2.19 us on 1 ns to 10 us rises, and the fault
       filter_mirror_ratio is still caught
   * - L3
     - An end threshold that is a share of vdd lets a sag end the run early (16 us at
       ff_hot, 3.6 V, with a sag to 2.2 V).
     - serious
     - The run ends where tmr has run down to about an NMOS threshold, where the clamp
       carries less than the filter's charge current. A sag only lowers the run-down
       current, which is a mirror of nbias.
     - row bo_sag
     - yes; the sag lengthens the pulse by 1.8-2.3 us (36.4-44.2 us)
   * - L4
     - The model's first-order front end never trips on 100-300 ns dips to 1.0 V, and its
       clamp of filt at vdd gives runts after dips that the circuit ignores.
     - serious
     - The front end trips on a dose of 1 / W(vdd) fitted at V_AST - 0.3 V, deeper dips
       trip by the collapse term of T7; filt's clamp above vdd is an exponential junction
       with its series resistance, fitted to a block run; the timer starts and restarts on
       the model's own trips as in the circuit.
     - rows bo_model_agreement and trip_agreement; make glitch record
     - yes; 0 disagreements at every corner and supply that the row judges
   * - L5
     - With vdd at 0 V, VDD/2 is 0 V, so a level shifter that shows released with vdd
       absent scores no error in ls_sequence.
     - serious
     - Reset is due while VDD is below 2.0 V or por_n is below VDD/2, and the outputs are
       judged only while vdd_lv is above half its level. The shifter bench's third run
       holds vdd at 0 V with vdd_lv up and starts the shifter's inner nodes and outputs in
       the released state by initial conditions. The shifter's pull-down needs vdd, so it
       shows reset there. A stand-in shifter that keeps its state while vdd is absent
       scores 4 errors in the bench's own test (tests/test_shifter_bench.py).
     - row ls_sequence (every corner, 3.3 and 3.6 V, extracted)
     - yes; 0 errors at every corner and supply
   * - L6
     - The T_BO window leaves out the trim code, which sets the bias string's length (31
       to 44 units), so the run-down current spreads with the code as well.
     - minor
     - The reference dip's reset is centred near 38 us at tt. The run-down mirror's
       temperature term was matched to tmr's swing (note Brown-out pulse too long when fast
       and cold), and bo_pulse runs at the two crossings with the extreme codes.
     - row bo_pulse_crossings (ss_hot_bcs at +6, ff_cold_wcs at -7)
     - yes; 27.2-27.8 us at ss_hot_bcs and 53.0-54.1 us at ff_cold_wcs
   * - L7
     - The free MIM area is cut by trunks into pieces, and the three device rows are full.
     - minor
     - A fourth device row with its own channel holds the timer's NMOS, its PMOS has an
       NWell of its own, and C_BO is four equal plates below C0, with two strips moved.
     - area from regard_layout.toml
     - yes against the target of 11,000 um^2 (10,141 um^2 with the timer, 10,308 um^2
       with the level shifter in the free end of the timer's row, 9,979 um^2 with the
       restarting timer, which also meets the aim of 10,000 um^2)
   * - L8
     - A 1.8 ms dip grid at a 25 ns step takes about 50 s a run, and the new rows take CI
       past 60 core-minutes.
     - minor
     - The grid runs at a 200 ns step between dips with its edges as breakpoints (18 s a
       run on the extraction), and the model bench's dip search stops after five halvings.
     - CI time in the README
     - yes; with the level shifter, the timer's restart and their rows and faults, one
       .ci/run held to two cores took 27.7 minutes and 52 core-minutes (section 5, T5)


5 The timer repair
------------------

The drawn timer was run with held-out stimuli on the extraction of a CI run, and a second
brown-out inside a pulse left as little as 2.0 us of reset. The repair was then read by one
reviewer with no part in it, against the specification and the as-built files, by reading
and hand arithmetic. The figures below come from the sign-off runs of regard.toml and
regard_crossings.toml in the CI run that the README names, on the extracted layout of the
repaired timer at 3.3 and 3.6 V, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - No.
     - Failing case
     - Severity
     - Fix in the circuit or flow
     - Covered by
     - Passes today
   * - T0
     - A second trip does not restart the timer. A reference dip 34 us after a first one
       at tt left 2.0 us of reset after its return, because the arm was gated by por_n,
       which is already low during the pulse.
     - serious
     - A sentinel, a copy of the filter that the clamp never holds, trips on every dip that
       trips the filter. While it is tripped and the macro has been released once since
       the power-up, a follower refills C_BO, so the count restarts from the supply's
       return (note Brown-out timer that counts from the first trip only).
     - rows bo_retrip and bo_retrip_releases (every locked corner, ss_hot_bcs and
       ff_cold_wcs); fault restart_gated_by_por_n
     - yes; 30.7-38.5 us at the locked corners and 23.6-50.4 us at the crossings, no
       release inside the chain; the fault gives 7.8-9.5 us
   * - T0b
     - The arm, a 0.3/2 um follower, needs microseconds after a release, and the review
       measured runts for a dip 1 us after a release. The brown-out bench's fourth run did
       not reproduce that on the first timer's extraction (35.9 us at tt and 30.6 us at
       ff_hot, 3.3 V), so the row alone does not tell the two timers apart.
     - serious
     - The released-once flag is set within a few nanoseconds of a release, and a trip
       then restarts the count through the sentinel whatever tmr's level.
     - row bo_rearm
     - yes; 34.4-42.1 us, the first pulse's length to within 0.01 us
   * - T1
     - A 30 ns collapse to 0 V trips the filter through C0's junction discharge while detb
       hardly moves, so a restart taken from detb misses it.
     - serious
     - The sentinel's switch is a PMOS like the filter's, so its drain junction empties
       the sentinel's quarter-size capacitor into the NWell when vdd collapses, faster
       than C0. A 30 ns dip to 0 V left the sentinel at 0.7 V (schematic, tt).
     - the chain's third dip in bo_retrip
     - yes, as T0
   * - T2
     - One dip shape at 0.9 of the pulse cannot tell a working restart from broken ones.
     - serious
     - The brown-out bench's third run chains four dips: the reference dip, again P - 2 us
       after the first (while filt recharges), a 30 ns dip to 0 V and a 1 us dip to 1.0 V
       at 0.7 P spacing, and goes on 100 us past the last. Releases inside the chain are
       counted. Stand-in macros test the measures (tests/test_brownout_benches.py).
     - rows bo_retrip and bo_retrip_releases
     - yes, as T0
   * - T3
     - The model's restart is undefined and unchecked.
     - serious
     - The model keeps a released-once flag, clear at a power-up, and restarts its count
       on its own trips once released: the front end's reset, or a copy of the filter
       node that the clamp never holds falling through the Schmitt trigger's level. It
       holds tmr at the restart level until its sentinel has recovered. The model bench
       puts the model and the transistors through the brown-out bench's chain, and
       model/tb_regard.sv covers a second dip inside a pulse and collapse trips (note
       Model misses the timer's restart and the collapse).
     - row retrip_model_agreement
     - yes; the chain's last pulse within 0.1-5.3 % of the transistors' and the same
       count of releases (none) at every corner and supply
   * - T4
     - A power-up can arm a count that is already running, and a whole pulse can latch
       after the first release.
     - serious
     - The restart needs the released-once flag, which a power-up from 0 V finds at 0 V,
       and the sentinel recovers in about half the filter's time, so it has recovered
       before the first release. The model's block runs hold the flag at 0 V.
     - rows powerup_single_release (fast-ramp bench, 1 ns to 10 us rises) and
       powerup_single_release_function, and powerup_hold_max
     - yes; no fall after the first release on any rise, and power-up holds of
       0.76-2.19 us
   * - T5
     - CI is at its budget before the new rows.
     - serious
     - The model bench's new check depths at 1.4 V and 0 V are searched at the corner's own
       temperature by three halvings of 1.5 times either way of the model's prediction, the
       chain is one run from the operating point, and the trip ramps take 1000 steps. The
       block and search runs, which no supply moves but the shifter's, are made once a
       corner and shared by the corner's runs at other supplies.
     - the CI time in the README
     - yes; one .ci/run held to two cores took 27.7 minutes and 52 core-minutes, with the
       unit tests and the model's testbench side by side
   * - T6
     - Stopping the count during the dip adds a few microseconds, and the run-down mirror's
       mismatch is a few percent a sigma, so the long end of the window is tight.
     - minor
     - The count did lengthen, by about 6 us at tt. C_BO was cut to 13.4 um plates, and
       the run-down mirror was redrawn as four 1/15 um units for four times the gate area
       at the same ratio. make mismatch records 50 samples at both pairings, both
       supplies, the pairing's code and the next toward the longer pulse.
     - make mismatch record; row bo_pulse_mismatch
     - yes; 50 samples in each of eight sets lie within 26.39-58.91 us, the mean with 3
       sigma within 26.17-59.07 us (trim/mismatch.md), and five samples at ff_cold_wcs
       within 52.3-55.7 us in CI
   * - T7
     - A factor of 1.5 is out of reach for a dose that is linear in depth.
     - minor
     - The collapse is a term of its own: below about 1.2 V the detector does not trip,
       filt empties into the junctions while VDD is low, and a fast return lifts the
       Schmitt trigger's middle node, so the model raises the Schmitt trigger's falling
       level with a kick through three knots taken from search decks at the armed macro's
       knee and below it. The dose keeps only its knot at V_AST - 0.3 V.
       trip_agreement checks twice and half the transistors' boundary at V_AST - 0.3 V,
       1.4 V, the collapse's two depths and 0 V.
     - make glitch record; row trip_agreement at five depths
     - yes; the model's shortest tripping width is 0.70-1.19 times the transistors' at
       every depth and corner of make glitch (extracted), and trip_agreement finds no
       disagreement
