Design review
=============

The plan was reviewed before design work by reviewers who read only the
specification, the plan and the kit's files, and who worked failing cases
by hand. A second reading of the plan added cases S1 to S4, and a review
of the first cut's netlists and waveforms added F1 to F10. The table
keeps each finding with its fix and the test or run that covers it now.
A row is open where its test does not run yet or its figure is not met,
and signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 14 9 30 27 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1 light-load loop
     - serious
     - With 10 uA of minimum pass current the 0 mA output pole sits at
       140 to 200 kHz, so Cc grows past its area and 1 kHz rejection falls
       below 40 dB at ss, 85 C. An FDA rest current into vout makes it
       worse.
     - 48 kOhm rhigh divider (25 uA), OTA branches near 1 uA, Cc of 10 pF,
       detector outputs held off at rest by offset sinks (class B).
     - phase_margin at 0, 1 and 20 mA and -40, 27, 85 C (loop bench,
       Tian's probe between the drivers and the sensing side), psrr at
       -40, 27, 85 C, quiescent.
   * - R2 step charge
     - serious
     - The 500 ns ramp draws 5 nC and 200 pF holds 30 pC at 150 mV.
       Injection into vout alone and a class-A OTA give about 0.4 V.
     - Detector mirror pulls the pass gate down (x10 of the excess over a
       3 uA offset), class-AB slew boost in the OTA, injection into vout
       kept.
     - undershoot_typical, undershoot, overshoot; planted fault
       fda_gate_path_cut must fail undershoot_typical.
   * - R3 start-up slew
     - serious
     - Cc swings about 2.4 V during start-up, which a class-A OTA takes
       17 to 31 us to slew, and the reverse path pushes the gate back up.
     - Proportional slew boost with no rest current, soft-start of about
       9 us, detector bias withheld until the soft-start has passed the
       reference, and the overshoot detector clamped off while unbiased.
     - startup_time and startup_peak at 1.6 and 2.0 V at every corner.
   * - R4 test fails open
     - serious
     - pass = not (uv or ov) reads pass with a dead comparator, a sink
       that never fires or a stalled sequence.
     - nMOS comparator pairs, check swaps the inputs so both flags must
       set, clear must reset both, fired latch, pass a register reset to 0
       and loaded only with done.
     - test_mode at 1.6 and 2.0 V at every corner; sequencer_cases; the
       test cell's own rows; planted fault comparator_bias_cut must fail
       test_self_check, the short bench of the self-check.
   * - R5 level shifters
     - moderate
     - vdig at 1.08 V with vin at 2.0 V at ss, -40 C is never paired, so
       en or fire may never flip.
     - Ratioed shifters sized for that case.
     - startup and test_mode at 1.6 and 2.0 V at every corner, which reach
       slow at 2.0 V with vdig 1.08 V and fast at 1.6 V.
   * - R6 dead circuit reads good
     - moderate
     - With the bias at zero current the psrr deck reads about 160 dB.
     - Every deck prints its figure only when the detector bias node
       shows current and vout is within 3% of 1.2 V (10% in the accuracy
       deck) before the stimulus.
     - The check is in every deck. The planted fault ea_bias_cut opens the
       error amplifier's bias resistor and must make psrr print nothing.
   * - R7 step as specified
     - moderate
     - A sink of 20 to 25 mA with 400 to 600 ns edges can apply an easier
       step than the rows name.
     - Rows use a bench step of 0.1 to 20 mA with 500 ns edges. The
       test-mode deck judges the sink (20 to 25 mA, 400 to 500 ns) before
       it prints pass.
     - step bench; test_mode.
   * - R8 slow and hot
     - moderate
     - The 0 mA output pole is lowest at ss, 85 C, where no row ran.
     - phase_margin at -40, 27, 85 C and the step at -40 and 85 C at every
       corner.
     - phase_margin, undershoot, overshoot.
   * - R9 divider matching
     - minor
     - rhigh mismatch is 5% over the square root of the area in um2, so
       0.5 um halves give 38 mV at 3 sigma.
     - Each half is 4 um by 70 um (280 um2).
     - accuracy, 50 samples at slow_cold, -40 and 85 C.
   * - S1 self-check on stale flags
     - serious
     - Flags that power up set pass the self-check with a dead
       comparator, and a later clear then leaves nothing to catch.
     - The sequencer pulses clear and requires both flags and fired at 0
       before it raises check.
     - sequencer_cases, whose cases include both flags set at power-up
       with either comparator stuck inactive, which must return fail.
   * - S2 extracted core unseen
     - serious
     - The step and model rows judge schematics, so layout capacitance on
       the detector and mirror nodes can move a 185 mV undershoot past
       200 mV with every row met.
     - colza_ea and colza_fda are drawn, and every row of colza_rail.toml
       simulates both extracted. colza_ea.toml and colza_fda.toml hold
       the undershoot of each block extracted alone, with DRC and LVS.
     - undershoot rows of colza_ea.toml and colza_fda.toml; every row of
       colza_rail.toml; model_agreement, whose model bench fits and
       compares on the same extracted blocks.
   * - S3 fired undefined
     - serious
     - A fired latch set by the fire input passes a part whose sink is
       dead or open.
     - fired is set only when the sink's own current exceeds a threshold
       near full load, and clear resets it. The sequencer requires fired
       at 0 after each clear.
     - test_fired (fired sets only with the sink drawing full current);
       sequencer_cases with a dead sink and a stuck fired.
   * - S4 loop probe blind
     - serious
     - With the pass drain, divider and Cc on one vout port, a probe at the
       output sees two one-port networks and misses the main loop.
     - colza_pass has a drain port and colza_fda an inject port, joined to
       vout in colza_ldo. The loop bench breaks that joint, with the
       divider, Cc, Cf, test cell and load on the sensing side.
     - phase_margin; a known loop through the same probe in
       tests/test_loopgain.py.
   * - F1 release ringing
     - serious
     - After the 20 to 0.1 mA edge vout rang at about 1.6 MHz with 7 or 8
       crossings (ring ratio 0.95 to 1.3). The reverse path drove the gate
       past its final value, and the dip detector answered the falling
       output.
     - A 1/27 replica of the pass device in series with the reverse-path
       pull-up, so that the pull-up fades as the pass current nears the
       load.
     - ring_apply, ring_release, settle_apply, settle_release at -40 and
       85 C at every corner, and their mismatch rows.
   * - F2 undershoot window
     - moderate
     - undershoot_mv read 5 to 25 us only and missed the 123 mV dip after
       the release at slow_cold, 85 C.
     - Undershoot and overshoot read the whole run after the first edge.
     - undershoot, overshoot, undershoot_mismatch, overshoot_mismatch.
   * - F3 main loop margin
     - serious
     - The loop bench broke the loop at vout only, where the 1 and 20 mA
       crossover is the local Miller loop.
     - A second Tian break at fb. The bench prints both margins and unity
       gains, and phase_margin_deg is the smaller margin.
     - phase_margin, phase_margin_mismatch; two loops of unequal margin
       in tests/test_loopgain.py, in both orders.
   * - F4 detector loop stability
     - serious
     - The detectors are class B and off at every operating point, so no
       small-signal run sees their loop.
     - The decay after both edges stands for its margin (F7). Device
       values during the dip are recorded for the analysis, with the
       zeros they place.
     - ring rows; make fda-values, recorded in the design notes; make
       detector-loop, the datasheet's small-signal analysis, which predicts
       a ring ratio of 0.42 to 0.53 against the step's 0.000 to 0.052 on
       the schematic, because the class-B detector lets go as vout
       recovers.
   * - F5 test sink at its floor
     - moderate
     - 20.23 mA at slow_cold against a 20 mA floor.
     - Level re-centred near 22.4 mA (see F8).
     - test_sink_current at -40 and 85 C and test_sink_current_mismatch.
   * - F6 damping against undershoot slack
     - serious
     - Each ns of delay in the dip path costs about 10 mV, and slow_cold,
       85 C left under 2 ns for extracted wiring.
     - Cure on the rise side (F1), bottom plates of Cf and Cr on vout,
       a short x15 gate mirror that loads d18 less.
     - undershoot on the schematic at every corner and under mismatch;
       undershoot rows of colza_ea.toml and colza_fda.toml extracted.
   * - F7 detector margin from .ac
     - moderate
     - Any .op that shows the detector conducting has altered the cell.
     - Ring ratio row of 0.23 (45 deg) with a design budget of 0.13.
     - ring_apply, ring_release and their mismatch rows.
   * - F8 test sink spread
     - serious
     - rppd's spread and temperature coefficient gave 19.88 mA with 578 ns
       edges at ss, 85 C and 25.17 mA with 366 ns at ff, -40 C.
     - Five sink segments switched 100 ns apart on the 10 MHz clock by
       the sequencer, each with a slewed gate, and a level centred near
       22.4 mA with rppd's temperature coefficient cancelled.
     - test-cell rows at -40 and 85 C at every corner, their mismatch
       rows, test_mode.
   * - F9 disable under load
     - serious
     - With en low under load the dip mirror held the gate down against
       the gate pull-up, and vout stayed at 0.82 to 1.01 V.
     - A buffered enable in the error amplifier, the detector bias
       emptied when disabled, and a switch that opens the dip detector's
       source whenever the bias is absent.
     - disable_gate at -40 and 85 C at every corner.
   * - F10 CI time
     - moderate
     - A 45 us step run took about 62 CPU-seconds, too long for mismatch
       in CI.
     - Step deck of 16 us, 10 mismatch samples a temperature in CI and 50
       in make mismatch.
     - CI time in each closing note; doc/mismatch.rst.

Review of the built specification and of the plan for the modes
----------------------------------------------------------------

A later reading of the signed-off circuit found five cases that no row
named (S1 to S5 of "Review of the built specification"), and a review of
the plan for the modes found why the first remedies for two of them fail
(P1 to P3 of "Review of the plan for the modes"). Their labels are those
of the review, not the S1 to S4 of the second plan reading above. Every
row named here runs at every corner.

.. list-table::
   :header-rows: 1
   :widths: 14 9 30 27 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1 supply reads as load
     - serious
     - M18's source sat at vin while Cf held sp to vout, so a 1.6 to
       2.0 V step in 1 us under 20 mA lifted vout 202 to 219 mV, and
       ripple near 1 MHz passed with up to 1.26 dB of gain.
     - M18 on a local rail held from vss (shunt-regulated, 8 pF, refill
       mirror); the rise detector and the amplifier's up boost carry the
       gate through the step.
     - line_up and line_down at 1 and 20 mA, line_settle (line bench,
       -40 and 85 C); psrr_floor and psrr_floor_high at 0.1 and 20 mA,
       -40, 27 and 85 C (psrr_floor_high is in signoff/pending); the
       100 ns edges run of ``make supply-edges``, recorded in the design
       notes.
   * - S2 test escape
     - serious
     - The segmented sink started slower than 40 mA/us, so the test step
       dipped 0.83 times the specification's step, and a part with xm20
       at a tenth (238.3 mV) passed.
     - The first 100 ns come from segment 0 alone on a clock-timed ramp,
       and the test step is at least as severe as the specification's.
     - test_severity_under and test_severity_over (severity bench, -40
       and 85 C); test_mode at every corner and on every mismatch sample
       of the test-cell set; planted fault fda_gate_pull_tenth must fail
       test_mode.
   * - S3 release to no load
     - serious
     - 0 to 20 mA and back at slow_cold, 85 C dipped 192.8 mV, rose
       190.0 mV and settled 6.7 us after the release, with the dip
       detector firing three times on the divider's current alone.
     - x8 sink from vout on the reverse path, d18 held just under the
       mirror's conduction, x20 gate pull-down, 3 pF Cf.
     - zero_undershoot, zero_overshoot and zero_settle (step_zero bench,
       -40 and 85 C).
   * - S4 enable glitch
     - serious
     - The dip clamp acted from the bias's decay, so a 300 ns low pulse
       on en under 20 mA dropped vout to 0.97 V and restarted it to
       1.267 V.
     - A clamp on d18 driven from en_hv through an inverter, the rail
       that empties with the bias, and sp lifted while unbiased so that
       the restart finds M18 off.
     - en_glitch_peak and en_glitch_settle (a second case of the disable
       bench); disable_gate.
   * - S5 the detector's zero
     - moderate
     - The datasheet cited the zero 1/(r20 Cf) of the published detector,
       which this circuit does not have, because Cf and r20 share no node.
     - The loop gain at the output node derived with the gate path's
       transconductance G_d beside the Miller path; the zeros near G_d/Cc
       and at gmp/(Cc + Cgd) listed at each corner and checked against a
       nodal model.
     - ``make fda-values`` and ``make detector-loop``
       (scripts/output_zeros.py, scripts/detector_loop.py) and their
       tests on known cases; the datasheet's small-signal analysis.
   * - P1 neither supply remedy works
     - serious
     - A capacitor from vin onto sp divides the dip as it divides the
       supply step, and a bias that follows vin within the dead zone
       forgets the dip 100 ns into the ramp.
     - The dip detector is referenced to vss, as in S1.
     - The rows of S1 and the 100 ns edges run.
   * - P2 ripple gain cannot be zero everywhere
     - serious
     - Above the crossover the rejection is the loop's sensitivity, which
       must rise above 0 dB somewhere.
     - At least 0 dB up to 100 kHz and at least -0.7 dB above it;
       feed-forward capacitor across the divider's top half.
     - psrr_floor and psrr_floor_high (the latter in signoff/pending at
       fast_hot, -40 C).
   * - P3 a ratio window for the test cannot hold
     - serious
     - The dip follows the sink's slope in the first 50 ns, and a window
       on the sink's ramp spans 0.80 to 1.26 of the specification's
       slope across corners. The flags compare with fixed thresholds,
       so the output's DC error adds to the dip that they see.
     - The test is judged by verdicts, as in S2. The output is trimmed
       before the test (colza_trim).
     - The rows and the planted fault of S2. The trim rows (trim_step,
       trim_range, trim_range_high, trimmed_accuracy and their
       mismatch rows, trim bench), and the logic bench, whose cases
       trim each part first and whose marginal_part reads fail at code
       8 and pass trimmed. The test-mode deck runs at code 8, the code
       that the trim bench picks at every corner without mismatch; its
       mismatch samples are not trimmed first.
   * - Step after enable
     - serious
     - 20 us after en the detector is still unbiased or settling: the step
       dips 700.8 mV.
     - None yet; four attempts broke the operating point or the
       soft-start (design notes).
     - undershoot_after_enable, overshoot_after_enable (pending);
       make enable-delay.
