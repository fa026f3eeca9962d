.subckt colza_trim vin vss vdig vout fb trim0 trim1 trim2 trim3 range range_hv

* feedback divider, 48.6 kohm from vout to vss: 25 uA at typical, 17 uA at
* ss, -40 C. Code k joins tapk to fb. tap0 is the highest tap, so code 0 gives
* the lowest output, and code 8's tap is the middle of the string
xrtop vout tap0 vss rhigh w=4u l=66.9u $ 23.25 kohm; with eight segments a half of 24.3 kohm, 268 um2 for matching
xseg0 tap0 tap1 vss rhigh w=10u l=0.86u $ 134 ohm, 0.55% of a half: at typical steps of 0.53 to 0.57%, code 0 -4.2%, code 15 +4.0%
xseg1 tap1 tap2 vss rhigh w=10u l=0.86u $ equal to xseg0; 16 ohm of heads, which follow the sheet's temperature
xseg2 tap2 tap3 vss rhigh w=10u l=0.86u $ equal to xseg0
xseg3 tap3 tap4 vss rhigh w=10u l=0.86u $ equal to xseg0
xseg4 tap4 tap5 vss rhigh w=10u l=0.86u $ equal to xseg0
xseg5 tap5 tap6 vss rhigh w=10u l=0.86u $ equal to xseg0
xseg6 tap6 tap7 vss rhigh w=10u l=0.86u $ equal to xseg0
xseg7 tap7 tap8 vss rhigh w=10u l=0.86u $ equal to xseg0
xseg8 tap8 tap9 vss rhigh w=10u l=0.86u $ equal to xseg0
xseg9 tap9 tap10 vss rhigh w=10u l=0.86u $ equal to xseg0
xseg10 tap10 tap11 vss rhigh w=10u l=0.86u $ equal to xseg0
xseg11 tap11 tap12 vss rhigh w=10u l=0.86u $ equal to xseg0
xseg12 tap12 tap13 vss rhigh w=10u l=0.86u $ equal to xseg0
xseg13 tap13 tap14 vss rhigh w=10u l=0.86u $ equal to xseg0
xseg14 tap14 tap15 vss rhigh w=10u l=0.86u $ equal to xseg0
xseg15 tap15 string_bottom vss rhigh w=10u l=0.86u $ equal to xseg0, below code 15's tap
xrbot string_bottom vss vss rhigh w=4u l=66.9u $ same geometry as xrtop, so the ratio tracks

* feed-forward across the upper half, on code 8's tap ahead of the switches
xcff vout tap8 cap_cmim w=51.6u l=51.6u $ 4 pF, its lead cancels the ota's lag near the supply-rejection dip

* switch tree, trim0 nearest the taps. The switches carry only the ota's gate
* current; their gates swing to vin, 1.0 V above fb at 1.6 V
xsw0 tap0 trim0_shift_n node_a0 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ 4 kohm at ss with fb's 0.6 V of body bias; four in series keep fb's pole above 10 MHz
xsw1 tap1 trim0_shift node_a0 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw2 tap2 trim0_shift_n node_a1 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw3 tap3 trim0_shift node_a1 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw4 tap4 trim0_shift_n node_a2 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw5 tap5 trim0_shift node_a2 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw6 tap6 trim0_shift_n node_a3 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw7 tap7 trim0_shift node_a3 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw8 tap8 trim0_shift_n node_a4 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw9 tap9 trim0_shift node_a4 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw10 tap10 trim0_shift_n node_a5 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw11 tap11 trim0_shift node_a5 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw12 tap12 trim0_shift_n node_a6 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw13 tap13 trim0_shift node_a6 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw14 tap14 trim0_shift_n node_a7 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw15 tap15 trim0_shift node_a7 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw_b0 node_a0 trim1_shift_n node_b0 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw_b1 node_a1 trim1_shift node_b0 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw_b2 node_a2 trim1_shift_n node_b1 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw_b3 node_a3 trim1_shift node_b1 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw_b4 node_a4 trim1_shift_n node_b2 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw_b5 node_a5 trim1_shift node_b2 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw_b6 node_a6 trim1_shift_n node_b3 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw_b7 node_a7 trim1_shift node_b3 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw_c0 node_b0 trim2_shift_n node_c0 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw_c1 node_b1 trim2_shift node_c0 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw_c2 node_b2 trim2_shift_n node_c1 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw_c3 node_b3 trim2_shift node_c1 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw_d0 node_c0 trim3_shift_n fb vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0
xsw_d1 node_c1 trim3_shift fb vss sg13_hv_nmos w=4u l=0.45u ng=1 $ equal to xsw0

* level shifters from vdig to vin, one a pin; static, so nothing is drawn from vdig at rest
xtrim0_dig_p trim0_dig_n trim0 vdig vdig sg13_hv_pmos w=1u l=0.5u $ logic inverter, small input load
xtrim0_dig_n trim0_dig_n trim0 vss vss sg13_hv_nmos w=0.5u l=0.5u $ logic inverter, small input load
xtrim0_pull_a trim0_shift_n trim0 vss vss sg13_hv_nmos w=4u l=0.5u $ wide, must win at 1.08 V drive against a 2.0 V pull-up
xtrim0_pull_b trim0_shift trim0_dig_n vss vss sg13_hv_nmos w=4u l=0.5u $ wide, must win at 1.08 V drive against a 2.0 V pull-up
xtrim0_load_a trim0_shift_n trim0_shift vin vin sg13_hv_pmos w=0.5u l=1u $ narrow and long, weak cross-coupled pull-up
xtrim0_load_b trim0_shift trim0_shift_n vin vin sg13_hv_pmos w=0.5u l=1u $ narrow and long, weak cross-coupled pull-up
* the latch drives the eight switch gates on each side directly: the code is static,
* and a slow rise only leaves fb held by the ota's input for a few tens of ns

xtrim1_dig_p trim1_dig_n trim1 vdig vdig sg13_hv_pmos w=1u l=0.5u $ as trim0's shifter
xtrim1_dig_n trim1_dig_n trim1 vss vss sg13_hv_nmos w=0.5u l=0.5u $ as trim0's shifter
xtrim1_pull_a trim1_shift_n trim1 vss vss sg13_hv_nmos w=4u l=0.5u $ as trim0's shifter
xtrim1_pull_b trim1_shift trim1_dig_n vss vss sg13_hv_nmos w=4u l=0.5u $ as trim0's shifter
xtrim1_load_a trim1_shift_n trim1_shift vin vin sg13_hv_pmos w=0.5u l=1u $ as trim0's shifter
xtrim1_load_b trim1_shift trim1_shift_n vin vin sg13_hv_pmos w=0.5u l=1u $ as trim0's shifter

xtrim2_dig_p trim2_dig_n trim2 vdig vdig sg13_hv_pmos w=1u l=0.5u $ as trim0's shifter
xtrim2_dig_n trim2_dig_n trim2 vss vss sg13_hv_nmos w=0.5u l=0.5u $ as trim0's shifter
xtrim2_pull_a trim2_shift_n trim2 vss vss sg13_hv_nmos w=4u l=0.5u $ as trim0's shifter
xtrim2_pull_b trim2_shift trim2_dig_n vss vss sg13_hv_nmos w=4u l=0.5u $ as trim0's shifter
xtrim2_load_a trim2_shift_n trim2_shift vin vin sg13_hv_pmos w=0.5u l=1u $ as trim0's shifter
xtrim2_load_b trim2_shift trim2_shift_n vin vin sg13_hv_pmos w=0.5u l=1u $ as trim0's shifter

xtrim3_dig_p trim3_dig_n trim3 vdig vdig sg13_hv_pmos w=1u l=0.5u $ as trim0's shifter
xtrim3_dig_n trim3_dig_n trim3 vss vss sg13_hv_nmos w=0.5u l=0.5u $ as trim0's shifter
xtrim3_pull_a trim3_shift_n trim3 vss vss sg13_hv_nmos w=4u l=0.5u $ as trim0's shifter
xtrim3_pull_b trim3_shift trim3_dig_n vss vss sg13_hv_nmos w=4u l=0.5u $ as trim0's shifter
xtrim3_load_a trim3_shift_n trim3_shift vin vin sg13_hv_pmos w=0.5u l=1u $ as trim0's shifter
xtrim3_load_b trim3_shift trim3_shift_n vin vin sg13_hv_pmos w=0.5u l=1u $ as trim0's shifter

xrange_dig_p range_dig_n range vdig vdig sg13_hv_pmos w=1u l=0.5u $ as trim0's shifter
xrange_dig_n range_dig_n range vss vss sg13_hv_nmos w=0.5u l=0.5u $ as trim0's shifter
xrange_pull_a range_shift_n range vss vss sg13_hv_nmos w=4u l=0.5u $ as trim0's shifter
xrange_pull_b range_shift range_dig_n vss vss sg13_hv_nmos w=4u l=0.5u $ as trim0's shifter
xrange_load_a range_shift_n range_shift vin vin sg13_hv_pmos w=0.5u l=1u $ as trim0's shifter
xrange_load_b range_shift range_shift_n vin vin sg13_hv_pmos w=0.5u l=1u $ as trim0's shifter
xrange_buf_p range_hv range_shift_n vin vin sg13_hv_pmos w=2u l=0.5u $ logic inverter, output for the load-range mode
xrange_buf_n range_hv range_shift_n vss vss sg13_hv_nmos w=1u l=0.5u $ logic inverter, output for the load-range mode

* estimated wiring
cw_fb fb vss 5f
cw_tap8 tap8 vss 5f
.ends
