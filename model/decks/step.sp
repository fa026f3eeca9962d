.include @root@/benches/sources.sp
ven en_src 0 {vdig}
ren en_src en 1k

* wired as colza_ldo, with the gate at the top level
xea vin 0 en vref fb gate ibias en_hv colza_ea
xpass vin 0 vout vout gate colza_pass
xtrim vin 0 vdig vout fb trim0 trim1 trim2 trim3 range range_hv colza_trim
xfda vin 0 vout vout gate ibias en_hv colza_fda
xtest vin 0 vdig vout vref thr_lo thr_hi test_en check fire0 fire1 fire2 fire3 fire4 clear uv_flag ov_flag fired colza_test

* domain load and the step, edges at 2 and 8.5 us
xcl vout 0 cap_cmim w=365.15u l=365.15u
iload vout 0 pwl(0 0.1m 2u 0.1m 2.5u 20m 8.5u 20m 9u 0.1m)

.control
set num_threads=1
save v(vout) v(gate)
tran 2n 16u
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt v(vout) v(gate)
.endc
.end
