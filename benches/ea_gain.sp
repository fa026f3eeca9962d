colza_ea open-loop gain and transconductance


* supplies and enable, high in the operating point
vsupply vin 0 {vdd}
venable enable_source 0 dc {vdig} pwl(0 0 1u 0 1.005u {vdig})
renable enable_source en 1k

* open-loop gain into 10 pF
* the 1 GOhm and 1 F path closes the loop at dc only and parks the gate near vdd - 0.7 V
vsense_gain vin vin_gain 0
xgain vin_gain 0 en reference_gain feedback_gain gate_gain ibias_gain en_hv_gain colza_ea
xgain_load gate_gain 0 cap_cmim w=81.65u l=81.65u
rhold gate_gain hold 1g
chold hold 0 1
vshift hold shifted {vdd - 1.3}
rreference_gain shifted reference_gain 10k
vfeedback_gain feedback_source_gain 0 dc 0.6 ac 1
rfeedback_gain feedback_source_gain feedback_gain 12k
xgain_diode ibias_gain ibias_gain 0 0 sg13_hv_nmos w=2u l=2u ng=1

* transconductance into a gate held at vdd - 0.7 V
vsense_gm vin vin_gm 0
xgm vin_gm 0 en reference_gm feedback_gm gate_gm ibias_gm en_hv_gm colza_ea
vgate_gm gate_gm 0 {vdd - 0.7}
vreference_gm reference_source_gm 0 0.6
rreference_gm reference_source_gm reference_gm 10k
vfeedback_gm feedback_source_gm 0 dc 0.6 ac 1
rfeedback_gm feedback_source_gm feedback_gm 12k
xgm_diode ibias_gm ibias_gm 0 0 sg13_hv_nmos w=2u l=2u ng=1

.save v(vin) v(gate_gain) v(feedback_gain) v(feedback_gm) i(vsense_gain) i(vsense_gm) i(vgate_gm)

.control
set num_threads=1

* the transient starts disabled, so it proves that the bias starts on its own
tran 100n 40u
meas tran iq_tran avg i(vsense_gm) from=36u to=40u

op
let iq_op = i(vsense_gm)
let iq_gain_op = i(vsense_gain)
let gate_offset = v(gate_gain) - v(vin) + 0.7

ac dec 10 1 100meg
let gain = mag(v(gate_gain) / v(feedback_gain))
let gm = mag(i(vgate_gm) / v(feedback_gm))
meas ac gain_low find gain at=10
meas ac gm_low find gm at=10

* small-signal figures count only if the operating point is the live state that the transient reached
let iq_alive = tran1.iq_tran
let alive = (iq_alive gt 4e-6) & (abs(op1.iq_op - iq_alive) lt 0.2 * iq_alive) & (abs(op1.iq_gain_op - iq_alive) lt 0.2 * iq_alive) & (abs(op1.gate_offset) lt 0.1)
if alive
  let gain_db = 20 * log10(gain_low)
  let gm_us = gm_low * 1e6
  echo "gain_db = $&gain_db"
  echo "gm_us = $&gm_us"
end
.endc

.end
