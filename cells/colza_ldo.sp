.subckt colza_ldo vin vss vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired trim0 trim1 trim2 trim3 range
xea vin vss en vref fb gate ibias en_hv colza_ea
xpass vin vss vout vout gate colza_pass
xtrim vin vss vdig vout fb trim0 trim1 trim2 trim3 range range_hv colza_trim
xfda vin vss vout vout gate ibias en_hv colza_fda
xtest vin vss vdig vout vref thr_lo thr_hi test_en check fire0 fire1 fire2 fire3 fire4 clear uv_flag ov_flag fired colza_test
.ends
