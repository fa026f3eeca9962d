colza_test alone, self-check, sink firing and flag excursions

* supplies
vsupply vin 0 {vdd}
vdigital vdig 0 {vdig}

* output node, driven through a few ohms so the sink can pull its current
vout_source vout_drive 0 pwl(0 1.2 13.5u 1.2 13.7u 0.9 14.5u 0.9 14.7u 1.2 15.5u 1.2 15.7u 1.5 16.5u 1.5 16.7u 1.2)
rout vout_drive vout 2

* reference and thresholds through their source impedance
vref_source vref_drive 0 0.6
rref vref_drive vref 10k
vlow_source thr_lo_drive 0 1.0
rlow thr_lo_drive thr_lo 10k
vhigh_source thr_hi_drive 0 1.4
rhigh_bench thr_hi_drive thr_hi 10k

* digital inputs with 5 ns edges through 1 kOhm
vtest_en_source test_en_drive 0 pwl(0 0 0.5u 0 0.505u {vdig} 17.5u {vdig} 17.505u 0)
rtest_en test_en_drive test_en 1k
vcheck_source check_drive 0 pwl(0 0 3u 0 3.005u {vdig} 4u {vdig} 4.005u 0)
rcheck check_drive check 1k
* fire0 to fire4 100 ns apart, as the sequencer steps them
vfire0_source fire0_drive 0 pwl(0 0 5u 0 5.005u {vdig} 11u {vdig} 11.005u 0)
rfire0 fire0_drive fire0 1k
vfire1_source fire1_drive 0 pwl(0 0 5.1u 0 5.105u {vdig} 11.1u {vdig} 11.105u 0)
rfire1 fire1_drive fire1 1k
vfire2_source fire2_drive 0 pwl(0 0 5.2u 0 5.205u {vdig} 11.2u {vdig} 11.205u 0)
rfire2 fire2_drive fire2 1k
vfire3_source fire3_drive 0 pwl(0 0 5.3u 0 5.305u {vdig} 11.3u {vdig} 11.305u 0)
rfire3 fire3_drive fire3 1k
vfire4_source fire4_drive 0 pwl(0 0 5.4u 0 5.405u {vdig} 11.4u {vdig} 11.405u 0)
rfire4 fire4_drive fire4 1k
vclear_source clear_drive 0 pwl(0 0 2.5u 0 2.505u {vdig} 2.6u {vdig} 2.605u 0
+ 4.3u 0 4.305u {vdig} 4.4u {vdig} 4.405u 0
+ 13u 0 13.005u {vdig} 13.1u {vdig} 13.105u 0
+ 15u 0 15.005u {vdig} 15.1u {vdig} 15.105u 0
+ 17u 0 17.005u {vdig} 17.1u {vdig} 17.105u 0)
rclear clear_drive clear 1k

xdut vin 0 vdig vout vref thr_lo thr_hi test_en check fire0 fire1 fire2 fire3 fire4 clear uv_flag ov_flag fired colza_test

* sequencer input pins and their wires
cuv uv_flag 0 20f
cov ov_flag 0 20f
cfired fired 0 20f

.csparam digital_level = {vdig}

.control
set num_threads=1
save i(vsupply) i(vout_source) v(uv_flag) v(ov_flag) v(fired) v(vout) v(xdut.ref_node)
* a 5 ns step cap reads the sink's level and edges and the flags as 2 ns does
tran 5n 19.5u

let supply_ua = -1e6 * i(vsupply)
let sink_ma = -1e3 * i(vout_source)
let half = digital_level / 2

* operating point before the stimulus
* the enabled cell draws about 840 uA at typical, so 400 uA is the alive threshold
meas tran on_ua avg supply_ua from=2.2u to=2.45u
meas tran ref_v find v(xdut.ref_node) at=2.45u
meas tran vout_v find v(vout) at=2.45u
let alive = (on_ua gt 400) & (abs(ref_v - 0.6) lt 0.03) & (abs(vout_v - 1.2) lt 0.036)

* self-check
meas tran uv_start find v(uv_flag) at=2.8u
meas tran ov_start find v(ov_flag) at=2.8u
meas tran fired_start find v(fired) at=2.8u
meas tran uv_check find v(uv_flag) at=3.95u
meas tran ov_check find v(ov_flag) at=3.95u
meas tran uv_cleared find v(uv_flag) at=4.6u
meas tran ov_cleared find v(ov_flag) at=4.6u
meas tran fired_cleared find v(fired) at=4.6u
let selfcheck_ok = (uv_start lt half) & (ov_start lt half) & (uv_check gt half) & (ov_check gt half) & (uv_cleared lt half) & (ov_cleared lt half)

* sink edges and plateau
meas tran plateau_ma avg sink_ma from=9.5u to=10.9u
let low_ma = 0.1 * plateau_ma
let high_ma = 0.9 * plateau_ma
meas tran rise_low when sink_ma=$&low_ma rise=1 from=5u to=11u
meas tran rise_high when sink_ma=$&high_ma rise=1 from=5u to=11u
meas tran fall_high when sink_ma=$&high_ma fall=1 from=11u to=12.9u
meas tran fall_low when sink_ma=$&low_ma fall=1 from=11u to=12.9u
let sink_rise_ns = 1e9 * (rise_high - rise_low)
let sink_fall_ns = 1e9 * (fall_low - fall_high)
meas tran fired_end find v(fired) at=10.95u
let fired_ok = (fired_start lt half) & (fired_cleared lt half) & (fired_end gt half) & (plateau_ma gt 20)

* real excursions
meas tran uv_low find v(uv_flag) at=14.45u
meas tran ov_low find v(ov_flag) at=14.45u
meas tran uv_high find v(uv_flag) at=16.45u
meas tran ov_high find v(ov_flag) at=16.45u
let uv_ok = (uv_low gt half) & (ov_low lt half)
let ov_ok = (ov_high gt half) & (uv_high lt half)

* quiescent current with test_en low
meas tran iq_off avg supply_ua from=18.5u to=19.5u

echo "operating point: supply $&on_ua uA, reference node $&ref_v V, output $&vout_v V"
if alive
  echo "sink_ma = $&plateau_ma"
  echo "sink_rise_ns = $&sink_rise_ns"
  echo "sink_fall_ns = $&sink_fall_ns"
  echo "selfcheck_ok = $&selfcheck_ok"
  echo "uv_ok = $&uv_ok"
  echo "ov_ok = $&ov_ok"
  echo "fired_ok = $&fired_ok"
  echo "iq_off_ua = $&iq_off"
end
.endc
.end
