vsupply vin 0 {vdd}
vdigital vdig 0 {vdig}
vref vref 0 0.6
vthl thr_lo 0 1.0
vthh thr_hi 0 1.4
vtest_en test_en 0 0
vcheck check 0 0
vclear clear 0 0
vfire0 fire0 0 0
vfire1 fire1 0 0
vfire2 fire2 0 0
vfire3 fire3 0 0
vfire4 fire4 0 0
vtest_out vout_test 0 dc 1.2 ac 0
xtest vin 0 vdig vout_test vref thr_lo thr_hi test_en check fire0 fire1 fire2 fire3 fire4 clear uv_flag ov_flag fired colza_test
vload_out vout_load 0 dc 1.2 ac 0
xcl vout_load 0 cap_cmim w=365.15u l=365.15u

.control
set num_threads=1
op
alter @vtest_out[acmag] = 1
ac lin 1 1meg 1meg
let c_test = imag(i(vtest_out)) / (2 * pi * 1e6)
echo "fit test_c_vout = $&c_test"
alter @vtest_out[acmag] = 0
alter @vload_out[acmag] = 1
ac lin 1 1meg 1meg
let c_load = imag(i(vload_out)) / (2 * pi * 1e6)
echo "fit load_c = $&c_load"
.endc
.end
