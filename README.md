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
on an overshoot and inject into the output. A test cell with a slewed
load sink, two window comparators and their flag latches lets the
sequencer colza_seq check the step on the tester and return one pass/fail
bit. Every MOS device is sg13_hv.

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
| colza_ea | cells/colza_ea.sp | vin vss en vref fb gate ibias |
| colza_fda | cells/colza_fda.sp | vin vss vout inject gate ibias |
| colza_pass | cells/colza_pass.sp | vin vss vout drain gate fb |
| colza_test | cells/colza_test.sp | vin vss vdig vout vref thr_lo thr_hi test_en check fire clear uv_flag ov_flag fired |
| colza_ldo | cells/colza_ldo.sp | vin vss vout vref en vdig test_en check fire clear thr_lo thr_hi uv_flag ov_flag fired |
| colza_seq | rtl/colza_seq.sv | clk rst_n start uv_flag ov_flag fired, test_en check clear fire done pass |

colza_ldo only wires the four analog cells. The pass drain and the
detector's injection output have ports of their own, joined to vout in
colza_ldo, so that the loop bench can open the loop between the drivers
and the sensing side.

## Results

Every figure below comes from the schematic (no layout is drawn yet),
simulated in ngspice 45 by `signoff run signoff/colza_rail.toml` as
`.ci/run` calls it. The last column names the bench that made the figure. The corners are typical (tt, 1.8 V,
27 C), slow_cold (ss, 1.6 V, -40 C, wcs passives, vdig 1.08 V) and
fast_hot (ff, 2.0 V, 85 C, bcs passives, vdig 1.32 V). Worst is the worst
value over every corner and condition the row names.

| Row | Limit | Worst figure | Where | From | Run |
|---|---|---|---|---|---|
| undershoot_typical | at most 200 mV | 153.6 mV | typical | schematic | step |
| undershoot | at most 200 mV | 182.2 mV | slow_cold, 85 C | schematic | step |
| overshoot | at most 200 mV | 109.9 mV | slow_cold, 85 C | schematic | step |
| phase_margin (0, 1, 20 mA) | at least 45 deg | 62.8 deg | slow_cold, 0 mA, 27 C | schematic | loop |
| startup_time | at most 20 us | 13.3 us | slow_cold, 1.6 V | schematic | startup |
| startup_peak | at most 1.32 V | 1.199 V | every corner | schematic | startup |
| accuracy (50 samples) | at most 3% | 0.91% | slow_cold, 85 C, sample 33 | schematic | accuracy |
| psrr | at least 40 dB | 42.7 dB | slow_cold, 85 C | schematic | psrr |
| quiescent | at most 80 uA | 39.2 uA | typical | schematic | iq |
| test_mode | pass | pass | every corner, 1.6 and 2.0 V | schematic with the sequencer in d_cosim | testmode |
| logic_reset | no unknown output | 0 | Icarus | RTL | logic |
| model_agreement | at most 20% | not built | | | pending |
| logic_bench | no failure | not built | | | pending |
| flow_violations, setup_slack, hold_slack | 0, 0 ns, 0 ns | not built | | | pending |
| undershoot_stretch (goal) | at most 120 mV | 182.2 mV, missed | slow_cold, 85 C | schematic | step |
| quiescent_stretch (goal) | at most 40 uA | 39.2 uA | typical | schematic | iq |

The project adds rows of its own for the blocks. The error amplifier's DC
gain is at least 60.1 dB (budget 46 dB, ea_gain). The test cell's sink
delivers 20.2 to 24.7 mA (20 to 25 mA) with rises of 457.6 to 462.1 ns and
falls of 445.5 to 450.6 ns (400 to 500 ns), its self-check, both flags and
fired work at every corner, and it draws at most 0.012 uA with test_en low
(testcell). The sequencer bench's ten cases all pass (sequencer).

Removing the detector's gate pull-down (the planted fault
fda_gate_path_cut) raises the typical undershoot from 153.6 mV to
522.8 mV. The step at typical is plotted in doc/step_typical.png, made by
`make plot` from the step bench's own waveform file.

![load step at typical](doc/step_typical.png)

## Use

Two commands set up and run the main job and the tests on a fresh
machine of the project's kind:

```
make step     # installs the Python packages, runs the load step at typical and prints undershoot_mv and overshoot_mv
make test     # unit tests of the loop-gain script, the sequencer benches, the d_cosim order check and the test-mode stand-in
```

`make sim BENCH=loop CORNER=slow_cold` runs any bench at one corner, and
`make signoff` runs the whole sign-off. `.ci/run` installs what it uses,
builds the d_cosim library, runs `make test`, runs `signoff run` on every
configuration in signoff/ and prints signoff/pending.

## Sign-off

The project needs the `signoff` command, which judges what the project
builds: it supplies the kit's models and corners, runs the benches and
holds each figure to the locked limits in signoff/colza_rail.limits.toml.
Only a last line of SIGNOFF PASS is signed off. While rows or parts stand
in signoff/pending, a run that fails only there ends in SIGNOFF OPEN,
which is not a sign-off.

The machine must also provide ngspice 45 with the IHP SG13G2 kit under
$PDK_ROOT, Verilator 5 (with ngspice's vlnggen), Icarus Verilog, Yosys and
Python 3 with NumPy and pytest.

## Repository

| Folder | Contents |
|---|---|
| cells/ | the five SPICE subcircuits |
| benches/ | ngspice decks, one a row group, and their shared sources |
| rtl/ | the sequencer and its d_cosim wrapper |
| tb/ | the sequencer's self-checking bench and reset test |
| scripts/ | the loop-gain measurement |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | the review table and the design notes |
