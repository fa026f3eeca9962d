vsupply vin 0 {vdd}
ven en 0 {vdig}
vref vref 0 0.6
vfb fb 0 dc 0.6
vgate gate 0 dc @gate_light@ ac 0
vbias ibias 0 0.55
xea vin 0 en vref fb gate ibias en_hv colza_ea

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let bias_current = i(vbias)
echo "fit ea_bias_current = $&bias_current"

* output capacitance at 1 MHz
alter @vgate[acmag] = 1
ac lin 1 1meg 1meg
let c_gate = imag(i(vgate)) / (2 * pi * 1e6)
echo "fit ea_c_gate = $&c_gate"

* transfer at light and heavy load gate voltages, current into the gate node
dc vfb 0.45 0.75 0.001
let gate_current = i(vgate)
wrdata ea_light.txt gate_current
alter vgate dc = @gate_heavy@
dc vfb 0.45 0.75 0.001
let gate_current = i(vgate)
wrdata ea_heavy.txt gate_current

* output resistance at balance
alter vfb dc = 0.6
dc vgate @gate_low@ @gate_high@ 0.01
let gate_current = i(vgate)
wrdata ea_rout.txt gate_current
.endc
.end
