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
Every MOS device is sg13_hv. colza_ea and colza_fda are drawn in KLayout,
and every row simulates them extracted.

## Block diagram

```
  vref ──►┌────────────┐  gate   ┌──────────────┐ drain
  en ────►│  colza_ea  │────────►│  colza_pass  │──────┐
          │ OTA, bias, │◄── fb ──│ PMOS, Cc,    │◄─────┤ vout
          │ soft-start │         │ rhigh divider│      ├─────────────► domain (200 pF)
          └─────┬──────┘         └──────▲───────┘      │
                │ ibias                 │ gate          │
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
| colza_pass | cells/colza_pass.sp | vin vss vout drain gate fb |
| colza_test | cells/colza_test.sp | vin vss vdig vout vref thr_lo thr_hi test_en check fire0 fire1 fire2 fire3 fire4 clear uv_flag ov_flag fired |
| colza_ldo | cells/colza_ldo.sp | vin vss vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired |
| colza_seq | rtl/colza_seq.sv | clk rst_n start uv_flag ov_flag fired, test_en check clear fire[4:0] done pass |

colza_ldo only wires the four analog cells. en_hv is the enable shifted
up to vin inside colza_ea, which the detector's clamp takes directly. The pass drain and the
detector's injection output have ports of their own, joined to vout in
colza_ldo, so that the loop bench can open the loop between the drivers
and the sensing side. The loop bench also opens it at fb, between the
divider and the error amplifier. fire0 to fire4 each switch one fifth of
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
soft-start, and the detector is armed once the soft-start has passed the
reference.

## Results

The datasheet, doc/datasheet.rst, gives the pins, the operating
conditions, the electrical characteristics with typical and worst
figures, the curves, the detector loop's small-signal analysis, the
model's agreement and the test mode.

Each figure is the worst over every corner and condition that its row
names, simulated in ngspice 45. The extracted column comes from `signoff
run signoff/colza_rail.toml`, as `.ci/run` calls it, with colza_ea and
colza_fda extracted from their layouts and colza_pass and colza_test as
schematic. The schematic column comes from `signoff sim --schematic
signoff/colza_rail.toml` on the same benches at the three corners. The
corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.6 V, -40 C, wcs
passives, vdig 1.08 V) and fast_hot (ff, 2.0 V, 85 C, bcs passives, vdig
1.32 V). Rows with mismatch use 10 fixed-seed samples a temperature at
slow_cold and 1.6 V (accuracy 50); doc/mismatch.rst records 50 a
temperature.

| Row | Limit | Schematic | Extracted | Where (extracted) | Bench |
|---|---|---|---|---|---|
| undershoot_typical | at most 200 mV | 130.5 mV | 134.6 mV | typical | step |
| undershoot | at most 200 mV | 159.3 mV | 164.1 mV | slow_cold, 85 C | step |
| overshoot | at most 200 mV | 152.4 mV | 158.4 mV | slow_cold, 85 C | step |
| phase_margin (0, 1, 20 mA, both breaks) | at least 45 deg | 60.3 deg | 59.6 deg | slow_cold, 0 mA, 27 C | loop |
| startup_time | at most 20 us | 13.3 us | 15.0 us | slow_cold, 1.6 V | startup |
| startup_peak | at most 1.32 V | 1.199 V | 1.199 V | fast_hot, 2.0 V | startup |
| accuracy (50 samples) | at most 3% | 0.82% | 0.95% | slow_cold, 85 C | accuracy |
| psrr | at least 40 dB | 42.7 dB | 42.8 dB | slow_cold, 85 C | psrr |
| quiescent | at most 80 uA | 40.3 uA | 40.3 uA | typical | iq |
| test_mode | pass | not run | pass | every corner, 1.6 and 2.0 V | testmode, sequencer in d_cosim |
| logic_reset | no unknown output | | 0 | Icarus, RTL | logic |
| model_agreement | at most 20% | | 4.5% | fast_hot (model 139.8 mV, transistors 133.8 mV) | model |
| logic_bench | no failure | | 0 of 10 cases | Verilator, RTL around the model | logic |
| flow_violations | 0 | | 0 | routed colza_seq | flow |
| setup_slack, hold_slack | at least 0 ns | | 77.76 ns, 0.098 ns | slow and fast cell corners, 5% derate | flow |
| undershoot_stretch (goal) | at most 120 mV | 159.3 mV, missed | 164.1 mV, missed | slow_cold, 85 C | step |
| quiescent_stretch (goal) | at most 40 uA | 40.3 uA, missed | 40.3 uA, missed | typical | iq |

The project's own rows, worst figures in the same runs:

| Row | Limit | Schematic | Extracted | Bench |
|---|---|---|---|---|
| ring_apply, ring_release | at most 0.23 | 0.019, 0.096 | 0.103, 0.091 | step |
| settle_apply, settle_release | at most 3 us | 0.87, 1.30 us | 0.74, 1.53 us | step |
| detector_rest | at most 1 uA | 0.0015 uA | 0.0016 uA | step |
| disable_gate | at most 0.1 V | 0.002 V | 0.041 V | disable |
| undershoot_mismatch, overshoot_mismatch | at most 200 mV | 164.9, 155.3 mV | 169.8, 161.0 mV | step |
| ring_apply_mismatch, ring_release_mismatch | at most 0.23 | 0.0003, 0.136 | 0.064, 0.121 | step |
| settle_apply_mismatch, settle_release_mismatch | at most 3 us | 1.07, 1.26 us | 1.01, 1.32 us | step |
| detector_rest_mismatch | at most 1 uA | 0.0001 uA | 0.0002 uA | step |
| phase_margin_mismatch (0 mA) | at least 45 deg | 58.9 deg | 59.1 deg | loop |
| ea_dc_gain | at least 46 dB | 60.1 dB | 60.1 dB | ea_gain |
| test_sink_current (and mismatch) | 20 to 25 mA | same | 20.46 to 24.47 mA (20.21) | testcell |
| test_sink_rise, test_sink_fall (and mismatch) | 400 to 500 ns | same | 421.7 to 447.4 ns | testcell |
| test_self_check, flags, fired (and mismatch) | 1 | same | 1 | testcell |
| test_off_current | at most 0.5 uA | same | 0.020 uA | testcell |
| sequencer_cases | no failure | | 0 | sequencer bench, Verilator |
| model_undershoot | at most 200 mV | | 139.8 mV (model) | model |

colza_test has no layout, so its rows are the same in both columns. Each
block extracted alone (signoff/colza_ea.toml and signoff/colza_fda.toml,
every other block as schematic) gives a worst undershoot of 159.0 mV for
colza_ea and 164.1 mV for colza_fda, both at slow_cold and 85 C; each
passes DRC and LVS. Their areas are 12,730 um2 and 11,188 um2, so the two
drawn blocks already take 1.2 times the plan's 0.02 mm2 for the whole
regulator.

The planted faults are caught: removing the detector's gate pull-down
(fda_gate_path_cut) raises undershoot_typical to 611.8 mV, cutting the
error amplifier's bias resistor (ea_bias_cut) leaves psrr with no figure,
the same cut raises the real-number model's own undershoot to 210 to
227 mV over the three corners against model_undershoot
(fda_gate_path_cut_model), cutting the
comparator bias (comparator_bias_cut) fails test_self_check, crossing
the input pair's gates in the layout (ea_layout_pair_gates_crossed)
fails LVS, and loading pass before the hold in the sequencer
(seq_pass_before_hold) fails the logic bench. The step at 85 C at each corner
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
| make mismatch | the step, loop, test-cell and accuracy benches at slow_cold with 50 samples a temperature (doc/mismatch.rst) |
| make crossings | each block's shortest bench at the crossings of the ranges (design notes) |
| make supply-edges | the supply step with 100 ns edges at the three corners (design notes) |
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
| cells/ | the five SPICE subcircuits, and the script that typed out the test cell's repeated groups |
| benches/ | ngspice decks, one a row group, and their shared sources |
| layout/ | the KLayout scripts of colza_ea and colza_fda, the rule script and the layout plot |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model of the regulator, its block decks, the fitting code and the model bench |
| flow/ | the stock OpenROAD flow's configuration, constraints and script for colza_seq |
| tb/ | the sequencer's self-checking benches (around a stand-in test cell and around the model) and its reset test |
| scripts/ | the loop-gain and step measurements and the step plot |
| signoff/ | the configurations, the locked limits, the pending list, and sweeps/ for the runs outside CI |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | the datasheet, the review table, the design notes, the mismatch record and the plots |
