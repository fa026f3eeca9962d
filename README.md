# colza-rail

colza-rail is an output-capacitorless low-dropout regulator on IHP SG13G2.
It makes 1.2 V for the analog and synthesizer domain of a transceiver from
a 1.6 to 2.0 V input, from -40 to 85 C, with the domain's own 200 pF of
cap_cmim as its only output capacitance. A symmetrical current-mirror OTA
drives the gate of a PMOS pass device directly, and a Miller capacitor
from the output to the gate sets the dominant pole. A fast detector
amplifier (FDA) carries the 0.1 to 20 mA load step: coupling capacitors
sense the output, exponential detectors turn a dip or a rise into
current, and current mirrors pull the pass gate down on a dip, push it up
on an overshoot and inject into the output. The dip detector runs from a
local rail held from vss, so that a step of the input is not read as a
dip of the output. A test cell with a load sink
in five segments, which the sequencer switches 100 ns apart on the 10 MHz
clock, two window comparators and their flag latches lets the sequencer
colza_seq check the step on the tester and return one pass/fail bit.
A 4-bit code in colza_trim moves the output in steps of about 0.55%, so
that the tester can trim out the reference's error and the regulator's
own before it runs the test. Every MOS device is sg13_hv. colza_ea and colza_fda are drawn in KLayout,
and every row simulates them extracted.

## Block diagram

```
  vref ──►┌────────────┐  gate   ┌──────────────┐ drain
  en ────►│  colza_ea  │────────►│  colza_pass  │──────┐
          │ OTA, bias, │         │ PMOS, Cc     │      │ vout
          │ soft-start │         └──────▲───────┘      ├─────────────► domain (200 pF)
          └──▲──┬──────┘                │ gate          │
          fb │  │ ibias                 │               │
  trim0-3 ┌──┴──┼──────┐                │               │
  range ─►│ colza_trim │◄───────────────┼───────────────┤
          │ divider,   │                │               │
          │ taps, tree │                │               │
          └─────┼──────┘                │               │
          ┌─────▼──────┐  pull down/up  │               │
          │ colza_fda  │────────────────┘               │
          │ Cf, Cr,    │◄──────── sense ───────────────┤
          │ detectors  │───────── inject ─────────────►┤
          └────────────┘                                │
  test_en check fire clear ──►┌────────────┐◄──────────┘
  thr_lo thr_hi ─────────────►│ colza_test │──► uv_flag ov_flag fired ──► colza_seq ──► pass
                              └────────────┘
```

| Cell | File | Ports |
|---|---|---|
| colza_ea | cells/colza_ea.sp | vin vss en vref fb gate ibias en_hv |
| colza_fda | cells/colza_fda.sp | vin vss vout inject gate ibias en_hv |
| colza_pass | cells/colza_pass.sp | vin vss vout drain gate |
| colza_trim | cells/colza_trim.sp | vin vss vdig vout fb trim0 trim1 trim2 trim3 range range_hv |
| colza_test | cells/colza_test.sp | vin vss vdig vout vref thr_lo thr_hi test_en check fire0 fire1 fire2 fire3 fire4 clear uv_flag ov_flag fired |
| colza_ldo | cells/colza_ldo.sp | vin vss vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired trim0 trim1 trim2 trim3 range |
| colza_seq | rtl/colza_seq.sv | clk rst_n start uv_flag ov_flag fired, test_en check clear fire[4:0] done pass |

colza_ldo only wires the five analog cells. en_hv is the enable shifted
up to vin inside colza_ea, which the detector's clamp takes directly. The pass drain and the
detector's injection output have ports of their own, joined to vout in
colza_ldo, so that the loop bench can open the loop between the drivers
and the sensing side. The loop bench also opens it at fb, between the
trim's switch tree and the error amplifier. fire0 to fire4 each switch one fifth of
the test sink. The sequencer raises fire[k] k clock periods after fire[0]
and drops it k periods after fire[0] falls, so both edges of the sink
take about 430 to 450 ns whatever the corner. The fire shifters and the
five sink segments of cells/colza_test.sp repeat one group each and were
typed out by cells/colza_test_segments.py, which a unit test keeps in
step with the cell. Every other line of the cells is hand-written.

## Enable and disable

With en low the bias is off, the gate sits at vin, the soft-start
capacitors are discharged and the detector bias node is emptied. The dip
detector's rail empties with the bias, its mirror is clamped from en_hv
at once, and the overshoot detector is clamped, so neither can hold the
gate down while the output falls. While the bias is absent the dip
detector's sensing node is lifted towards vin, so that the rail's return
after the soft-start finds the detector off. A 300 ns low pulse on en
under 20 mA lets the output collapse and restarts it through the
soft-start without overshoot (rows en_glitch_peak and en_glitch_settle
of the disable bench). Under a 20 mA load the gate is within 0.1 V of vin 1 us after en
falls at every corner and at -40 and 85 C (disable bench, row
disable_gate). With en high from power-up the output rises with the
soft-start.

The load-step rows hold with the edge 50 us after en rises, not 20 us
after it. The error amplifier gives the detector its bias once
soft_late, on twice the soft-start capacitor, passes vref (about 27 us
after en at slow_cold on the schematic), and sp and sn then take
microseconds more to reach their baselines. The specification's step 20
us after en, from a start-up at 0.1 mA, dips up to 700.8 mV, and the
release 20 us after a start-up under 20 mA rises up to 713.2 mV, both at
slow_cold and 85 C; only fast_hot at 85 C meets 200 mV then (rows
undershoot_after_enable and overshoot_after_enable of the enable_step
bench, in signoff/pending). With the edge 50 us after en the worst
figures are 160.6 mV of undershoot and 154.7 mV of overshoot, both at
slow_cold, 85 C and 1.6 V. Both sets come from `make enable-delay`
(`ENABLE_DELAY=20u` and `50u`), every corner at 1.6 and 2.0 V and -40
and 85 C, colza_ea and colza_fda extracted; no delay between 20 and 50
us was run.

## Output trim

colza_trim holds the feedback divider, 48.6 kOhm of rhigh from vout to
vss. Its middle is a string of 16 equal segments of 134 ohm, about 0.55%
of a half, and a tree of nMOS switches, one level a trim bit, joins one
tap to fb. Code 8 is the middle tap and gives 1.2 V. Each code step moves
the output by 0.52 to 0.60%, code 0 sits 4.1 to 4.4% below code 8 and
code 15 3.9 to 4.2% above it, at every corner (trim bench, last
`.ci/run`). The switches carry only
the error amplifier's gate current, and their gates swing to vin, so the
tree adds no error. The bits are level-shifted from vdig to vin by
static shifters that draw nothing at rest. The tester sets the code
that brings vout nearest 1.2 V at 27 C under 20 mA, which also removes the
reference's error, and then runs the test mode on the trimmed output.

| Pin | Domain | Function |
|---|---|---|
| trim0 to trim3 | vdig | trim code, trim0 the least significant, 8 (trim3 high) nominal |
| range | vdig | load range, held low: range 0 is the specified regulator |

range is shifted to vin as range_hv inside colza_trim, and nothing else
takes it yet. Every bench ties range low and, except the trim benches,
sets code 8.

## Results

The datasheet, doc/datasheet.rst, gives the pins, the operating
conditions, the electrical characteristics with typical and worst
figures, the curves, the detector loop's small-signal analysis, the
model's agreement and the test mode.

Each figure is the worst over every corner and condition that its row
names, simulated in ngspice 45. The extracted column comes from `signoff
run signoff/colza_rail.toml`, as `.ci/run` calls it, with colza_ea and
colza_fda extracted from their layouts and colza_pass, colza_trim and
colza_test as schematic. The schematic column comes from `signoff sim --schematic
signoff/colza_rail.toml` on the same benches at the three corners. The
corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.6 V, -40 C, wcs
passives, vdig 1.08 V) and fast_hot (ff, 2.0 V, 85 C, bcs passives, vdig
1.32 V). Rows with mismatch use 10 fixed-seed samples a temperature at
slow_cold and 1.6 V (accuracy 50, test mode 5, trim 5 samples, the trim
bench setting its own temperatures); doc/mismatch.rst records 50.

| Row | Limit | Schematic | Extracted | Where (extracted) | Bench |
|---|---|---|---|---|---|
| undershoot_typical | at most 200 mV | 117.9 mV | 129.3 mV | typical | step |
| undershoot | at most 200 mV | 145.2 mV | 158.7 mV | slow_cold, 85 C | step |
| overshoot | at most 200 mV | 138.5 mV | 146.1 mV | slow_cold, 85 C | step |
| phase_margin (0, 1, 20 mA, both breaks) | at least 45 deg | 63.4 deg | 62.8 deg | slow_cold, 0 mA, 85 C | loop |
| startup_time | at most 20 us | 13.4 us | 15.1 us | slow_cold, 1.6 V | startup |
| startup_peak | at most 1.32 V | 1.200 V | 1.201 V | fast_hot, 2.0 V | startup |
| accuracy (50 samples) | at most 3% | not run | 0.76% | slow_cold, 85 C | accuracy |
| psrr | at least 40 dB | 42.5 dB | 42.7 dB | slow_cold, 85 C | psrr |
| quiescent | at most 80 uA | 50.3 uA | 50.3 uA | typical | iq |
| test_mode | pass | pass | pass | every corner, 1.6 and 2.0 V | testmode, sequencer in d_cosim |
| logic_reset | no unknown output | | 0 | Icarus, RTL | logic |
| model_agreement | at most 20% | | 7.3% | fast_hot (model 153.0 mV, transistors 142.5 mV), code 8 | model |
| logic_bench | no failure | | 0 of 11 cases | Verilator, RTL around the model, every part trimmed first | logic |
| flow_violations | 0 | | 0 | routed colza_seq | flow |
| setup_slack, hold_slack | at least 0 ns | | 77.76 ns, 0.098 ns | slow and fast cell corners, 5% derate | flow |
| undershoot_stretch (goal) | at most 120 mV | 145.2 mV, missed | 158.7 mV, missed | slow_cold, 85 C | step |
| quiescent_stretch (goal) | at most 40 uA | 50.3 uA, missed | 50.3 uA, missed | typical | iq |

The project's own rows, worst figures in the same runs:

| Row | Limit | Schematic | Extracted | Bench |
|---|---|---|---|---|
| ring_apply, ring_release | at most 0.23 | 0.052, 0.046 | 0.203, 0.056 | step |
| settle_apply, settle_release | at most 3 us | 1.31, 0.58 us | 1.21, 0.60 us | step |
| detector_rest | at most 1 uA | 0.068 uA | 0.068 uA | step |
| disable_gate | at most 0.1 V | 0.0002 V | 0.0002 V | disable |
| en_glitch_peak | at most 1.32 V | 1.201 V | 1.201 V | disable |
| en_glitch_settle | at most 20 us | 17.4 us | 19.4 us | disable |
| undershoot_after_enable, overshoot_after_enable (edge 20 us after en) | at most 200 mV | not run | 700.8, 713.2 mV, missed (pending) | enable_step |
| line_up, line_down | at most 150 mV | 55.1, 64.1 mV | 65.8, 69.0 mV | line |
| line_settle | at most 5 us | 1.85 us | 1.93 us | line |
| psrr_floor (10 Hz to 100 kHz) | at least 0 dB | 3.2 dB | 3.1 dB | psrr_floor |
| psrr_floor_high (100 kHz to 100 MHz) | at least -0.7 dB | -0.76 dB, missed | -0.97 dB, missed (pending) | psrr_floor |
| zero_undershoot, zero_overshoot | at most 200 mV | 173.4, 155.3 mV | 187.4, 163.1 mV | step_zero |
| zero_settle | at most 3 us | 2.09 us | 2.12 us | step_zero |
| test_severity_under, test_severity_over | at least 1.0 | 1.032, 1.125 | 1.028, 1.167 | severity |
| undershoot_mismatch, overshoot_mismatch | at most 200 mV | not run | 162.8, 148.4 mV | step |
| ring_apply_mismatch, ring_release_mismatch | at most 0.23 | not run | 0.130, 0.080 | step |
| settle_apply_mismatch, settle_release_mismatch | at most 3 us | not run | 1.50, 0.61 us | step |
| detector_rest_mismatch | at most 1 uA | not run | 0.049 uA | step |
| phase_margin_mismatch (0 mA) | at least 45 deg | not run | 61.6 deg | loop |
| test_mode_mismatch | pass | not run | pass, 5 samples a temperature | testmode |
| trim_step (and mismatch) | 0.25 to 0.75% | 0.518 to 0.595% | 0.518 to 0.595% (0.516 to 0.584%, 5 samples) | trim |
| trim_range (code 0), trim_range_high (code 15), and mismatch | at least 4.0%, 3.5% | 4.12%, 3.91% | 4.12%, 3.91% (4.16%, 3.95%, 5 samples) | trim |
| trimmed_accuracy (and mismatch) | at most 0.5% | 0.26% | 0.26% (0.27%, 5 samples) | trim |
| trim_change | at most 6 mV | 0.51 mV | 0.51 mV | trim_change |
| trim_change_step | 3 to 9 mV | 6.22 to 6.78 mV | 6.22 to 6.78 mV | trim_change |
| ea_dc_gain | at least 46 dB | 60.1 dB | 60.1 dB | ea_gain |
| test_sink_current (and mismatch) | 20 to 25 mA | same | 20.46 to 24.47 mA (20.24) | testcell |
| test_sink_rise, test_sink_fall (and mismatch) | 400 to 500 ns | same | 412.9 to 465.4 ns | testcell |
| test_self_check, flags, fired (and mismatch) | 1 | same | 1 | testcell |
| test_off_current | at most 0.5 uA | same | 0.021 uA | testcell |
| sequencer_cases | no failure | | 0 | sequencer bench, Verilator |
| model_undershoot | at most 200 mV | | 153.0 mV (model) | model |

The extracted column comes from the last `.ci/run`. The schematic column
comes from one `signoff sim --schematic` of every bench at the three
corners with no mismatch samples, so "not run" marks the mismatch rows.

colza_trim and colza_test have no layout, so their rows are nearly or
exactly the same in both columns. Each
block extracted alone (signoff/colza_ea.toml and signoff/colza_fda.toml,
every other block as schematic) gives a worst undershoot of 144.9 mV for
colza_ea and 158.7 mV for colza_fda, both at slow_cold and 85 C, within
the plan's 185 mV budget; each passes DRC and LVS. Their areas are
12,730 um2 and 10,911 um2, so the two drawn blocks already take 1.2
times the plan's 0.02 mm2 for the whole regulator, and colza_fda's three
MIM capacitors alone take 8,660 um2.

The supply step with 100 ns edges, run once outside CI on the schematic
(`make supply-edges`, recorded in the design notes), gives up to
171.1 mV on the rising edge at slow_cold, 1 mA, 85 C; no row sets those
edges.

The planted faults are caught: removing the detector's gate pull-down
(fda_gate_path_cut) raises undershoot_typical to about 609 mV, cutting
the gate pull-down to a tenth of its width (fda_gate_pull_tenth) makes
test_mode read fail at fast_hot (that part dips 215.3 mV on the
specification's step at typical and 85 C on the schematic), cutting the
error amplifier's bias resistor (ea_bias_cut) leaves psrr with no figure,
the gate-path cut raises the real-number model's own undershoot to 210
to 227 mV over the three corners against model_undershoot
(fda_gate_path_cut_model), cutting the
comparator bias (comparator_bias_cut) fails test_self_check, crossing
the input pair's gates in the layout (ea_layout_pair_gates_crossed)
fails LVS, and loading pass before the hold in the sequencer
(seq_pass_before_hold) fails the logic bench. Swapping trim0 and trim1
in colza_trim's switch tree (trim_bits_swapped) fails trim_step, with
steps from -0.59 to +1.19% over the three corners. The step at 85 C at each corner
is plotted in doc/step_corners.png (`make plot`, extracted), and the
layouts in doc/colza_ea_layout.png and doc/colza_fda_layout.png (`make
layout-plots`).

![load step at 85 C](doc/step_corners.png)

## Use

Two commands set up and run the main job and the tests on a fresh
machine of the project's kind:

```
make step     # installs the Python packages, draws colza_ea and colza_fda, runs the load step at typical
make test     # unit tests of the measurement scripts and the rule script, the sequencer benches, the d_cosim order check and the test-mode stand-in
```

| Target | What it does |
|---|---|
| make sim BENCH=loop CORNER=slow_cold | any bench at one corner |
| make gds | writes build/gds/colza_ea.gds and colza_fda.gds from layout/ |
| make rules | LU.b and the wide-metal spacing on every drawn GDS (layout/rules.py) |
| make signoff | the whole sign-off of colza_rail.toml |
| make plot | doc/step_corners.png, the step at 85 C at each corner |
| make layout-plots | doc/colza_ea_layout.png and doc/colza_fda_layout.png |
| make mismatch | the step, loop, test-cell, test-mode, accuracy and trim benches at slow_cold with 50 samples a temperature (doc/mismatch.rst) |
| make trim-mismatch | the trim bench alone on 50 samples, with a progress line a sample (doc/mismatch.rst) |
| make crossings | each block's shortest bench at the crossings of the ranges (design notes) |
| make supply-edges | the supply step with 100 ns edges at the three corners (design notes) |
| make enable-delay | the enable_step bench with the load's edge ENABLE_DELAY after en (default 50u), every corner, 1.6 and 2.0 V, -40 and 85 C (Enable and disable) |
| make fda-values | the detector loop's device values during the dip, on the schematic (design notes) |
| make detector-loop | the detector loop's small-signal analysis from those values, against the step's ring ratio (datasheet) |
| make datasheet-plots | doc/loop_gain.png, doc/psrr.png and doc/startup.png |
| make flow | colza_seq through the stock OpenROAD flow (flow/run.sh), output in build/flow |
| make logic-model-bench | the sequencer's self-checking bench around the real-number model |

`.ci/run` installs what it uses, builds the d_cosim library and the
drawn blocks, runs the rule script and `make test`, runs `signoff run` on
every configuration in signoff/ and prints signoff/pending. mismatch,
crossings, supply-edges, fda-values, detector-loop and datasheet-plots are longer
sweeps that CI does not run. The flow and the two logic benches run in
CI as the flow and logic benches of colza_rail.toml.

## Sign-off

The project needs the `signoff` command, which judges what the project
builds: it supplies the kit's models and corners, runs the benches and
holds each figure to the locked limits in signoff/*.limits.toml. Only a
last line of SIGNOFF PASS is signed off. While rows or parts stand in
signoff/pending, a run that fails only there ends in SIGNOFF OPEN, which
is not a sign-off.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/colza_rail.toml | models | every row of the specification and the project's own rows, with colza_ea and colza_fda extracted |
| signoff/colza_ea.toml | analog | DRC, LVS and extraction of colza_ea, and the undershoot with it extracted alone |
| signoff/colza_fda.toml | analog | DRC, LVS and extraction of colza_fda, and the undershoot with it extracted alone |

The machine must also provide ngspice 45 with the IHP SG13G2 kit under
$PDK_ROOT, Verilator 5 (with ngspice's vlnggen), Icarus Verilog, Yosys,
KLayout, Magic, Netgen and Python 3. The Python packages are in
requirements.txt.

## Repository

| Folder | Contents |
|---|---|
| cells/ | the six SPICE subcircuits, and the script that typed out the test cell's repeated groups |
| benches/ | ngspice decks, one a row group, and their shared sources |
| layout/ | the KLayout scripts of colza_ea and colza_fda, the rule script and the layout plot |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model of the regulator, its block decks, the fitting code and the model bench |
| flow/ | the stock OpenROAD flow's configuration, constraints and script for colza_seq |
| tb/ | the sequencer's self-checking benches (around a stand-in test cell and around the model) and its reset test |
| scripts/ | the trim search, the loop-gain, step, line, glitch and trim-change measurements, the detector-loop analysis and the plots |
| signoff/ | the configurations, the locked limits, the pending list, and sweeps/ for the runs outside CI |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | the datasheet, the review table, the design notes, the mismatch record and the plots |
