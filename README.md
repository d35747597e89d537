# REGARD

REGARD is a power-on and brown-out reset hard macro for a 3.3 V integrated inductive linear
encoder on IHP SG13G2, built from sg13_hv devices. It holds the chip in reset (por_n low)
while the supply is below V_TH,HIGH, trimmed at production to 2.60-2.95 V, and asserts reset
again when the supply falls through V_TH,LOW (2.00-2.45 V). An asymmetric RC filter between
the hysteretic detector and the Schmitt trigger charges slowly through a mirrored current and
discharges fast through a saturated NMOS, so a fast power-up gives a prolonged reset while a
slow fall still trips. A brown-out timer, armed by the release and restarted by every later
trip, makes every reset after a release last 34.4-42.1 us at the locked corners and
27.2-54.1 us at the crossings with the extreme trim codes, counted from the last trip,
inside the project's window of 20-60 us. A level shifter gives the reset in the 1.2 V core
domain as por_n_lv and its complement por_lv, showing reset in every order of the two
supplies. The macro has no clock and no logic.

```
          trim3..0
             |
 vdd --+-> [regard_bias] --nbias--+-------------------+------------------+-------------------+
       |      | sense             |                   |                  |                   |
       +-> [regard_detector] --det--> [regard_hyst] --detb--> [regard_filter] --filt--> [regard_schmitt] --> por_n
                  ^ fb                     |                  (C0, cap_cmim)   ^ clamp            |
                  +------------------------+                                   |                  |
                    fb shorted to vss while detb is high              [regard_stretch] <----------+
                                                                      (C_BO, cap_cmim)            |
                                                                                                  |
 vdd_lv ----------------------------------------------------------> [regard_shifter] <------------+
                                                                          |  (sg13_hv input, sg13_lv outputs)
                                                                          +--> por_n_lv, por_lv
```

## 1 Results

The figures below come from `signoff run` on each configuration in signoff/, run by
`.ci/run` in a clean clone on 2026-12-25 (section 4). Every row of signoff/regard.toml runs
on the extracted layout (Magic's extraction of layout/regard.tcl, capacitance only), with
the trim codes found on it. Each figure is the range over the row's conditions at the corner
named. The corners are tt (3.3 V, 27 C), ss_cold (ss, wcs passives, -40 C) and ff_hot (ff,
bcs passives, 125 C), and every row runs at 3.3 and 3.6 V final supply where it names both.
The rows model_agreement, untrimmed_high, untrimmed_low, bo_model_agreement,
retrip_model_agreement and trip_agreement come from the model bench, which fits the real-number model to block runs on
the same extraction and then compares it with the transistors. Rows marked (own) are the
project's own design targets for the brown-out pulse and the 1.2 V output, beside the
locked rows of the specification. They are not locked.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vth_high | V_TH,HIGH after trim, 100 us rise | 2.60-2.95 V | 2.788-2.795 V | 2.736-2.744 V | 2.755-2.761 V |
| vth_low | V_TH,LOW after trim, 100 us fall | 2.00-2.45 V | 2.249-2.251 V | 2.292-2.294 V | 2.080-2.082 V |
| hysteresis | V_TH,HIGH - V_TH,LOW after trim | >= 0.25 V | 0.537-0.545 V | 0.442-0.452 V | 0.673-0.681 V |
| hysteresis_mismatch | hysteresis, 20 fixed-seed samples, 3.3 and 3.6 V | >= 0.25 V | 0.529-0.550 V | - | - |
| fast_ramp_hold | reset held after VDD reaches 3.0 V, 1-100 ns rises | >= 500 ns | 1752-1882 ns | 2045-2187 ns | 1369-1481 ns |
| ripple_immunity | least por_n - VDD/2, 300 mVpp at 100 MHz, 150 mV above V_TH,LOW | >= 0 V | 1.128-1.129 V | 1.149-1.150 V | 1.043-1.045 V |
| quiescent_current | current into vdd, released, 3.3 V, 27 C | <= 20 uA | 6.31 uA | 5.72 uA | 7.30 uA |
| function_typical | checkpoints where por_n is wrong | 0 | 0 | - | - |
| function | checkpoints where por_n is wrong | 0 | 0 | 0 | 0 |
| trim_record | code found less code recorded | 0 | 0 | 0 | 0 |
| model_agreement | difference between model and transistors on V_TH,HIGH, 100 us rise, own code (model and extracted) | <= 30 mV | 9.8-10.3 mV | 2.8-3.6 mV | 16.6-17.1 mV |
| bo_pulse (own) | reset after the reference dip: to 1.8 V in 10 ns, 5 us held, back in 10 ns | 20-60 us | 38.3-39.1 us | 40.8-42.1 us | 34.4-34.9 us |
| bo_sag (own) | the same with a sag to V_TH,LOW + 0.1 V for 5 us from 0.7 of the pulse | >= 20 us | 40.1-41.3 us | 42.6-44.2 us | 36.4-37.2 us |
| bo_retrip (own) | reset from the last dip's start of a chain: the reference dip, again at P - 2 us, 30 ns to 0 V and 1 us to 1.0 V at 0.7 P spacing | 20-60 us | 34.4-35.4 us | 37.1-38.5 us | 30.7-31.3 us |
| bo_retrip_releases (own) | releases inside that chain | 0 | 0 | 0 | 0 |
| bo_rearm (own) | reset from the start of a reference dip 1 us after a release | 20-60 us | 38.2-39.1 us | 40.8-42.1 us | 34.4-34.9 us |
| bo_runts (own) | grid dips that assert reset and release it within 20 us of the dip's start | 0 | 0 | 0 | 0 |
| powerup_hold_max (own) | reset held after VDD reaches 3.0 V, 1 ns-10 us rises | <= 5000 ns | 1115-1882 ns | 1234-2187 ns | 760-1481 ns |
| powerup_single_release (own) | falls of por_n after the first release, 1 ns-10 us rises, to 30 us | 0 | 0 | 0 | 0 |
| powerup_single_release_function (own) | the same on the function bench's 100 us rise, to its first dip | 0 | 0 | 0 | 0 |
| ls_function (own) | function bench's checkpoints where por_n_lv or por_lv is wrong | 0 | 0 | 0 | 0 |
| ls_delay (own) | por_n at VDD/2 to por_n_lv and por_lv at vdd_lv/2, early or late, the larger, release and assertion | <= 100 ns | 4.8-4.9 ns | 6.8-6.9 ns | 4.5 ns |
| ls_sequence (own) | checkpoints with a wrong core output over four supply sequences | 0 | 0 | 0 | 0 |
| ls_current (own) | static current into vdd_lv, reset and released, the larger in size | <= 100 nA | 0.09 nA | 0.08 nA | 14.4 nA |
| lv_stress (own) | largest voltage across an sg13_lv device, shifter bench | <= 1.40 V | 1.260-1.267 V | 1.208-1.211 V | 1.354-1.359 V |
| bo_model_agreement (own) | difference between model and transistors on the reference dip's reset, over the transistors' (model and extracted) | <= 10 % | 1.8 % | 3.3 % | 1.6-1.7 % |
| retrip_model_agreement (own) | the same on the chain's last pulse, 100 % a release on one side only (model and extracted) | <= 10 % | 0.1-0.3 % | 4.9-5.3 % | 0.2-0.5 % |
| trip_agreement (own) | dips where model and transistors disagree on trip, 10 dips at five depths (model and extracted) | 0 | 0 | 0 | 0 |
| peak_current (stretch) | peak current, 100 us ramps | <= 150 uA | 107.5-108.2 uA | 104.3-105.3 uA | 103.4-104.0 uA |
| glitch_area (own, stretch) | largest area below V_TH,LOW of a grid dip that leaves por_n high | aim 100 nV s | 127.9-128.5 nV s | 90.3 nV s | 110.2-110.7 nV s |
| trim_code (stretch) | code found at 27 C | -6..5 | -1 | +1 | -1 |
| trim_before (reported) | V_TH,HIGH at code 0, 27 C, 3.3 V | - | 2.735 V | 2.804 V | 2.701 V |
| trim_after (stretch) | V_TH,HIGH at the code found, 27 C, 3.3 V | 2.60-2.95 V | 2.788 V | 2.752 V | 2.755 V |
| vth_high_10us (reported) | V_TH,HIGH after trim, 10 us rise | - | 3.300-3.431 V | 3.300-3.486 V | 3.251-3.299 V |
| vth_low_10us (reported) | V_TH,LOW after trim, 10 us fall | - | 2.020-2.042 V | 2.016-2.044 V | 1.850-1.872 V |
| untrimmed_high (stretch) | highest untrimmed V_TH,HIGH, -40 to 125 C (model) | <= 2.95 V | 2.728 V | 2.790 V | 2.704 V |
| untrimmed_low (stretch) | lowest untrimmed V_TH,HIGH, -40 to 125 C (model) | >= 2.60 V | 2.703 V | 2.761 V | 2.660 V |
| untrimmed_spread_v (goal) | untrimmed_high less untrimmed_low over the locked corners (model) | - | 0.130 V | | |

The untrimmed spread of 0.130 V in the last row is the model's spread over the three locked
corners only. Over the nine pairings of transistor corner and resistor corner the
transistors' untrimmed release spans 663 mV (trim/crossings.md), above the stretch row's
350 mV; the trim code takes it up at every pairing (section 1.1).

Five planted circuit faults are caught. In wakeup_cap_left_out the Schmitt trigger's
wake-up capacitor is left out of the schematic and the layout script, and fast_ramp_hold
falls to -63.4 ns at worst, outside the limit at 22 of its 24 points. In
filter_mirror_ratio the output device of the filter's charge mirror is drawn at 0.5 um in
place of 4 um, in the schematic and the layout script alike, and the hold falls to
230-477 ns at all 24 points. That fault also moves the model: on the faulty extraction the
model bench at tt fits a charge current of 14.0 uA at 3.3 V in place of 1.20 uA, and the
model's filter delay falls from 1.639 us to 0.132 us (recorded in the fault's patch). In
bo_cap_quarter every plate of the timer's C_BO is drawn at half its side, in the schematic
and the layout script alike, and bo_pulse falls to 13.8-16.1 us at all six points. In
restart_gated_by_por_n the restart's enable takes por_n in place of the released-once
flag, in the schematic and the layout script alike, so no trip inside a pulse restarts the
count, and bo_retrip falls to 7.8-9.5 us at all six points. In shifter_output_on_vdd the
PMOS of the por_lv output inverter takes its source from vdd in place of vdd_lv, in the
schematic and the layout script alike, and lv_stress rises to 2.24-2.32 V at all six
points. regard.toml ends in SIGNOFF PASS.

signoff/regard_layout.toml (kind analog) ends in SIGNOFF PASS: zero DRC errors in the kit's
deck, LVS matched, the LEF abstract that make layout writes passed by signoff's lef check
(size, ten pins, all metal under a PIN or OBS), quiescent current 6.31 uA at tt on the
extraction, and its planted fault (the PMOS row's NWell tie ring left out) caught by LVS.
The macro measures 70.0 by 142.555 um with its lower left corner at 0, 0, 9,979 um^2 as
signoff reports it with the restarting timer drawn, against the target of 11,000 um^2 that
the later blocks carry and the aim of 10,000 um^2 (9,369 um^2 before the timer, 10,141 um^2
before the level shifter and 10,308 um^2 before the restart). `make rules` finds no LU.b
or wide-metal spacing violation in the built GDS. The layout is drawn in doc/layout.png,
and doc/failure_timer_layout.rst records the first cut of the restarting timer's layout.

The macro has no feedback amplifier and no self-biased block. The bias is fed from vdd
through the rppd string and has one operating point, and the detector and the Schmitt
trigger are regenerative by design, so no stability or start-up row applies. The rows
function, function_typical and fast_ramp_hold show the power-up instead. The macro has no
logic, so no logic fault exists.

### 1.1 Crossings and mismatch

trim/crossings.md (make crossings, extracted layout) trims each of the nine pairings of
transistor corner (tt, ss, ff) and resistor corner (typ, wcs, bcs) at 27 C and runs the
thresholds at -40, 27 and 125 C and 3.0 and 3.6 V at that code. Every pairing brackets
2.78 V, with codes from -7 (ff, wcs) to +6 (ss, bcs) and steps of 46.8-60.1 mV, and every
point meets its window: V_TH,HIGH 2.681-2.795 V, V_TH,LOW 2.043-2.302 V, H 0.432-0.681 V.
The two pairings that the first circuit could not trim are corners of
signoff/regard_crossings.toml, which ends in SIGNOFF PASS: V_TH,HIGH at least 2.685 V,
V_TH,LOW at least 2.043 V, H at least 0.435 V over its four corners at 3.0 and 3.6 V, codes
that match the search, and por_n held 1.5-1.8 V above VDD/2 at full supply with detb at most
40 mV (rows released_hold and load_limit_detb). At the two pairings with the extreme codes
the reset after the reference dip is 27.2-27.8 us at ss_hot_bcs (code +6) and 53.0-54.1 us
at ff_cold_wcs (code -7), after the chain of dips 23.6-24.3 us and 49.2-50.4 us with no
release inside the chain, and five fixed-seed mismatch samples at ff_cold_wcs give
52.3-55.7 us (rows bo_pulse_crossings, bo_retrip_crossings, bo_retrip_releases_crossings
and bo_pulse_mismatch), inside the project's 20-60 us. The specification's other crossings
were run once each outside CI, as doc/design_review.rst records.

trim/mismatch.md (make mismatch, extracted layout) gives, over 200 fixed-seed samples at tt
and code 0, a sigma of 5.2 mV on V_TH,HIGH, 4.2 mV on V_TH,LOW and 3.2 mV on H, and over 50
samples at ff_hot a fast-ramp hold of at least 1313 ns. The 15 steps cover the pairings'
663 mV spread and 4 sigma at every pairing. It also samples the reset after the reference
dip 50 times in each of eight sets, at ss_hot_bcs and ff_cold_wcs, 3.3 and 3.6 V, the
pairing's code and the next code toward the longer pulse: every sample lies within
26.39-58.91 us and every mean with 3 sigma either side within 26.17-59.07 us, the long end
at ff_cold_wcs, 3.6 V and code -8 (sigma 1.23 us). `make mismatch` exits non-zero when a
sample or a mean with 3 sigma leaves 20-60 us.

### 1.2 Model

model/regard_model.sv is a timed real-number model of the macro for chip simulation in
Icarus Verilog, with ports vdd (real), trim[3:0], temperature (real), vdd_lv (real),
por_n, por_n_lv and por_lv. Its 41 parameters are fitted at -40, 27 and 125 C from block
runs that the model bench makes on the extraction at the corner under test, never from the
whole circuit's thresholds: the front end's trips against code and its delay each way, the
filter's charge and discharge currents and capacitor, the Schmitt trigger's levels, filt's
clamp above vdd (an exponential junction with its series resistance, from a DC sweep of
filt above vdd), the brown-out timer (capacitance on tmr, tmr's level while released and
while the restart follower holds it, the run-down current against vdd, the tmr at which
the clamp lets a charging filt rise past VDD/2, and the sentinel's recovery), and the dip
response from three search decks that bisect in ngspice from the operating point: the
shortest dip with 5 ns edges that trips the macro with its timer idle at V_AST - 0.3 V,
the collapse's knee and shortest tripping dips 0.2 V and 0.7 V below it with the timer
armed, and the depths at which the Schmitt trigger alone is reset by a return of 5 ns and
of 10 ns. The front end releases once vdd has stayed above V_REL for its delay, and asserts
once the dose of 1 / W(vdd) reaches 1 below V_AST, with W set so that the dip at V_AST -
0.3 V, edges included, gives a dose of 1. Deeper dips trip by the collapse, a term of its
own: filt empties into the junctions while vdd is low, and a fast return of vdd raises the
Schmitt trigger's falling level (doc/failure_model_collapse.rst). The timer is armed only by
a release and keeps its charge while vdd is 0 V, so a power-up from 0 V finds it idle and a
short power cycle counts as a brown-out; every trip once released restarts its count from
the restart follower's level when the sentinel has recovered. The core outputs follow por_n
with the shifter's release and assertion delays from one block run (por_n switched through
filt with vdd_lv at the corner's level, then vdd run down), show reset while vdd is below
the level found in that run, and are unknown while vdd_lv is below 0.6 V.
model/tb_regard.sv checks the model over a power-up with the timer idle and one release,
dips, a brown-out pulse from a 1.0 V dip, a collapse to 0 V, a second dip inside a pulse,
a 30 ns collapse to 0 V from a release and inside a pulse, a 1 ns one that must not trip, a
power-down, a 10 ns rise, and the core outputs with either supply first, vdd_lv lost for
1 us and vdd at 0 V with vdd_lv up, failing on any unknown core output while vdd_lv is
valid, and `make model-test` runs it in CI with the parameter files of the three corners
at codes -8, 0 and +7 and -40, 27 and 125 C (27 runs). Seven planted model bugs in
tests/faults/model_*.patch each make it fail.

The model bench also puts the model and the transistors through the reference dip, the
brown-out bench's chain of dips (row retrip_model_agreement) and ten dips, at five depths
one twice and one half as wide as the transistors' shortest tripping width (row
trip_agreement). In the CI run the model's reset after the reference dip lies within
1.6-3.3 % of the transistors', its reset after the chain's last dip within 0.1-5.3 %, with
no release inside the chain on either side, and the two agree on trip or no trip at all ten
dips at every corner and supply. make glitch (model/glitch.md, extracted) finds the model's
shortest tripping dip 0.70-1.19 times the transistors' at every depth from V_TH,LOW - 0.1 V
to 0 V at tt, ss_cold and ff_hot, where the model before the collapse term was off by up to
6.3 times near 0.7 V.

model/sweep.md (make sweep) runs the model from 1 ns to 100 ms rises and falls at every
corner and at codes -8, 0, +7 and the corner's own, beside transistor runs at tt, and
records the valid-output floor from transistor runs on 100 ms rises with vdd_lv up (0.197 V
at tt, 0.235 V at ss_cold, 0.351 V at ff_hot). On 100 us and 1 ms rises at tt the model's
V_TH,HIGH and V_TH,LOW lie within 10 mV of the transistors, and on 1-100 ns rises the
model's reset lies within 1.4 % of the transistors' (1.853-1.862 us against 1.828-1.882
us), where its former first-order front end held it 19 % longer. The datasheet gives the tables and
doc/thresholds_vs_ramp.png the plot.

### 1.3 Brown-out pulse

regard_stretch (ip/regard_stretch.spice) holds filt discharged after any trip that
follows a release, and every trip restarts it. Its node tmr, on C_BO (1.15 pF of cap_cmim
in four plates), is lifted by an NMOS follower gated by por_n while released and runs down
through a mirror of nbias once reset is asserted; a clamp gated by tmr and by the inverted
por_n holds filt low until tmr has fallen to about an NMOS threshold. A sentinel, a copy of
the filter with half its charge current on a quarter of C0 that the clamp never holds, is
emptied by every dip that trips the filter: by detb through its discharge device, and by a
collapse of vdd to 0 V through its switch's drain junction while detb hardly moves. While
it is below about 0.55 VDD, and once a flag set by the first release after a power-up is
high, a restart follower refills tmr from vdd, so the count starts again from the supply's
return. tmr and the flag touch only NMOS terminals, gates and capacitor plates, so they
keep their charge while vdd is at 0 V: a collapse of 2 us to 1 ms gives a whole pulse from
the supply's return at 27 and 125 C (retention bench, outside CI), and a power cycle
shorter than the pulse stays in reset throughout. A power-up from 0 V finds the flag and tmr at 0 V, so
every power-up behaves as before and gives one release (rows powerup_single_release and
powerup_single_release_function).

The brownout bench gives the reset after the reference dip (to 1.8 V in 10 ns, held 5 us),
with a sag to V_TH,LOW + 0.1 V from 0.7 of that pulse on (which only lengthens it), after a
chain of four dips that each trip a released macro (the reference dip, the same again
P - 2 us after the first while filt recharges, a 30 ns dip to 0 V and a 1 us dip to 1.0 V,
each 0.7 P after the one before), counting releases inside the chain, and after a
reference dip 1 us after a release. The runts bench puts 21 dips of 10 ns to 10 us to
V_TH,LOW - 0.3 V, 1.0 V and 0 V into one run and finds each either clear or followed by a
whole pulse. `make glitch` records the shortest tripping dip against depth at each corner,
on the transistors and the model (model/glitch.md, doc/glitch.png): 0.78-1.11 us from
V_TH,LOW - 0.1 V to about 1.4 V, 0.21-0.36 us near 1.0 V and 6-8 ns to 0 V. The largest
area below V_TH,LOW of a dip that the record shows clear is 0.76 uV s at tt (930 ns to
1.43 V), 0.82 uV s at ss_cold (987 ns to 1.46 V) and 0.66 uV s at ff_hot (876 ns to 1.32 V),
computed from the record's longest clear widths with their 5 ns edges, against the 90-128
nV s of the runts grid's row glitch_area. make mismatch samples the pulse at the two
pairings with the extreme run-down (trim/mismatch.md, section 1.1). The datasheet's section
9 gives the pulse against dip depth and length, the restart, the glitch curve, the sag case,
the retention and the power cycles.

### 1.4 1.2 V output

regard_shifter (ip/regard_shifter.spice) gives por_n in the vdd_lv domain. Its sg13_hv
input stage on vdd_lv pulls its inner node down only while por_n and vdd are both high, so
with vdd absent the core outputs show reset whatever por_n floats at. Three sg13_lv
inverters in an NWell of their own on vdd_lv drive por_n_lv and por_lv. The shifter bench
(benches/shifter.sp) runs three transients: vdd_lv then vdd on 100 us rises with a 100 us
fall, vdd then vdd_lv in 1 us with vdd_lv lost for 1 us while released, and vdd at 0 V with
the shifter started released by initial conditions. It prints the delays, the vdd_lv
current, the checkpoints where a core output is wrong and the largest voltage across an
sg13_lv device, and the function bench checks both core outputs at its six checkpoints. Its
measures are tested on stand-in macros with known delays, currents and faults
(tests/test_shifter_bench.py). The datasheet's section 10 gives the figures and the
outputs in each supply sequence, and section 13 the LEF's pins.

With vdd_lv up and vdd at 0 V, the input PMOS's gate couples 20-30 mV onto the undriven
por_n, which then sits above VDD/2 until VDD reaches about 0.2 V. The valid-output floor is
therefore 0.197 V at tt, 0.235 V at ss_cold (0 V before the shifter) and 0.351 V at ff_hot,
from the floor bench with the harness's vdd_lv up from the start (make sweep on the
restarting timer's extraction). The thresholds bench takes
V_TH,LOW from the rise's end on, as the crossing back after the release. The design
failures met on the way are in doc/failure_shifter_overshoot.rst,
doc/failure_shifter_layout.rst and doc/failure_core_supply_floor.rst.

Two design budgets of the architecture, which no row judges, are still missed: V_TH,LOW
moves -1.3 mV/K at tt from 27 to 125 C against +-1.0 mV/K, and H after trim spans
0.432-0.681 V over the nine pairings against about 0.40-0.65 V (crossings record, extracted
layout). doc/failure_hysteresis_temperature.rst records three designs within the
specification's blocks that miss them, and a fourth that meets both on the schematic with a
ladder of mixed rhigh and rppd, which the specification's block list does not provide for.
Both stand in signoff/pending, which CI prints, as unmet with these best figures.

## 2 Set-up and running

On a fresh machine of this project's kind, from the repository's root, two commands set the
project up and run all that CI runs, the first adding the plotting package that only the
make targets outside CI need:

```
apt-get install -y make python3 python3-pytest python3-matplotlib
bash .ci/run          # installs the packages, runs the tests and every sign-off configuration
```

`make powerup` then runs the main job, the power-up, dips and power-down at tt (function
bench). `make test` runs the tests of the project's own measurement code (`pytest tests`)
and the model's testbench (`make model-test`) side by side, builds the layout (`make layout`, Magic and the
kit's device generators into build/layout/regard.gds, with the LEF abstract
build/layout/regard.lef), checks it with layout/rules.py
(`make rules`), then runs `signoff run` on each configuration in signoff/ and prints
signoff/pending. The model bench keeps the block runs that only the corner and netlist
decide in build/model/shared, so that a corner's runs at other supplies read them in place
of running them again; the key covers the netlist, the header without its supply and the
bench's own sources. `make trim` reruns the trim search once for each trimset that a corner of a
configuration in signoff/ names, and rewrites trim/codes.spice and trim/record.md, keeping
the codes of other trimsets. A trimset where no code brackets 2.78 V loses its code, and
every run that uses it then stops with an ngspice error. `make plots` redraws
doc/powerup_tt.png and doc/layout.png.

Six longer jobs run outside CI, each with up to six ngspice processes. `make crossings`
trims each of the nine pairings of transistor corner and resistor corner in
trim/pairings.toml at 27 C, runs the thresholds at -40, 27 and 125 C and 3.0 and 3.6 V with
each pairing's code, and writes trim/crossings.md; it exits non-zero when any point leaves
its window. `make mismatch` runs 200 fixed-seed samples of the untrimmed thresholds at tt,
50 of the fast-ramp hold at ff_hot and 50 of the brown-out pulse at each of eight sets
(ss_hot_bcs and ff_cold_wcs, 3.3 and 3.6 V, the pairing's code and the next lower one) from
trim/mismatch.toml, and writes trim/mismatch.md with the trim reach that the samples and
trim/crossings.md call for. It exits non-zero when a pulse sample, or a set's mean with
3 sigma either side, leaves 20-60 us. `MISMATCH_FLAGS="--schematic --samples 5"` makes a
trial on the schematic, reported in build/mismatch.md. `make model-params`
runs the model bench at each corner and 3.3 V and writes the parameter files of
model-test. `make sweep` runs model/sweep.toml and the model over every ramp, and writes
model/sweep.md and doc/thresholds_vs_ramp.png. `make glitch` finds the shortest dip of VDD
that trips the transistors and the model at each corner and depth, two simulations at a
time, and writes model/glitch.md and doc/glitch.png (`GLITCH_NETLIST=schematic` for the
schematic). On this machine the last runs took about 2, 16 (with four processes),
6, 5 and 8 minutes. `signoff sim benches/retention.toml retention --corner tt` (and `--at
temp=125`, or `--corner ff_hot`) gives the brown-out pulse after collapses of vdd to 0 V of
2 us, 10 us, 100 us and 1 ms and the restart flag's droop meanwhile, about 3 minutes a
corner.

## 3 Tools

The project needs these tools, which the machine provides:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, with the kit's PSP and r3_cmc OSDI models |
| IHP SG13G2 kit under $PDK_ROOT | sg13_hv and sg13_lv MOS, rppd, rhigh and cap_cmim models, Magic set-up and device generators, KLayout layer map |
| Magic 8.3 | the layout script and its LEF abstract, and, inside signoff, extraction and LVS with Netgen |
| KLayout's Python module (klayout.db) | layout/rules.py, the resistor layers of the built GDS, the layout plot |
| Icarus Verilog 13 (iverilog, vvp) | the real-number model, its testbench and the model bench |
| Python 3 (/usr/bin/python3) with pytest, and matplotlib outside CI | trim search, model fits, their tests, the plots |

signoff's last line for each of the three configurations was SIGNOFF PASS in the CI run of
section 4.

## 4 CI

.ci/run installs make and pytest from Debian's packages, checks that ngspice, signoff,
Magic, Icarus Verilog, KLayout's Python module and the kit are present, and runs
`make test`. A run of commit 2e192f0 on 2026-12-25, in a clean clone with an empty HOME and
nothing beside it, held to two cores by the CPU affinity of its own processes (`taskset -c
0,1`), exited 0 in 1659 s (27.7 minutes) with the other six cores idle. It used 3146 s of
processor time (52 core-minutes). The unit tests (602, 105 s) and the model's testbench
(27 runs) ran side by side. In regard.toml the spec check took 1066 s and the faults
254 s, in regard_crossings.toml the spec check 149 s, and regard_layout.toml took about
30 s in all. The table gives each bench's runs in that run and their summed time from each
run's first file to its last (the model bench runs two ngspice processes at a time).

| Configuration | Bench | Runs | Summed time (s) |
|---|---|---|---|
| regard.toml | model | 9 | 846 |
| regard.toml | ripple | 6 | 362 |
| regard.toml | thresholds | 52 | 291 |
| regard.toml | runts | 6 | 179 |
| regard.toml | brownout | 6 | 139 |
| regard.toml | function | 6 | 88 |
| regard.toml | fastramp | 36 | 80 |
| regard.toml | shifter | 6 | 71 |
| regard.toml | trim | 3 | 53 |
| regard.toml | quiescent | 3 | 18 |
| regard_crossings.toml | brownout | 14 | 155 |
| regard_crossings.toml | trim | 4 | 77 |
| regard_crossings.toml | thresholds | 8 | 41 |
| regard_crossings.toml | supplyhold | 4 | 22 |

The restart added two runs to the brownout bench, the chain's rows at the crossings, five
mismatch samples in CI and a fifth circuit fault. To stay within the budget, the model
bench makes the block and search runs that no supply moves once a corner and shares them
with the corner's runs at other supplies (the shifter's block run alone follows the
supply), its trip ramps take 1000 steps, its new check dips are found at the corner's own
temperature by three halvings from the model's prediction, and the unit tests and the
model's testbench run side by side. A run of commit 268b49b, with the same sign-off code,
exited 0 in 689 s on eight cores with 3126 s of processor time, and every signoff value of
the two-core run equals that run's. A first two-core run of that commit, with the unit tests
and the testbench one after the other and the records of section 1.1 being remade on the
other six cores, took 1856 s. Commit b4bd683, which after 2e192f0 changes only a comment of
the timer, documents and a fault patch's text, exited 0 in 714 s on eight cores with 3632 s
of processor time, every signoff value again equal; processor time on eight cores at once
has varied by this much between runs on this machine. With no lock beside the clone, signoff reports its lock check
as not applicable, and `signoff lock` in a working copy with the shared lock beside it gave
LOCK PASS.

## 5 Files

| Folder | Content |
|---|---|
| ip/ | one hand-written SPICE file a block, and the top cell regard.spice |
| benches/ | plain ngspice decks, one a figure group, the harness with both supplies and the loads, the trim pin ties, and the retention bench's configuration for use outside CI |
| trim/ | the trim search, the generated codes.spice and record of codes, the crossing and mismatch scripts with their configurations |
| signoff/ | configurations, the locked limits copy, pending |
| layout/ | the Magic Tcl script of the macro, the resistor-layer step and the rule script for LU.b and wide-metal spacing |
| model/ | the real-number model and its testbenches, the block runs and fits of the model bench, the parameter files of model-test, the ramp sweep and the glitch search with their records |
| tests/ | tests of the trim search, the crossing, mismatch and floor scripts, the model's fits, sweep and glitch search, the measures of the brownout, runts and shifter benches, and the rule script; cases/ holds their inputs, faults/ the planted faults |
| doc/ | design review, datasheet, failure notes, plots and their scripts |
