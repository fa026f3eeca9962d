* behavioural stand-in for colza_ldo, for checking the test-mode deck without transistors

.subckt colza_ldo vin vss vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired trim0 trim1 trim2 trim3 range
* trim0 to trim3 and range are read by nothing here: the stand-in regulates at the nominal code

* regulator as a transconductor fed from vin
bpass vin vout i = (v(en,vss) > 0.5*v(vdig,vss)) * max(0, min(50m, 2*(2*v(vref,vss) - v(vout,vss))))
rdivider vout vss 48k

* detector bias node that the deck's alive check reads
bibias ibias vss v = 0.6 * (v(en,vss) > 0.5*v(vdig,vss))

* sink of five segments, each with an rc-slewed gate, about 445 ns from 10 to 90% with the segments 100 ns apart
bgate0_target gate0_target vss v = (v(fire0,vss) > 0.5*v(vdig,vss)) && (v(test_en,vss) > 0.5*v(vdig,vss))
rslew0 gate0_target gate0 100k
cslew0 gate0 vss 1p
bgate1_target gate1_target vss v = (v(fire1,vss) > 0.5*v(vdig,vss)) && (v(test_en,vss) > 0.5*v(vdig,vss))
rslew1 gate1_target gate1 100k
cslew1 gate1 vss 1p
bgate2_target gate2_target vss v = (v(fire2,vss) > 0.5*v(vdig,vss)) && (v(test_en,vss) > 0.5*v(vdig,vss))
rslew2 gate2_target gate2 100k
cslew2 gate2 vss 1p
bgate3_target gate3_target vss v = (v(fire3,vss) > 0.5*v(vdig,vss)) && (v(test_en,vss) > 0.5*v(vdig,vss))
rslew3 gate3_target gate3 100k
cslew3 gate3 vss 1p
bgate4_target gate4_target vss v = (v(fire4,vss) > 0.5*v(vdig,vss)) && (v(test_en,vss) > 0.5*v(vdig,vss))
rslew4 gate4_target gate4 100k
cslew4 gate4 vss 1p
bsink vout vss i = 4.4m * (v(gate0,vss) + v(gate1,vss) + v(gate2,vss) + v(gate3,vss) + v(gate4,vss))

* window comparators, inputs swapped by check
buv_compare uv_compare vss v = (v(test_en,vss) > 0.5*v(vdig,vss)) && ((v(vout,vss) < v(thr_lo,vss)) != (v(check,vss) > 0.5*v(vdig,vss)))
bov_compare ov_compare vss v = (v(test_en,vss) > 0.5*v(vdig,vss)) && ((v(vout,vss) > v(thr_hi,vss)) != (v(check,vss) > 0.5*v(vdig,vss)))
bfull full vss v = 4.4m * (v(gate0,vss) + v(gate1,vss) + v(gate2,vss) + v(gate3,vss) + v(gate4,vss)) > 18m

* flag latches, set at power-up
asense [uv_compare ov_compare full clear] [uv_active_d ov_active_d full_d clear_d] standin_sense
auv_delay uv_active_d uv_set_d standin_comparator_delay
aov_delay ov_active_d ov_set_d standin_comparator_delay
ahigh high_d standin_high
alow low_d standin_low
auv uv_set_d clear_d high_d low_d low_d uv_d uv_n_d standin_latch
aov ov_set_d clear_d high_d low_d low_d ov_d ov_n_d standin_latch
afired full_d clear_d high_d low_d low_d fired_d fired_n_d standin_latch
aflags [uv_d ov_d fired_d] [uv_drive ov_drive fired_drive] standin_drive
ruv uv_drive uv_flag 1k
rov ov_drive ov_flag 1k
rfired fired_drive fired 1k

.model standin_sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=100p fall_delay=100p)
.model standin_comparator_delay d_buffer(rise_delay=300n fall_delay=100p)
.model standin_high d_pullup
.model standin_low d_pulldown
.model standin_latch d_srlatch(sr_delay=100p enable_delay=100p set_delay=100p reset_delay=100p ic=1 rise_delay=100p fall_delay=100p)
.model standin_drive dac_bridge(out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=5n t_fall=5n)
.ends
