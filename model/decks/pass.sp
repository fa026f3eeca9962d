.param vsd_mid={vdd - 1.2}
vsupply vin 0 {vdd}
vsg vin gate dc 0.85 ac 0
vsd vin drain dc {vsd_mid} ac 0
vdivider vout 0 dc 1.2 ac 0
xpass vin 0 vout drain gate colza_pass

* the divider at trim code 8 (trim3 high) and load range 0
vdigital vdig 0 {vdig}
vtrim_high trim3 0 {vdig}
vtrim_low trim_low 0 0
xtrim vin 0 vdig vout fb trim_low trim_low trim_low trim3 trim_low range_hv colza_trim

.control
set num_threads=1
set wr_vecnames
op
let divider_current = i(vdivider)
echo "fit divider_current = $&divider_current"

* port capacitances at 1 MHz, one port driven at a time
alter @vsg[acmag] = 1
ac lin 1 1meg 1meg
let c_gate_total = imag(i(vsg)) / (2 * pi * 1e6)
let c_gate_drain = imag(i(vsd)) / (2 * pi * 1e6)
let c_gate_vout = imag(i(vdivider)) / (2 * pi * 1e6)
echo "fit pass_c_gate_total = $&c_gate_total"
echo "fit pass_c_gate_drain = $&c_gate_drain"
echo "fit pass_c_gate_vout = $&c_gate_vout"
alter @vsg[acmag] = 0
alter @vsd[acmag] = 1
ac lin 1 1meg 1meg
let c_drain_total = imag(i(vsd)) / (2 * pi * 1e6)
echo "fit pass_c_drain_total = $&c_drain_total"
alter @vsd[acmag] = 0
alter @vdivider[acmag] = 1
ac lin 1 1meg 1meg
let c_vout_total = imag(i(vdivider)) / (2 * pi * 1e6)
echo "fit pass_c_vout_total = $&c_vout_total"

* drain current table, vsg inner and vsd outer
dc vsg 0 2.0 0.01 vsd 0 2.0 0.05
let vsg_value = v(vin) - v(gate)
let vsd_value = v(vin) - v(drain)
let drain_current = -i(vsd)
wrdata pass_table.txt vsg_value vsd_value drain_current
.endc
.end
