colza_ea block bench, closed loop with the pass device and its load

.options method=gear reltol=1e-4

* supplies and sources
vsupply vin 0 {vdd}
vsense_ea vin vin_ea 0
venable enable_source 0 pwl(0 0 1u 0 1.005u {vdig})
renable enable_source en 1k
vreference reference_source 0 0.6
rreference reference_source vref 10k

* error amplifier
xea vin_ea 0 en vref fb gate_ea ibias en_hv colza_ea
vsense_gate gate_ea gate 0

* pass device, compensation and divider
xpass vout gate vin vin sg13_hv_pmos w=1600u l=0.45u ng=160
xmiller vout gate cap_cmim w=81.65u l=81.65u
xdivider_top vout fb 0 rhigh w=4u l=70u
xdivider_bottom fb 0 0 rhigh w=4u l=70u

* detector bias diode
vsense_bias ibias ibias_diode 0
xdetector_diode ibias_diode ibias_diode 0 0 sg13_hv_nmos w=2u l=2u ng=1

* 200 pF load and a sink stepping 1, 0.1, 10 and 0.1 mA after start-up
xload vout 0 cap_cmim w=365.15u l=365.15u
vload_level load_level 0 pwl(0 1m 40u 1m 40.5u 0.1m 50u 0.1m 50.5u 10m 65u 10m 65.5u 0.1m)
* the sink fades out below 0.1 V, because an ideal sink would pull the output negative before start-up
bload vout 0 i = v(load_level) * (1 - exp(-max(v(vout), 0) / 0.05))

.save v(vout) v(en) v(xea.soft) i(vsense_ea) i(vsense_gate) i(vsense_bias)

.control
set num_threads=1
tran 10n 80u

meas tran iq_disabled avg i(vsense_ea) from=0.2u to=0.9u
meas tran iq avg i(vsense_ea) from=36u to=40u
meas tran vout_settled avg v(vout) from=36u to=40u
meas tran ibias_settled avg i(vsense_bias) from=36u to=40u
meas tran t_enable when v(en)=0.5 rise=1
meas tran t_reach when v(vout)=1.14 rise=1
meas tran t_soft when v(xea.soft)=0.9 rise=1
meas tran ibias_early find i(vsense_bias) at=t_soft
meas tran vout_peak max v(vout) from=1u to=40u
meas tran sink_peak min i(vsense_gate) from=50u to=60u
meas tran source_peak max i(vsense_gate) from=65u to=75u
meas tran vout_final_min min v(vout) from=76u to=80u
meas tran vout_final_max max v(vout) from=76u to=80u

let iq_ua = iq * 1e6
let alive = (iq_ua gt 4) & (abs(vout_settled - 1.2) lt 0.036) & (ibias_settled gt 0.5e-6)
if alive
  let vout_v = vout_settled
  let t95_us = (t_reach - t_enable) * 1e6
  let peak_v = vout_peak
  let ibias_ua = ibias_settled * 1e6
  let ibias_early_ua = ibias_early * 1e6
  let slew_sink_ua = -sink_peak * 1e6
  let slew_source_ua = source_peak * 1e6
  let slew_ua = min(slew_sink_ua, slew_source_ua)
  let iq_disabled_ua = iq_disabled * 1e6
  let ripple_final_mv = (vout_final_max - vout_final_min) * 1e3
  echo "iq_ua = $&iq_ua"
  echo "iq_disabled_ua = $&iq_disabled_ua"
  echo "vout_v = $&vout_v"
  echo "t95_us = $&t95_us"
  echo "peak_v = $&peak_v"
  echo "ibias_ua = $&ibias_ua"
  echo "ibias_early_ua = $&ibias_early_ua"
  echo "slew_sink_ua = $&slew_sink_ua"
  echo "slew_source_ua = $&slew_source_ua"
  echo "slew_ua = $&slew_ua"
  echo "ripple_final_mv = $&ripple_final_mv"
end
.endc

.end
