# REGARD

REGARD is a power-on and brown-out reset hard macro for a 3.3 V integrated inductive linear
encoder on IHP SG13G2, built from sg13_hv devices. It holds the chip in reset (por_n low)
while the supply is below V_TH,HIGH, trimmed at production to 2.60-2.95 V, and asserts reset
again when the supply falls through V_TH,LOW (2.00-2.45 V). An asymmetric RC filter between
the hysteretic detector and the Schmitt trigger charges slowly through a mirrored current and
discharges fast through a saturated NMOS, so a fast power-up gives a prolonged reset while a
slow fall still trips. The macro has no clock and no logic.

```
          trim3..0
             |
 vdd --+-> [regard_bias] --nbias--+-------------------+------------------+
       |      | sense             |                   |                  |
       +-> [regard_detector] --det--> [regard_hyst] --detb--> [regard_filter] --filt--> [regard_schmitt] --> por_n
                  ^ fb                     |                  (C0, cap_cmim)
                  +------------------------+  fb shorted to vss while detb is high
```

## 1 Results

The figures below come from `signoff run` on each configuration in signoff/, run by
`.ci/run` in a clean clone on 2026-12-25 (section 4). Every row of signoff/regard.toml runs
on the extracted layout (Magic's extraction of layout/regard.tcl, capacitance only), with
the trim codes found on it. Each figure is the range over the row's conditions at the corner
named. The corners are tt (3.3 V, 27 C), ss_cold (ss, wcs passives, -40 C) and ff_hot (ff,
bcs passives, 125 C), and every row runs at 3.3 and 3.6 V final supply where it names both.
The rows model_agreement, untrimmed_high and untrimmed_low come from the model bench, which
fits the real-number model to block runs on the same extraction and then compares it with
the transistors.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vth_high | V_TH,HIGH after trim, 100 us rise | 2.60-2.95 V | 2.788-2.794 V | 2.736-2.743 V | 2.755-2.760 V |
| vth_low | V_TH,LOW after trim, 100 us fall | 2.00-2.45 V | 2.248-2.250 V | 2.291-2.293 V | 2.079-2.081 V |
| hysteresis | V_TH,HIGH - V_TH,LOW after trim | >= 0.25 V | 0.538-0.546 V | 0.442-0.452 V | 0.673-0.681 V |
| hysteresis_mismatch | hysteresis, 20 fixed-seed samples, 3.3 and 3.6 V | >= 0.25 V | 0.529-0.551 V | - | - |
| fast_ramp_hold | reset held after VDD reaches 3.0 V, 1-100 ns rises | >= 500 ns | 1642-1779 ns | 1947-2081 ns | 1303-1394 ns |
| ripple_immunity | least por_n - VDD/2, 300 mVpp at 100 MHz, 150 mV above V_TH,LOW | >= 0 V | 1.126 V | 1.148 V | 1.042 V |
| quiescent_current | current into vdd, released, 3.3 V, 27 C | <= 20 uA | 6.25 uA | 5.66 uA | 7.23 uA |
| function_typical | checkpoints where por_n is wrong | 0 | 0 | - | - |
| function | checkpoints where por_n is wrong | 0 | 0 | 0 | 0 |
| trim_record | code found less code recorded | 0 | 0 | 0 | 0 |
| model_agreement | difference between model and transistors on V_TH,HIGH, 100 us rise, own code (model and extracted) | <= 30 mV | 10.3-10.6 mV | 3.6-3.7 mV | 17.1-17.5 mV |
| peak_current (stretch) | peak current, 100 us ramps | <= 150 uA | 67.5-68.0 uA | 59.3-59.9 uA | 67.8-68.1 uA |
| trim_code (stretch) | code found at 27 C | -6..5 | -1 | +1 | -1 |
| trim_before (reported) | V_TH,HIGH at code 0, 27 C, 3.3 V | - | 2.734 V | 2.803 V | 2.701 V |
| trim_after (stretch) | V_TH,HIGH at the code found, 27 C, 3.3 V | 2.60-2.95 V | 2.788 V | 2.751 V | 2.755 V |
| vth_high_10us (reported) | V_TH,HIGH after trim, 10 us rise | - | 3.300-3.421 V | 3.300-3.471 V | 3.242-3.290 V |
| vth_low_10us (reported) | V_TH,LOW after trim, 10 us fall | - | 2.020-2.043 V | 2.018-2.045 V | 1.852-1.873 V |
| untrimmed_high (stretch) | highest untrimmed V_TH,HIGH, -40 to 125 C (model) | <= 2.95 V | 2.728 V | 2.789 V | 2.703 V |
| untrimmed_low (stretch) | lowest untrimmed V_TH,HIGH, -40 to 125 C (model) | >= 2.60 V | 2.702 V | 2.760 V | 2.659 V |
| untrimmed_spread_v (goal) | untrimmed_high less untrimmed_low over the corners (model) | - | 0.130 V | | |

Two planted circuit faults are caught by fast_ramp_hold at all 24 of its points. In
wakeup_cap_left_out the Schmitt trigger's wake-up capacitor is left out of the schematic and
the layout script, and the hold falls to -67..0 ns. In filter_mirror_ratio the output device
of the filter's charge mirror is drawn at 0.5 um in place of 4 um, in the schematic and the
layout script alike, and the hold falls to 197-421 ns. That fault also moves the model, whose
charge current at 3.3 V grows from 1.20 uA to 14.0 uA and whose filter delay falls from
1.600 us to 0.135 us at tt (model bench on the faulty extraction, recorded in the fault's
patch). regard.toml ends in SIGNOFF PASS.

signoff/regard_layout.toml (kind analog) ends in SIGNOFF PASS: zero DRC errors in the kit's
deck, LVS matched, quiescent current 6.25 uA at tt on the extraction, and its planted
fault (the PMOS row's NWell tie ring left out) caught by LVS. The macro measures 70.3 by
133.3 um, 9,369 um^2 as signoff reports it, within the design target of 10,000 um^2.
`make rules` finds no LU.b or wide-metal spacing violation in the built GDS. The layout is
drawn in doc/layout.png.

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
point meets its window: V_TH,HIGH 2.681-2.794 V, V_TH,LOW 2.042-2.301 V, H 0.433-0.681 V.
The two pairings that the first circuit could not trim are corners of
signoff/regard_crossings.toml, which ends in SIGNOFF PASS: V_TH,HIGH at least 2.685 V,
V_TH,LOW at least 2.042 V, H at least 0.435 V over its four corners at 3.0 and 3.6 V, codes
that match the search, and por_n held 1.5-1.8 V above VDD/2 at full supply with detb at most
40 mV (rows released_hold and load_limit_detb). The specification's other crossings were run
once each outside CI, as doc/design_review.rst records.

trim/mismatch.md (make mismatch, extracted layout) gives, over 200 fixed-seed samples at tt
and code 0, a sigma of 5.1 mV on V_TH,HIGH, 3.8 mV on V_TH,LOW and 3.2 mV on H, and over 50
samples at ff_hot a fast-ramp hold of at least 1246 ns. The 15 steps cover the pairings'
663 mV spread and 4 sigma at every pairing.

### 1.2 Model

model/regard_model.sv is a timed real-number model of the macro for chip simulation in
Icarus Verilog, with ports vdd (real), trim[3:0], temperature (real) and por_n. Its 26
parameters are fitted at -40, 27 and 125 C from block runs that the model bench makes on
the netlist under test, never from the whole circuit's thresholds: the front end's trips
against code and its delay each way, the filter's charge and discharge currents and
capacitor, the Schmitt trigger's levels, filt's clamp above vdd (the drop at which the
junctions and the pull-up's channel carry 1 V/us out of the filter capacitor), the
brown-out timer (capacitance on tmr, tmr's level while released against vdd, the run-down
current against vdd over the timer's swing, and the tmr at which the clamp lets a charging
filt rise past VDD/2), and the dip response: the shortest dip with 5 ns edges that trips the
macro, its timer held idle, at V_AST - 0.3 V, 1.0 V and 0 V, found by halving the ratio
between a width that does not trip and one that does (7 halvings from 1 ns to 5 us). The
front end releases once vdd has stayed above V_REL for its delay, and asserts once the dose
of 1 / W(vdd) reaches 1 below V_AST, with W through those widths. The timer is armed only
by a release and keeps its charge while vdd is 0 V, so a power-up from 0 V finds it idle and
a short power cycle counts as a brown-out. model/tb_regard.sv checks the model over a
power-up with the timer idle, dips, a brown-out pulse from a 1.0 V dip, a collapse to 0 V, a
power-down and a 10 ns rise, and `make model-test` runs it in CI with the parameter files
of the three corners at codes -8, 0 and +7 and -40, 27 and 125 C.

The model bench also puts the model and the transistors through the reference dip (3.3 V to
1.8 V in 10 ns, 5 us held) and through six dips, at each depth one three times and one a
third as wide as the shortest tripping width. On the schematic at tt the reset after the
reference dip is 35.1 us in the model against 36.0 us in the transistors (2.6 %; 2.5 % at
3.6 V), both agree on all six dips, and V_TH,HIGH is 7.2 mV apart. The parameter files in
model/params/ were made on the schematic (each names its netlist) while the drawn macro
lacks the timer, and are to be made again on the extraction once it has it.

model/sweep.md (make sweep) runs the model from 1 ns to 100 ms rises and falls at every
corner and at codes -8, 0, +7 and the corner's own, beside transistor runs at tt, and
records the valid-output floor from transistor runs on 100 ms rises (0 V at tt and ss_cold,
0.351 V at ff_hot). On 100 us and 1 ms rises at tt the model's V_TH,HIGH and V_TH,LOW lie
within 11 mV of the transistors, and on 1-100 ns rises the model held the reset 0.33-0.36 us
longer than the transistors (2.07-2.11 us against 1.71-1.78 us) while its front end was a
first-order lag; with the release as a delay of the same block-run length, the schematic's
tt parameters give 1.64-1.65 us, 4-8 % short of those transistor figures, until the sweep
is run again. The datasheet gives the
tables and doc/thresholds_vs_ramp.png the plot.

Two design budgets of the architecture, which no row judges, are still missed: V_TH,LOW
moves -1.3 mV/K at tt from 27 to 125 C against +-1.0 mV/K, and H after trim spans
0.433-0.681 V over the nine pairings against about 0.40-0.65 V (crossings record, extracted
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
bench). `make test` runs the tests of the project's own measurement code (`pytest tests`),
the model's testbench (`make model-test`), builds the layout (`make layout`, Magic and the
kit's device generators into build/layout/regard.gds), checks it with layout/rules.py
(`make rules`), then runs `signoff run` on each configuration in signoff/ and prints
signoff/pending. `make trim` reruns the trim search once for each trimset that a corner of a
configuration in signoff/ names, and rewrites trim/codes.spice and trim/record.md, keeping
the codes of other trimsets. A trimset where no code brackets 2.78 V loses its code, and
every run that uses it then stops with an ngspice error. `make plots` redraws
doc/powerup_tt.png and doc/layout.png.

Four longer jobs run outside CI, each with up to six ngspice processes. `make crossings`
trims each of the nine pairings of transistor corner and resistor corner in
trim/pairings.toml at 27 C, runs the thresholds at -40, 27 and 125 C and 3.0 and 3.6 V with
each pairing's code, and writes trim/crossings.md; it exits non-zero when any point leaves
its window. `make mismatch` runs 200 fixed-seed samples of the untrimmed thresholds at tt
and 50 of the fast-ramp hold at ff_hot (trim/mismatch.toml), and writes trim/mismatch.md
with the trim reach that the samples and trim/crossings.md call for. `make model-params`
runs the model bench at each corner and 3.3 V and writes the parameter files of
model-test. `make sweep` runs model/sweep.toml and the model over every ramp, and writes
model/sweep.md and doc/thresholds_vs_ramp.png. On this machine they took about 2.5, 5, 4
and 6 minutes. `make glitch` finds the shortest dip of VDD that trips the transistors and
the model at each corner and depth, two simulations at a time, and writes model/glitch.md and
doc/glitch.png (`GLITCH_NETLIST=schematic` for the schematic).

## 3 Tools

The project needs these tools, which the machine provides:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, with the kit's PSP and r3_cmc OSDI models |
| IHP SG13G2 kit under $PDK_ROOT | sg13_hv MOS, rppd, rhigh and cap_cmim models, Magic set-up and device generators, KLayout layer map |
| Magic 8.3 | the layout script and, inside signoff, extraction and LVS with Netgen |
| KLayout's Python module (klayout.db) | layout/rules.py, the resistor layers of the built GDS, the layout plot |
| Icarus Verilog 13 (iverilog, vvp) | the real-number model, its testbench and the model bench |
| Python 3 (/usr/bin/python3) with pytest, and matplotlib outside CI | trim search, model fits, their tests, the plots |

signoff's last line for each of the three configurations was SIGNOFF PASS in the CI run of
section 4.

## 4 CI

.ci/run installs make and pytest from Debian's packages, checks that ngspice, signoff,
Magic, Icarus Verilog, KLayout's Python module and the kit are present, and runs
`make test`. A run of commit 11658c9 on 2026-12-25, in a clean clone with an empty HOME and
nothing beside it, took 441 s on an 8-core machine (49 minutes of one core) and exited 0. With no
lock beside the clone, signoff reports its lock check as not applicable, and `signoff lock`
in a working copy with the shared lock beside it gave LOCK PASS. A 2-core machine should
need about 30 minutes, which was not tried.

## 5 Files

| Folder | Content |
|---|---|
| ip/ | one hand-written SPICE file a block, and the top cell regard.spice |
| benches/ | plain ngspice decks, one a figure group, and the trim pin ties |
| trim/ | the trim search, the generated codes.spice and record of codes, the crossing and mismatch scripts with their configurations |
| signoff/ | configurations, the locked limits copy, pending |
| layout/ | the Magic Tcl script of the macro, the resistor-layer step and the rule script for LU.b and wide-metal spacing |
| model/ | the real-number model and its testbenches, the block runs and fits of the model bench, the parameter files of model-test, the ramp sweep and its record |
| tests/ | tests of the trim search, the crossing, mismatch and floor scripts, the model's fits and sweep and the rule script; cases/ holds their inputs, faults/ the planted faults |
| doc/ | design review, datasheet, failure notes, plots and their scripts |
