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

The figures below come from `signoff run signoff/regard.toml` on the schematic
(ip/regard.spice with estimated wire loads), as run by `.ci/run` in a clean clone on 2026-12-24. Each
figure is the worst over the rows' conditions at the corner named. The corners are tt
(3.3 V, 27 C), ss_cold (ss, wcs passives, -40 C) and ff_hot (ff, bcs passives, 125 C); every
row runs at 3.3 and 3.6 V final supply where it names both. No figure yet comes from an
extracted layout or from the model.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|
| vth_high | V_TH,HIGH after trim, 100 us rise | 2.60-2.95 V | 2.773-2.779 V | 2.751-2.758 V | 2.778-2.783 V | schematic |
| vth_low | V_TH,LOW after trim, 100 us fall | 2.00-2.45 V | 2.254-2.256 V | 2.321-2.322 V | 2.114-2.115 V | schematic |
| hysteresis | V_TH,HIGH - V_TH,LOW after trim | >= 0.25 V | 0.517 V | 0.429 V | 0.663 V | schematic |
| hysteresis_mismatch | hysteresis, 20 fixed-seed samples, 3.3 and 3.6 V | >= 0.25 V | 0.509 V | - | - | schematic |
| fast_ramp_hold | reset held after VDD reaches 3.0 V, 1-100 ns rises | >= 500 ns | 1550 ns | 1872 ns | 1292 ns | schematic |
| ripple_immunity | least por_n - VDD/2, 300 mVpp at 100 MHz, 150 mV above V_TH,LOW | >= 0 V | 1.129 V | 1.162 V | 1.059 V | schematic |
| quiescent_current | current into vdd, released, 3.3 V, 27 C | <= 20 uA | 6.30 uA | 5.66 uA | 7.22 uA | schematic |
| function_typical | checkpoints where por_n is wrong | 0 | 0 | - | - | schematic |
| function | checkpoints where por_n is wrong | 0 | 0 | 0 | 0 | schematic |
| trim_record | code found less code recorded | 0 | 0 | 0 | 0 | schematic |
| model_agreement | model against transistors on V_TH,HIGH | <= 30 mV | not built | not built | not built | - |
| peak_current (stretch) | peak current, 100 us ramps | <= 150 uA | 69.7 uA | 65.1 uA | 71.5 uA | schematic |
| trim_code (stretch) | code found at 27 C | -6..5 | -1 | +1 | -2 | schematic |
| trim_before (reported) | V_TH,HIGH at code 0, 27 C, 3.3 V | - | 2.735 V | 2.803 V | 2.703 V | schematic |
| trim_after (stretch) | V_TH,HIGH at the code found, 27 C, 3.3 V | 2.60-2.95 V | 2.773 V | 2.767 V | 2.778 V | schematic |
| vth_high_10us (reported) | V_TH,HIGH after trim, 10 us rise | - | 3.300-3.369 V | 3.300-3.458 V | 3.234-3.279 V | schematic |
| vth_low_10us (reported) | V_TH,LOW after trim, 10 us fall | - | 2.085-2.101 V | 2.111-2.132 V | 1.955-1.970 V | schematic |
| untrimmed_high, untrimmed_low (stretch) | untrimmed V_TH,HIGH over -40 to 125 C, model | 2.60-2.95 V | not built | not built | not built | - |

The project's own configuration signoff/regard_crossings.toml holds the supply at 3.6 V for
190 us after release at ff, -40 C with wcs resistors (rows released_hold and load_limit_detb),
with the code that the trim search finds at that pairing (trimset 8, row
trim_record_crossings). No code brackets 2.78 V there yet (untrimmed V_TH,HIGH 2.439 V, see
trim/record.md), so trim/codes.spice stops these runs and the three rows stand in
signoff/pending. With ff_hot's code, which no such die would get, por_n stayed 1.80 V above
VDD/2 and detb at 36 mV.

Rows that are not met yet, and every part of the specification that is not built yet
(the model, the layout and its configuration of kind analog, the planted faults), stand in
signoff/pending, which CI prints. The macro has no logic, so no logic fault exists.

## 2 Running it

On a fresh machine of this project's kind, from the repository's root:

```
bash .ci/run          # installs the packages, runs the tests and every sign-off configuration
make powerup          # main job: power-up, dips and power-down at tt (function bench)
```

`make test` runs the tests of the project's own measurement code (`pytest tests`), then
`signoff run` on each configuration in signoff/, then prints signoff/pending. `make trim`
reruns the trim search once for each trimset that a corner of a configuration in signoff/
names, and rewrites trim/codes.spice and trim/record.md, keeping the codes of other
trimsets. A trimset where no code brackets 2.78 V loses its code, and every run that uses it
then stops with an ngspice error. `make plots` redraws doc/powerup_tt.png.

Two longer jobs run outside CI, each with up to six ngspice processes. `make crossings`
trims each of the nine pairings of transistor corner and resistor corner in
trim/pairings.toml at 27 C, runs the thresholds at -40, 27 and 125 C and 3.0 and 3.6 V with
each pairing's code, and writes trim/crossings.md; it exits non-zero when any point leaves
its window. `make mismatch` runs 200 fixed-seed samples of the untrimmed thresholds at tt
and 50 of the fast-ramp hold at ff_hot (trim/mismatch.toml), and writes trim/mismatch.md
with the trim reach that the samples and trim/crossings.md call for. The last whole CI run on an 8-core machine took
the time stated in section 4.

## 3 Tools

The project needs these tools, which the machine provides:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, with the kit's PSP and r3_cmc OSDI models |
| IHP SG13G2 kit under $PDK_ROOT | sg13_hv MOS, rppd, rhigh, cap_cmim and cparasitic models |
| Python 3 (/usr/bin/python3) with pytest and matplotlib | trim search, its tests, the plot |

signoff today reports SIGNOFF OPEN for regard.toml because the model rows are open, so the
macro is not signed off.

## 4 CI

.ci/run installs make and pytest from Debian's packages, checks that ngspice, signoff and
the kit are present, and runs `make test`. The last run on a clean clone with an empty HOME
took 71 s on an 8-core machine, about 8 minutes of one core for the simulations. A 2-core machine was not tried; by that count it needs about 5 minutes.

## 5 Files

| Folder | Content |
|---|---|
| ip/ | one hand-written SPICE file a block, and the top cell regard.spice |
| benches/ | plain ngspice decks, one a figure group, and the trim pin ties |
| trim/ | the trim search, the generated codes.spice and record of codes, the crossing and mismatch scripts with their configurations |
| signoff/ | configurations, the locked limits copy, pending |
| layout/ | the rule script for LU.b and wide-metal spacing (`make rules`) |
| tests/ | tests of the trim search, the crossing and mismatch scripts and the rule script; cases/ holds their inputs |
| doc/ | design review, datasheet, failure notes, plot |
