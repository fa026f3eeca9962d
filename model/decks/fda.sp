vsupply vin 0 {vdd}
ibias_source vin ibias dc @bias_current@
vgate gate 0 dc @gate_hold@ ac 0
vout_source vout 0 dc 1.2 ac 0 pwl(@vout_pwl@)
vinject inject vout 0
xfda vin 0 vout inject gate ibias vin colza_fda

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
alter @vgate[acmag] = 1
ac lin 1 1meg 1meg
let c_gate = imag(i(vgate)) / (2 * pi * 1e6)
echo "fit fda_c_gate = $&c_gate"
alter @vgate[acmag] = 0
alter @vout_source[acmag] = 1
ac lin 1 1meg 1meg
let c_vout = imag(i(vout_source)) / (2 * pi * 1e6) + imag(i(vinject)) / (2 * pi * 1e6)
echo "fit fda_c_vout = $&c_vout"

* vout ramps, currents into the gate and into vout
tran 1n @stop@ 0 5n
let gate_current = i(vgate)
let inject_current = i(vinject)
linearize v(vout) v(xfda.sp) v(xfda.sn) gate_current inject_current
wrdata fda_wave.txt v(vout) v(xfda.sp) v(xfda.sn) gate_current inject_current
.endc
.end
