.subckt colza_test vin vss vdig vout vref thr_lo thr_hi test_en check fire0 fire1 fire2 fire3 fire4 clear uv_flag ov_flag fired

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

* fire0 to fire4 shifters typed out by colza_test_segments.py shifters
xfire0_dig_p fire0_dig_n fire0 vdig vdig sg13_hv_pmos w=1u l=0.5u ; logic inverter, small input load
xfire0_dig_n fire0_dig_n fire0 vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic inverter, small input load
xfire0_shift_pull_a fire0_shift_n fire0 vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xfire0_shift_pull_b fire0_shift fire0_dig_n vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xfire0_shift_load_a fire0_shift_n fire0_shift vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xfire0_shift_load_b fire0_shift fire0_shift_n vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xfire0_buf_n_p fire0_vin_n fire0_shift vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the segment switches
xfire0_buf_n_n fire0_vin_n fire0_shift vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the segment switches
xfire0_buf_p fire0_vin fire0_shift_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the segment switches
xfire0_buf_n fire0_vin fire0_shift_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the segment switches

xfire1_dig_p fire1_dig_n fire1 vdig vdig sg13_hv_pmos w=1u l=0.5u ; logic inverter, small input load
xfire1_dig_n fire1_dig_n fire1 vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic inverter, small input load
xfire1_shift_pull_a fire1_shift_n fire1 vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xfire1_shift_pull_b fire1_shift fire1_dig_n vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xfire1_shift_load_a fire1_shift_n fire1_shift vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xfire1_shift_load_b fire1_shift fire1_shift_n vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xfire1_buf_n_p fire1_vin_n fire1_shift vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the segment switches
xfire1_buf_n_n fire1_vin_n fire1_shift vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the segment switches
xfire1_buf_p fire1_vin fire1_shift_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the segment switches
xfire1_buf_n fire1_vin fire1_shift_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the segment switches

xfire2_dig_p fire2_dig_n fire2 vdig vdig sg13_hv_pmos w=1u l=0.5u ; logic inverter, small input load
xfire2_dig_n fire2_dig_n fire2 vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic inverter, small input load
xfire2_shift_pull_a fire2_shift_n fire2 vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xfire2_shift_pull_b fire2_shift fire2_dig_n vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xfire2_shift_load_a fire2_shift_n fire2_shift vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xfire2_shift_load_b fire2_shift fire2_shift_n vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xfire2_buf_n_p fire2_vin_n fire2_shift vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the segment switches
xfire2_buf_n_n fire2_vin_n fire2_shift vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the segment switches
xfire2_buf_p fire2_vin fire2_shift_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the segment switches
xfire2_buf_n fire2_vin fire2_shift_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the segment switches

xfire3_dig_p fire3_dig_n fire3 vdig vdig sg13_hv_pmos w=1u l=0.5u ; logic inverter, small input load
xfire3_dig_n fire3_dig_n fire3 vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic inverter, small input load
xfire3_shift_pull_a fire3_shift_n fire3 vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xfire3_shift_pull_b fire3_shift fire3_dig_n vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xfire3_shift_load_a fire3_shift_n fire3_shift vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xfire3_shift_load_b fire3_shift fire3_shift_n vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xfire3_buf_n_p fire3_vin_n fire3_shift vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the segment switches
xfire3_buf_n_n fire3_vin_n fire3_shift vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the segment switches
xfire3_buf_p fire3_vin fire3_shift_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the segment switches
xfire3_buf_n fire3_vin fire3_shift_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the segment switches

xfire4_dig_p fire4_dig_n fire4 vdig vdig sg13_hv_pmos w=1u l=0.5u ; logic inverter, small input load
xfire4_dig_n fire4_dig_n fire4 vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic inverter, small input load
xfire4_shift_pull_a fire4_shift_n fire4 vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xfire4_shift_pull_b fire4_shift fire4_dig_n vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up
xfire4_shift_load_a fire4_shift_n fire4_shift vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xfire4_shift_load_b fire4_shift fire4_shift_n vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up
xfire4_buf_n_p fire4_vin_n fire4_shift vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the segment switches
xfire4_buf_n_n fire4_vin_n fire4_shift vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the segment switches
xfire4_buf_p fire4_vin fire4_shift_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the segment switches
xfire4_buf_n fire4_vin fire4_shift_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the segment switches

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
xref_plus ref_out vref ref_tail ref_tail sg13_hv_pmos w=16u l=4u ; 64 um2 for 0.5% level error at 3 sigma, weak inversion for headroom at 0.6 V
xref_minus ref_diode ref_node ref_tail ref_tail sg13_hv_pmos w=16u l=4u ; 64 um2 for 0.5% level error at 3 sigma, weak inversion for headroom at 0.6 V
xref_load_diode ref_diode ref_diode ref_foot vss sg13_hv_nmos w=8u l=16u ; long, low gm and high output resistance keep the offset low
xref_load_out ref_out ref_diode ref_foot vss sg13_hv_nmos w=8u l=16u ; long, low gm and high output resistance keep the offset low
xref_foot_switch ref_foot test_en_vin vss vss sg13_hv_nmos w=2u l=0.5u ; switch, a few mV at the tail current
* the mirror foot is opened when off because the park current would otherwise return through the pair and the mirror
xref_park ref_out test_en_vin vin vin sg13_hv_pmos w=0.5u l=0.5u ; park switch, holds every copy off
xref_driver ref_node ref_out vin vin sg13_hv_pmos w=200u l=2u ng=20 ; unit of every copy, W/L 100 leaves the copies saturated at ss and 1.6 V and the amplifier inside its swing at ff and 2.0 V
* the short units put 15 percent of the resistance in the contacts, whose coefficient cancels the body's
xref_resistor0 ref_node ref_string1 vss rppd w=2.048u l=1.5u ; about 220 Ohm, twelve in series carry 225 uA
xref_resistor1 ref_string1 ref_string2 vss rppd w=2.048u l=1.5u ; about 220 Ohm, twelve in series carry 225 uA
xref_resistor2 ref_string2 ref_string3 vss rppd w=2.048u l=1.5u ; about 220 Ohm, twelve in series carry 225 uA
xref_resistor3 ref_string3 ref_string4 vss rppd w=2.048u l=1.5u ; about 220 Ohm, twelve in series carry 225 uA
xref_resistor4 ref_string4 ref_string5 vss rppd w=2.048u l=1.5u ; about 220 Ohm, twelve in series carry 225 uA
xref_resistor5 ref_string5 ref_string6 vss rppd w=2.048u l=1.5u ; about 220 Ohm, twelve in series carry 225 uA
xref_resistor6 ref_string6 ref_string7 vss rppd w=2.048u l=1.5u ; about 220 Ohm, twelve in series carry 225 uA
xref_resistor7 ref_string7 ref_string8 vss rppd w=2.048u l=1.5u ; about 220 Ohm, twelve in series carry 225 uA
xref_resistor8 ref_string8 ref_string9 vss rppd w=2.048u l=1.5u ; about 220 Ohm, twelve in series carry 225 uA
xref_resistor9 ref_string9 ref_string10 vss rppd w=2.048u l=1.5u ; about 220 Ohm, twelve in series carry 225 uA
xref_resistor10 ref_string10 ref_string11 vss rppd w=2.048u l=1.5u ; about 220 Ohm, twelve in series carry 225 uA
xref_resistor11 ref_string11 vss vss rppd w=2.048u l=1.5u ; about 220 Ohm, twelve in series carry 225 uA

* current copies
xcomp_copy comp_bias ref_out vin vin sg13_hv_pmos w=10u l=2u ; a twentieth of the driver, 11 uA comparator bias
xfired_ref_copy fired_gate ref_out vin vin sg13_hv_pmos w=5u l=2u ; a fortieth of the driver into the threshold resistor
xfired_out_copy fired_out ref_out vin vin sg13_hv_pmos w=5u l=2u ; equal to the threshold branch

xcomp_diode comp_bias comp_bias vss vss sg13_hv_nmos w=4u l=2u ; long, matches the tails and loads
xcomp_park comp_bias test_en_vin_n vss vss sg13_hv_nmos w=1u l=0.5u ; park switch, no dc current

* load sink, five segments typed out by colza_test_segments.py segments
xsegment0_copy segment0_copy ref_out vin vin sg13_hv_pmos w=100u l=2u ng=10 ; half the driver, 112 uA into the segment diode
xsegment0_switch segment0_ref fire0_vin_n segment0_copy vin sg13_hv_pmos w=100u l=0.5u ng=4 ; steering switch, about 50 mV at ss and 1.6 V
xsegment0_dump_switch segment0_dump fire0_vin segment0_copy vin sg13_hv_pmos w=100u l=0.5u ng=4 ; equal to the segment switch
xsegment0_dump segment0_dump segment0_dump vss vss sg13_hv_nmos w=24u l=1u ; near the diode's voltage, so the copy's drain barely moves and does not kick ref_out
xsegment0_diode segment0_ref segment0_ref segment0_ref_foot vss sg13_hv_nmos w=24u l=1u ; one finger of the segment device
xsegment0_ref_resistor0 segment0_ref_foot segment0_ref_string1 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment0_ref_resistor1 segment0_ref_string1 segment0_ref_string2 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment0_ref_resistor2 segment0_ref_string2 segment0_ref_string3 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment0_ref_resistor3 segment0_ref_string3 vss vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment0_rise_switch segment0_rise fire0_vin_n segment0_ref segment0_ref sg13_hv_pmos w=10u l=0.5u ; closed while the segment fires, well on its source against the body effect at 2.0 V
xsegment0_rise_resistor segment0_rise segment0_gate vss rppd w=0.5u l=17u ; about 9 kOhm, starts the ramp at least as steep as 40 mA/us at every corner
xsegment0_fall_resistor segment0_gate segment0_fall vss rppd w=0.5u l=30u ; about 16 kOhm, a quick first drop brings the fall's 90% point early
xsegment0_fall_switch segment0_fall fire0_vin_n vss vss sg13_hv_nmos w=2u l=0.5u ; closed once fire drops, so the gate's fall has its own resistor
xsegment0 vout segment0_gate segment0_source vss sg13_hv_nmos w=1248u l=1u ng=52 ; 5.8 mA, the first 100 ns of the step are this segment's alone
xsegment0_sense_resistor segment0_source vss vss rppd w=26u l=1.5u ; 100 mV at full current, a finger's share equal in every segment
xsegment0_off segment0_gate test_en_vin_n vss vss sg13_hv_nmos w=1u l=0.5u ; holds the gate at vss when off
xsegment0_average segment0_source sink_sense vss rppd w=1u l=7.5u ; 2 kOhm, averages the five sense voltages

xsegment1_copy segment1_copy ref_out vin vin sg13_hv_pmos w=100u l=2u ng=10 ; half the driver, 112 uA into the segment diode
xsegment1_switch segment1_ref fire1_vin_n segment1_copy vin sg13_hv_pmos w=100u l=0.5u ng=4 ; steering switch, about 50 mV at ss and 1.6 V
xsegment1_dump_switch segment1_dump fire1_vin segment1_copy vin sg13_hv_pmos w=100u l=0.5u ng=4 ; equal to the segment switch
xsegment1_dump segment1_dump segment1_dump vss vss sg13_hv_nmos w=24u l=1u ; near the diode's voltage, so the copy's drain barely moves and does not kick ref_out
xsegment1_diode segment1_ref segment1_ref segment1_ref_foot vss sg13_hv_nmos w=24u l=1u ; one finger of the segment device
xsegment1_ref_resistor0 segment1_ref_foot segment1_ref_string1 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment1_ref_resistor1 segment1_ref_string1 segment1_ref_string2 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment1_ref_resistor2 segment1_ref_string2 segment1_ref_string3 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment1_ref_resistor3 segment1_ref_string3 vss vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment1_rise_switch segment1_rise fire1_vin_n segment1_ref segment1_ref sg13_hv_pmos w=10u l=0.5u ; closed while the segment fires, well on its source against the body effect at 2.0 V
xsegment1_rise_resistor segment1_rise segment1_gate vss rppd w=0.5u l=67u ; about 36 kOhm, spreads the segment over its clock period
xsegment1_fall_resistor segment1_gate segment1_fall vss rppd w=0.5u l=417u ; about 215 kOhm, its tail still draws while the last segment drops
xsegment1_fall_switch segment1_fall fire1_vin_n vss vss sg13_hv_nmos w=2u l=0.5u ; closed once fire drops, so the gate's fall has its own resistor
xsegment1 vout segment1_gate segment1_source vss sg13_hv_nmos w=768u l=1u ng=32 ; 3.6 mA, fills the ramp between the clock steps
xsegment1_sense_resistor segment1_source vss vss rppd w=16u l=1.5u ; 100 mV at full current, a finger's share equal in every segment
xsegment1_off segment1_gate test_en_vin_n vss vss sg13_hv_nmos w=1u l=0.5u ; holds the gate at vss when off
xsegment1_average segment1_source sink_sense vss rppd w=1u l=7.5u ; 2 kOhm, averages the five sense voltages

xsegment2_copy segment2_copy ref_out vin vin sg13_hv_pmos w=100u l=2u ng=10 ; half the driver, 112 uA into the segment diode
xsegment2_switch segment2_ref fire2_vin_n segment2_copy vin sg13_hv_pmos w=100u l=0.5u ng=4 ; steering switch, about 50 mV at ss and 1.6 V
xsegment2_dump_switch segment2_dump fire2_vin segment2_copy vin sg13_hv_pmos w=100u l=0.5u ng=4 ; equal to the segment switch
xsegment2_dump segment2_dump segment2_dump vss vss sg13_hv_nmos w=24u l=1u ; near the diode's voltage, so the copy's drain barely moves and does not kick ref_out
xsegment2_diode segment2_ref segment2_ref segment2_ref_foot vss sg13_hv_nmos w=24u l=1u ; one finger of the segment device
xsegment2_ref_resistor0 segment2_ref_foot segment2_ref_string1 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment2_ref_resistor1 segment2_ref_string1 segment2_ref_string2 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment2_ref_resistor2 segment2_ref_string2 segment2_ref_string3 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment2_ref_resistor3 segment2_ref_string3 vss vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment2_rise_switch segment2_rise fire2_vin_n segment2_ref segment2_ref sg13_hv_pmos w=10u l=0.5u ; closed while the segment fires, well on its source against the body effect at 2.0 V
xsegment2_rise_resistor segment2_rise segment2_gate vss rppd w=0.5u l=67u ; about 36 kOhm, spreads the segment over its clock period
xsegment2_fall_resistor segment2_gate segment2_fall vss rppd w=0.5u l=417u ; about 215 kOhm, its tail still draws while the last segment drops
xsegment2_fall_switch segment2_fall fire2_vin_n vss vss sg13_hv_nmos w=2u l=0.5u ; closed once fire drops, so the gate's fall has its own resistor
xsegment2 vout segment2_gate segment2_source vss sg13_hv_nmos w=768u l=1u ng=32 ; 3.6 mA, fills the ramp between the clock steps
xsegment2_sense_resistor segment2_source vss vss rppd w=16u l=1.5u ; 100 mV at full current, a finger's share equal in every segment
xsegment2_off segment2_gate test_en_vin_n vss vss sg13_hv_nmos w=1u l=0.5u ; holds the gate at vss when off
xsegment2_average segment2_source sink_sense vss rppd w=1u l=7.5u ; 2 kOhm, averages the five sense voltages

xsegment3_copy segment3_copy ref_out vin vin sg13_hv_pmos w=100u l=2u ng=10 ; half the driver, 112 uA into the segment diode
xsegment3_switch segment3_ref fire3_vin_n segment3_copy vin sg13_hv_pmos w=100u l=0.5u ng=4 ; steering switch, about 50 mV at ss and 1.6 V
xsegment3_dump_switch segment3_dump fire3_vin segment3_copy vin sg13_hv_pmos w=100u l=0.5u ng=4 ; equal to the segment switch
xsegment3_dump segment3_dump segment3_dump vss vss sg13_hv_nmos w=24u l=1u ; near the diode's voltage, so the copy's drain barely moves and does not kick ref_out
xsegment3_diode segment3_ref segment3_ref segment3_ref_foot vss sg13_hv_nmos w=24u l=1u ; one finger of the segment device
xsegment3_ref_resistor0 segment3_ref_foot segment3_ref_string1 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment3_ref_resistor1 segment3_ref_string1 segment3_ref_string2 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment3_ref_resistor2 segment3_ref_string2 segment3_ref_string3 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment3_ref_resistor3 segment3_ref_string3 vss vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment3_rise_switch segment3_rise fire3_vin_n segment3_ref segment3_ref sg13_hv_pmos w=10u l=0.5u ; closed while the segment fires, well on its source against the body effect at 2.0 V
xsegment3_rise_resistor segment3_rise segment3_gate vss rppd w=0.5u l=67u ; about 36 kOhm, spreads the segment over its clock period
xsegment3_fall_resistor segment3_gate segment3_fall vss rppd w=0.5u l=417u ; about 215 kOhm, its tail still draws while the last segment drops
xsegment3_fall_switch segment3_fall fire3_vin_n vss vss sg13_hv_nmos w=2u l=0.5u ; closed once fire drops, so the gate's fall has its own resistor
xsegment3 vout segment3_gate segment3_source vss sg13_hv_nmos w=768u l=1u ng=32 ; 3.6 mA, fills the ramp between the clock steps
xsegment3_sense_resistor segment3_source vss vss rppd w=16u l=1.5u ; 100 mV at full current, a finger's share equal in every segment
xsegment3_off segment3_gate test_en_vin_n vss vss sg13_hv_nmos w=1u l=0.5u ; holds the gate at vss when off
xsegment3_average segment3_source sink_sense vss rppd w=1u l=7.5u ; 2 kOhm, averages the five sense voltages

xsegment4_copy segment4_copy ref_out vin vin sg13_hv_pmos w=100u l=2u ng=10 ; half the driver, 112 uA into the segment diode
xsegment4_switch segment4_ref fire4_vin_n segment4_copy vin sg13_hv_pmos w=100u l=0.5u ng=4 ; steering switch, about 50 mV at ss and 1.6 V
xsegment4_dump_switch segment4_dump fire4_vin segment4_copy vin sg13_hv_pmos w=100u l=0.5u ng=4 ; equal to the segment switch
xsegment4_dump segment4_dump segment4_dump vss vss sg13_hv_nmos w=24u l=1u ; near the diode's voltage, so the copy's drain barely moves and does not kick ref_out
xsegment4_diode segment4_ref segment4_ref segment4_ref_foot vss sg13_hv_nmos w=24u l=1u ; one finger of the segment device
xsegment4_ref_resistor0 segment4_ref_foot segment4_ref_string1 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment4_ref_resistor1 segment4_ref_string1 segment4_ref_string2 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment4_ref_resistor2 segment4_ref_string2 segment4_ref_string3 vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment4_ref_resistor3 segment4_ref_string3 vss vss rppd w=2u l=1.5u ; four in series are the sense resistor times the finger count, large for matching
xsegment4_rise_switch segment4_rise fire4_vin_n segment4_ref segment4_ref sg13_hv_pmos w=10u l=0.5u ; closed while the segment fires, well on its source against the body effect at 2.0 V
xsegment4_rise_resistor segment4_rise segment4_gate vss rppd w=0.5u l=21u ; about 11 kOhm, ends the rise within 500 ns
xsegment4_fall_resistor segment4_gate segment4_fall vss rppd w=0.5u l=42u ; about 22 kOhm, the last drop is as steep as the end of the 40 mA/us ramp, which sets the overshoot at light load
xsegment4_fall_switch segment4_fall fire4_vin_n vss vss sg13_hv_nmos w=2u l=0.5u ; closed once fire drops, so the gate's fall has its own resistor
xsegment4 vout segment4_gate segment4_source vss sg13_hv_nmos w=1248u l=1u ng=52 ; 5.8 mA, the last drop of the fall
xsegment4_sense_resistor segment4_source vss vss rppd w=26u l=1.5u ; 100 mV at full current, a finger's share equal in every segment
xsegment4_off segment4_gate test_en_vin_n vss vss sg13_hv_nmos w=1u l=0.5u ; holds the gate at vss when off
xsegment4_average segment4_source sink_sense vss rppd w=1u l=7.5u ; 2 kOhm, averages the five sense voltages

* fired sensing on the sink's own current
* the threshold comes from the same reference as the sink, so it follows the sink's nominal current and not an absolute value
xfired_ref fired_gate fired_gate fire_threshold vss sg13_hv_nmos w=8u l=2u ; 16 um2, about 7 mV threshold offset at 3 sigma
xfired_sense fired_out fired_gate sink_sense vss sg13_hv_nmos w=8u l=2u ; 16 um2, about 7 mV threshold offset at 3 sigma
xfired_resistor fire_threshold vss vss rppd w=1u l=51u ; 72 percent of the full-load sense voltage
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
cw_segment0_ref segment0_ref vss 5f
cw_segment0_gate segment0_gate vss 20f
cw_segment0_source segment0_source vss 20f
cw_segment1_ref segment1_ref vss 5f
cw_segment1_gate segment1_gate vss 20f
cw_segment1_source segment1_source vss 20f
cw_segment2_ref segment2_ref vss 5f
cw_segment2_gate segment2_gate vss 20f
cw_segment2_source segment2_source vss 20f
cw_segment3_ref segment3_ref vss 5f
cw_segment3_gate segment3_gate vss 20f
cw_segment3_source segment3_source vss 20f
cw_segment4_ref segment4_ref vss 5f
cw_segment4_gate segment4_gate vss 20f
cw_segment4_source segment4_source vss 20f
cw_sink_sense sink_sense vss 5f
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
cw_fire0_vin fire0_vin vss 5f
cw_fire0_vin_n fire0_vin_n vss 5f
cw_fire1_vin fire1_vin vss 5f
cw_fire1_vin_n fire1_vin_n vss 5f
cw_fire2_vin fire2_vin vss 5f
cw_fire2_vin_n fire2_vin_n vss 5f
cw_fire3_vin fire3_vin vss 5f
cw_fire3_vin_n fire3_vin_n vss 5f
cw_fire4_vin fire4_vin vss 5f
cw_fire4_vin_n fire4_vin_n vss 5f
cw_test_en_vin test_en_vin vss 10f
cw_test_en_vin_n test_en_vin_n vss 10f
.ends
