.subckt colza_test vin vss vdig vout vref thr_lo thr_hi test_en check fire clear uv_flag ov_flag fired

* input level shifters
xtest_en_dig_p test_en_dig_n test_en vdig vdig sg13_hv_pmos w=1u l=0.5u ; logic inverter, small input load
xtest_en_dig_n test_en_dig_n test_en vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic inverter, small input load
xtest_en_shift_pull_a test_en_shift_n test_en vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xtest_en_shift_pull_b test_en_shift test_en_dig_n vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xtest_en_shift_load_a test_en_shift_n test_en_shift vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xtest_en_shift_load_b test_en_shift test_en_shift_n vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xtest_en_buf_n_p test_en_vin_n test_en_shift vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the park switches
xtest_en_buf_n_n test_en_vin_n test_en_shift vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the park switches
xtest_en_buf_p test_en_vin test_en_shift_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the park switches
xtest_en_buf_n test_en_vin test_en_shift_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the park switches

xcheck_dig_p check_dig_n check vdig vdig sg13_hv_pmos w=1u l=0.5u ; logic inverter, small input load
xcheck_dig_n check_dig_n check vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic inverter, small input load
xcheck_shift_pull_a check_shift_n check vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xcheck_shift_pull_b check_shift check_dig_n vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xcheck_shift_load_a check_shift_n check_shift vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xcheck_shift_load_b check_shift check_shift_n vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xcheck_buf_n_p check_vin_n check_shift vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the tail switches
xcheck_buf_n_n check_vin_n check_shift vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the tail switches
xcheck_buf_p check_vin check_shift_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the tail switches
xcheck_buf_n check_vin check_shift_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the tail switches

xfire_dig_p fire_dig_n fire vdig vdig sg13_hv_pmos w=1u l=0.5u ; logic inverter, small input load
xfire_dig_n fire_dig_n fire vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic inverter, small input load
xfire_shift_pull_a fire_shift_n fire vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xfire_shift_pull_b fire_shift fire_dig_n vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xfire_shift_load_a fire_shift_n fire_shift vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xfire_shift_load_b fire_shift fire_shift_n vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xfire_buf_n_p fire_vin_n fire_shift vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the slew switches
xfire_buf_n_n fire_vin_n fire_shift vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the slew switches
xfire_buf_p fire_vin fire_shift_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the slew switches
xfire_buf_n fire_vin fire_shift_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the slew switches

xclear_dig_p clear_dig_n clear vdig vdig sg13_hv_pmos w=1u l=0.5u ; logic inverter, small input load
xclear_dig_n clear_dig_n clear vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic inverter, small input load
xclear_shift_pull_a clear_shift_n clear vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xclear_shift_pull_b clear_shift clear_dig_n vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xclear_shift_load_a clear_shift_n clear_shift vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xclear_shift_load_b clear_shift clear_shift_n vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xclear_buf_n_p clear_vin_n clear_shift vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives three latches
xclear_buf_n_n clear_vin_n clear_shift vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives three latches

* start-up bias for the reference amplifier
xbias_diode bias_gate bias_gate vin vin sg13_hv_pmos w=2u l=4u ; long, matches the tail it feeds
xbias_resistor bias_gate bias_foot vss rhigh w=0.5u l=150u ; about 0.5 MOhm, 1 to 4 uA over supply and corners
xbias_switch bias_foot test_en_vin vss vss sg13_hv_nmos w=1u l=0.5u ; switch, carries a few uA
xbias_park bias_gate test_en_vin vin vin sg13_hv_pmos w=0.5u l=0.5u ; park switch, no dc current

* keeper bias
xkeep_copy keep_bias bias_gate vin vin sg13_hv_pmos w=2u l=4u ; equal to the start-up branch
xkeep_diode keep_bias keep_bias vss vss sg13_hv_nmos w=4u l=2u ; keepers run at a sixteenth of it
xkeep_park keep_bias test_en_vin_n vss vss sg13_hv_nmos w=1u l=0.5u ; park switch, no dc current

* reference current, vref forced across rppd
xref_tail ref_tail bias_gate vin vin sg13_hv_pmos w=6u l=4u ; three times the start-up branch, slews the copy gates within 1 us at 1.6 V
xref_plus ref_out vref ref_tail ref_tail sg13_hv_pmos w=8u l=2u ; 16 um2 for 5 mV offset at 3 sigma, weak inversion for headroom at 0.6 V
xref_minus ref_diode ref_node ref_tail ref_tail sg13_hv_pmos w=8u l=2u ; 16 um2 for 5 mV offset at 3 sigma, weak inversion for headroom at 0.6 V
xref_load_diode ref_diode ref_diode ref_foot vss sg13_hv_nmos w=4u l=8u ; long, low gm and high output resistance keep the offset low
xref_load_out ref_out ref_diode ref_foot vss sg13_hv_nmos w=4u l=8u ; long, low gm and high output resistance keep the offset low
xref_foot_switch ref_foot test_en_vin vss vss sg13_hv_nmos w=2u l=0.5u ; switch, a few mV at the tail current
* the mirror foot is opened when off because the park current would otherwise return through the pair and the mirror
xref_park ref_out test_en_vin vin vin sg13_hv_pmos w=0.5u l=0.5u ; park switch, holds every copy off
xref_driver ref_node ref_out vin vin sg13_hv_pmos w=20u l=2u ng=2 ; unit of every copy, long for matching
xref_resistor ref_node vss vss rppd w=1u l=104.4u ; 27 kOhm, 0.6 V gives 22 uA

* current copies
xsink_copy sink_ref ref_out vin vin sg13_hv_pmos w=200u l=2u ng=20 ; ten driver units, 220 uA into the sink diode
xcomp_copy comp_bias ref_out vin vin sg13_hv_pmos w=10u l=2u ; half unit, 11 uA comparator bias
xslew_copy slew_bias ref_out vin vin sg13_hv_pmos w=4u l=2u ; sets the slew current, about 4 uA
xfired_ref_copy fired_gate ref_out vin vin sg13_hv_pmos w=5u l=2u ; quarter unit into the threshold resistor
xfired_out_copy fired_out ref_out vin vin sg13_hv_pmos w=5u l=2u ; quarter unit, equal to the threshold branch

xcomp_diode comp_bias comp_bias vss vss sg13_hv_nmos w=4u l=2u ; long, matches the tails and loads
xcomp_park comp_bias test_en_vin_n vss vss sg13_hv_nmos w=1u l=0.5u ; park switch, no dc current
xslew_diode slew_bias slew_bias vss vss sg13_hv_nmos w=4u l=2u ; long, matches the slew sources
xslew_park slew_bias test_en_vin_n vss vss sg13_hv_nmos w=1u l=0.5u ; park switch, no dc current

* load sink and its mirror
xsink_diode sink_ref sink_ref sink_ref_foot vss sg13_hv_nmos w=18u l=0.5u ng=2 ; two sink fingers, ratio 1 to 100
xsink_ref_resistor sink_ref_foot vss vss rppd w=0.8u l=1u ; one hundredth of the sense resistor width
xsink vout sink_gate sink_source vss sg13_hv_nmos w=1800u l=0.5u ng=200 ; 22 mA near 1.0 V gate-source, 9 um fingers as the diode
xsense_resistor sink_source vss vss rppd w=80u l=1u ; about 4 Ohm, 90 mV at full load

* slewed gate drive
xfollow_plus follow_diode sink_ref follow_tail vss sg13_hv_nmos w=60u l=4u ; long against drain-voltage offset, weak inversion for a short final approach
xfollow_minus sink_gate sink_gate follow_tail vss sg13_hv_nmos w=60u l=4u ; long against drain-voltage offset, weak inversion for a short final approach
xfollow_load_diode follow_diode follow_diode vin vin sg13_hv_pmos w=24u l=6u ; long, keeps the output current flat over the gate swing
xfollow_load_out sink_gate follow_diode vin vin sg13_hv_pmos w=24u l=6u ; long, keeps the output current flat over the gate swing
xfollow_switch follow_tail fire_vin follow_foot vss sg13_hv_nmos w=2u l=0.5u ; switch, small drop at the slew current
xfollow_source follow_foot slew_bias vss vss sg13_hv_nmos w=4u l=2u ; slew current, matched to the pull-down
xslew_down_switch sink_gate fire_vin_n slew_down_foot vss sg13_hv_nmos w=2u l=0.5u ; switch, small drop at the slew current
xslew_down_source slew_down_foot slew_bias vss vss sg13_hv_nmos w=3.6u l=2u ; 0.9 of the follower tail, because the rise also loses time in its final approach
xsink_off sink_gate test_en_vin_n vss vss sg13_hv_nmos w=2u l=0.5u ; holds the gate at vss when off
xslew_cap sink_gate vss cap_cmim w=40u l=40u ; 2.4 pF beside the sink gate sets the 450 ns edge

* fired sensing on the sink's own current
* the threshold comes from the same reference as the sink, so it follows the sink's nominal current and not an absolute value
xfired_ref fired_gate fired_gate fire_threshold vss sg13_hv_nmos w=8u l=2u ; 16 um2, about 7 mV threshold offset at 3 sigma
xfired_sense fired_out fired_gate sink_source vss sg13_hv_nmos w=8u l=2u ; 16 um2, about 7 mV threshold offset at 3 sigma
xfired_resistor fire_threshold vss vss rppd w=0.6u l=25u ; 65 percent of the full-load sense voltage, fired sets near 75 percent on the rise
xfired_keeper fired_out keep_bias vss vss sg13_hv_nmos w=0.5u l=4u ; a sixteenth of the start-up branch, pulls low when the bias is dead
xfired_park fired_out test_en_vin_n vss vss sg13_hv_nmos w=1u l=0.5u ; park switch, no dc current
xfired_buf_a_p fired_set_n fired_out vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter
xfired_buf_a_n fired_set_n fired_out vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter
xfired_buf_b_p fired_set fired_set_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter
xfired_buf_b_n fired_set fired_set_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter

* undervoltage comparator
xunder_a_plus under_out1 thr_lo under_tail_a vss sg13_hv_nmos w=16u l=1u ; 16 um2 for 10 mV at 3 sigma, weak inversion at 1.0 V
xunder_a_minus under_diode vout under_tail_a vss sg13_hv_nmos w=16u l=1u ; 16 um2 for 10 mV at 3 sigma, weak inversion at 1.0 V
xunder_b_plus under_out1 vout under_tail_b vss sg13_hv_nmos w=16u l=1u ; 16 um2 for 10 mV at 3 sigma, weak inversion at 1.0 V
xunder_b_minus under_diode thr_lo under_tail_b vss sg13_hv_nmos w=16u l=1u ; 16 um2 for 10 mV at 3 sigma, weak inversion at 1.0 V
xunder_a_switch under_tail_a check_vin_n under_foot vss sg13_hv_nmos w=2u l=0.5u ; switch, small drop at the tail current
xunder_b_switch under_tail_b check_vin under_foot vss sg13_hv_nmos w=2u l=0.5u ; switch, small drop at the tail current
xunder_tail under_foot comp_bias vss vss sg13_hv_nmos w=4u l=2u ; 11 uA, equal to the bias diode
xunder_load_diode under_diode under_diode vin vin sg13_hv_pmos w=4u l=1u ; small gate load on the first stage, moderate inversion keeps its offset share low
xunder_load_out under_out1 under_diode vin vin sg13_hv_pmos w=4u l=1u ; small gate load on the first stage, moderate inversion keeps its offset share low
xunder_gain under_out2 under_out1 vin vin sg13_hv_pmos w=8u l=1u ; twice the load, balanced at the tail current
xunder_gain_load under_out2 comp_bias vss vss sg13_hv_nmos w=4u l=2u ; 11 uA, equal to the bias diode
xunder_keeper under_out2 keep_bias vss vss sg13_hv_nmos w=0.5u l=4u ; a sixteenth of the start-up branch, pulls low when the bias is dead
xunder_park_low under_out2 test_en_vin_n vss vss sg13_hv_nmos w=1u l=0.5u ; park switch, no dc current
xunder_park_out under_out1 test_en_vin vin vin sg13_hv_pmos w=0.5u l=0.5u ; park switch, no dc current
xunder_park_diode under_diode test_en_vin vin vin sg13_hv_pmos w=0.5u l=0.5u ; park switch, no dc current
xunder_buf_a_p under_set_n under_out2 vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter
xunder_buf_a_n under_set_n under_out2 vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter
xunder_buf_b_p under_set under_set_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter
xunder_buf_b_n under_set under_set_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter

* overvoltage comparator
xover_a_plus over_out1 vout over_tail_a vss sg13_hv_nmos w=8u l=2u ; 16 um2 for 10 mV at 3 sigma, narrow for a higher gate-source voltage at 1.4 V
xover_a_minus over_diode thr_hi over_tail_a vss sg13_hv_nmos w=8u l=2u ; 16 um2 for 10 mV at 3 sigma, narrow for a higher gate-source voltage at 1.4 V
xover_b_plus over_out1 thr_hi over_tail_b vss sg13_hv_nmos w=8u l=2u ; 16 um2 for 10 mV at 3 sigma, narrow for a higher gate-source voltage at 1.4 V
xover_b_minus over_diode vout over_tail_b vss sg13_hv_nmos w=8u l=2u ; 16 um2 for 10 mV at 3 sigma, narrow for a higher gate-source voltage at 1.4 V
xover_a_switch over_tail_a check_vin_n over_foot vss sg13_hv_nmos w=2u l=0.5u ; switch, small drop at the tail current
xover_b_switch over_tail_b check_vin over_foot vss sg13_hv_nmos w=2u l=0.5u ; switch, small drop at the tail current
xover_tail over_foot comp_bias vss vss sg13_hv_nmos w=4u l=2u ; 11 uA, equal to the bias diode
xover_load_diode over_diode over_diode vin vin sg13_hv_pmos w=8u l=1u ; wide, low source-gate voltage keeps the pair saturated at 1.6 V
xover_load_out over_out1 over_diode vin vin sg13_hv_pmos w=8u l=1u ; wide, low source-gate voltage keeps the pair saturated at 1.6 V
xover_gain over_out2 over_out1 vin vin sg13_hv_pmos w=16u l=1u ; twice the load, balanced at the tail current
xover_gain_load over_out2 comp_bias vss vss sg13_hv_nmos w=4u l=2u ; 11 uA, equal to the bias diode
xover_keeper over_out2 keep_bias vss vss sg13_hv_nmos w=0.5u l=4u ; a sixteenth of the start-up branch, pulls low when the bias is dead
xover_park_low over_out2 test_en_vin_n vss vss sg13_hv_nmos w=1u l=0.5u ; park switch, no dc current
xover_park_out over_out1 test_en_vin vin vin sg13_hv_pmos w=0.5u l=0.5u ; park switch, no dc current
xover_park_diode over_diode test_en_vin vin vin sg13_hv_pmos w=0.5u l=0.5u ; park switch, no dc current
xover_buf_a_p over_set_n over_out2 vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter
xover_buf_a_n over_set_n over_out2 vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter
xover_buf_b_p over_set over_set_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter
xover_buf_b_n over_set over_set_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter

* flag latches, set dominant
xunder_latch_set_n under_flag_n under_set vss vss sg13_hv_nmos w=1u l=0.5u ; latch gate, near minimum size
xunder_latch_hold_n under_flag_n clear_vin_n under_hold vss sg13_hv_nmos w=1u l=0.5u ; latch gate, near minimum size
xunder_latch_keep_n under_hold under_flag vss vss sg13_hv_nmos w=1u l=0.5u ; latch gate, near minimum size
xunder_latch_set_p under_pull under_set vin vin sg13_hv_pmos w=2u l=0.5u ; latch gate, near minimum size
xunder_latch_hold_p under_flag_n clear_vin_n under_pull vin sg13_hv_pmos w=2u l=0.5u ; latch gate, near minimum size
xunder_latch_keep_p under_flag_n under_flag under_pull vin sg13_hv_pmos w=2u l=0.5u ; latch gate, near minimum size
xunder_latch_inv_p under_flag under_flag_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter
xunder_latch_inv_n under_flag under_flag_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter

xover_latch_set_n over_flag_n over_set vss vss sg13_hv_nmos w=1u l=0.5u ; latch gate, near minimum size
xover_latch_hold_n over_flag_n clear_vin_n over_hold vss sg13_hv_nmos w=1u l=0.5u ; latch gate, near minimum size
xover_latch_keep_n over_hold over_flag vss vss sg13_hv_nmos w=1u l=0.5u ; latch gate, near minimum size
xover_latch_set_p over_pull over_set vin vin sg13_hv_pmos w=2u l=0.5u ; latch gate, near minimum size
xover_latch_hold_p over_flag_n clear_vin_n over_pull vin sg13_hv_pmos w=2u l=0.5u ; latch gate, near minimum size
xover_latch_keep_p over_flag_n over_flag over_pull vin sg13_hv_pmos w=2u l=0.5u ; latch gate, near minimum size
xover_latch_inv_p over_flag over_flag_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter
xover_latch_inv_n over_flag over_flag_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter

xfired_latch_set_n fired_flag_n fired_set vss vss sg13_hv_nmos w=1u l=0.5u ; latch gate, near minimum size
xfired_latch_hold_n fired_flag_n clear_vin_n fired_hold vss sg13_hv_nmos w=1u l=0.5u ; latch gate, near minimum size
xfired_latch_keep_n fired_hold fired_flag vss vss sg13_hv_nmos w=1u l=0.5u ; latch gate, near minimum size
xfired_latch_set_p fired_pull fired_set vin vin sg13_hv_pmos w=2u l=0.5u ; latch gate, near minimum size
xfired_latch_hold_p fired_flag_n clear_vin_n fired_pull vin sg13_hv_pmos w=2u l=0.5u ; latch gate, near minimum size
xfired_latch_keep_p fired_flag_n fired_flag fired_pull vin sg13_hv_pmos w=2u l=0.5u ; latch gate, near minimum size
xfired_latch_inv_p fired_flag fired_flag_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter
xfired_latch_inv_n fired_flag fired_flag_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter

* flag outputs on vdig
xuv_out_p uv_flag under_flag_n vdig vdig sg13_hv_pmos w=2u l=0.5u ; logic inverter, off while its input is at vin
xuv_out_n uv_flag under_flag_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter
xov_out_p ov_flag over_flag_n vdig vdig sg13_hv_pmos w=2u l=0.5u ; logic inverter, off while its input is at vin
xov_out_n ov_flag over_flag_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter
xfired_out_p fired fired_flag_n vdig vdig sg13_hv_pmos w=2u l=0.5u ; logic inverter, off while its input is at vin
xfired_out_n fired fired_flag_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter

* wire load estimates
cw_ref_out ref_out vss 5f
cw_ref_node ref_node vss 5f
cw_ref_diode ref_diode vss 2f
cw_comp_bias comp_bias vss 10f
cw_keep_bias keep_bias vss 5f
cw_slew_bias slew_bias vss 5f
cw_sink_ref sink_ref vss 5f
cw_sink_gate sink_gate vss 30f
cw_sink_source sink_source vss 30f
cw_follow_diode follow_diode vss 2f
cw_fired_gate fired_gate vss 3f
cw_fired_out fired_out vss 3f
cw_fire_threshold fire_threshold vss 3f
cw_under_out1 under_out1 vss 3f
cw_under_diode under_diode vss 3f
cw_under_out2 under_out2 vss 3f
cw_over_out1 over_out1 vss 3f
cw_over_diode over_diode vss 3f
cw_over_out2 over_out2 vss 3f
cw_clear_vin_n clear_vin_n vss 8f
cw_check_vin check_vin vss 5f
cw_check_vin_n check_vin_n vss 5f
cw_fire_vin fire_vin vss 5f
cw_fire_vin_n fire_vin_n vss 5f
cw_test_en_vin test_en_vin vss 10f
cw_test_en_vin_n test_en_vin_n vss 10f
.ends
