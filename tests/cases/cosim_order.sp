colza_seq through d_cosim with a stand-in test cell

.param vdig = 1.2

* bench signals
* half of vdig, read back by the measurements
vhalf half 0 {vdig/2}
vclk clk_source 0 pulse(0 {vdig} 0 5n 5n 45n 100n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 550n 0 555n {vdig})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 1.03u 0 1.035u {vdig} 1.53u {vdig} 1.535u 0)
rstart start_source start 1k

* sequencer
ainputs [clk rst_n start uv_flag ov_flag fired] [clk_d rst_n_d start_d uv_flag_d ov_flag_d fired_d] to_digital
aseq [clk_d rst_n_d start_d uv_flag_d ov_flag_d fired_d] [test_en_d check_d clear_d fire0_d fire1_d fire2_d fire3_d fire4_d done_d pass_d] sequencer
aoutputs [test_en_d check_d clear_d fire0_d fire1_d fire2_d fire3_d fire4_d done_d pass_d] [test_en_drive check_drive clear_drive fire0_drive fire1_drive fire2_drive fire3_drive fire4_drive done_drive pass_drive] to_analog
rtest_en test_en_drive test_en 1k
rcheck check_drive check 1k
rclear clear_drive clear 1k
rfire0 fire0_drive fire0 1k
rfire1 fire1_drive fire1 1k
rfire2 fire2_drive fire2 1k
rfire3 fire3_drive fire3 1k
rfire4 fire4_drive fire4 1k
rdone done_drive done 1k
rpass pass_drive pass 1k
ctest_en test_en 0 20f
ccheck check 0 20f
cclear clear 0 20f
cfire0 fire0 0 20f
cfire1 fire1 0 20f
cfire2 fire2 0 20f
cfire3 fire3 0 20f
cfire4 fire4 0 20f
cdone done 0 20f
cpass pass 0 20f

.model sequencer d_cosim(simulation="./colza_seq_cosim.so" delay=100p)
.model to_digital adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=5n t_fall=5n)

* stand-in test cell, flags set at power-up
acell_inputs [check clear fire4] [check_s clear_s fire_s] to_digital
ahigh high pullup
alow low pulldown
acompare check_s compared comparator_delay
aload fire_s loaded sink_delay
auv compared clear_s high low low uv_s uv_n flag_latch
aov compared clear_s high low low ov_s ov_n flag_latch
afired loaded clear_s high low low fired_s fired_n flag_latch
aflags [uv_s ov_s fired_s] [uv_drive ov_drive fired_drive] to_analog
ruv uv_drive uv_flag 10k
rov ov_drive ov_flag 10k
rfired fired_drive fired 10k
cuv uv_flag 0 20f
cov ov_flag 0 20f
cfired fired 0 20f

.model pullup d_pullup
.model pulldown d_pulldown
.model comparator_delay d_buffer(rise_delay=300n fall_delay=100p)
.model sink_delay d_buffer(rise_delay=600n fall_delay=100p)
.model flag_latch d_srlatch(sr_delay=100p enable_delay=100p set_delay=100p reset_delay=100p ic=1 rise_delay=100p fall_delay=100p)

.control
set num_threads=1

* d_cosim opens its library in the working folder when the run starts, and a model line takes no variable
setcs library_folder = "$ROOT/build"
cd $library_folder
tran 2n 20u

let half = v(half)[0]
let t_start = -1
let t_test_en = -1
let t_clear = -1
let t_check = -1
let t_fire0 = -1
let t_fire0_fall = -1
let t_fire1 = -1
let t_fire1_fall = -1
let t_fire2 = -1
let t_fire2_fall = -1
let t_fire3 = -1
let t_fire3_fall = -1
let t_fire4 = -1
let t_fire4_fall = -1
let t_done = -1
let early_test_en = 1
meas tran t_start when v(start)=$&half rise=1
meas tran t_test_en when v(test_en)=$&half rise=1
meas tran t_clear when v(clear)=$&half rise=1
meas tran t_check when v(check)=$&half rise=1
meas tran t_fire0 when v(fire0)=$&half rise=1
meas tran t_fire0_fall when v(fire0)=$&half fall=1
meas tran t_fire1 when v(fire1)=$&half rise=1
meas tran t_fire1_fall when v(fire1)=$&half fall=1
meas tran t_fire2 when v(fire2)=$&half rise=1
meas tran t_fire2_fall when v(fire2)=$&half fall=1
meas tran t_fire3 when v(fire3)=$&half rise=1
meas tran t_fire3_fall when v(fire3)=$&half fall=1
meas tran t_fire4 when v(fire4)=$&half rise=1
meas tran t_fire4_fall when v(fire4)=$&half fall=1
meas tran t_done when v(done)=$&half rise=1
meas tran early_test_en max v(test_en) from=0 to=1u
meas tran pass_level find v(pass) at=19.9u

let test_en_delay = t_test_en - t_start
let wake_time = t_clear - t_test_en
let check_delay = t_check - t_test_en
let fire_delay = t_fire0 - t_test_en
let done_delay = t_done - t_test_en
let pass_bit = pass_level gt half
print test_en_delay wake_time check_delay fire_delay done_delay pass_bit

* checks
let passed = 0
let failed = 0
if early_test_en lt half and t_test_en gt 0 and test_en_delay gt 150n and test_en_delay lt 450n
  let passed = passed + 1
else
  let failed = failed + 1
  echo FAIL test_en does not follow start
end
if abs(wake_time - 2u) lt 10n and abs(check_delay - 2.6u) lt 10n and abs(fire_delay - 4.6u) lt 10n
  let passed = passed + 1
else
  let failed = failed + 1
  echo FAIL clear check or fire out of place
end
* fire0 to fire4 in order, one clock apart on both edges
let steps_ok = 1
if abs(t_fire1 - t_fire0 - 100n) gt 10n or abs(t_fire1_fall - t_fire0 - 6u - 100n) gt 10n
  let steps_ok = 0
end
if abs(t_fire2 - t_fire0 - 200n) gt 10n or abs(t_fire2_fall - t_fire0 - 6u - 200n) gt 10n
  let steps_ok = 0
end
if abs(t_fire3 - t_fire0 - 300n) gt 10n or abs(t_fire3_fall - t_fire0 - 6u - 300n) gt 10n
  let steps_ok = 0
end
if abs(t_fire4 - t_fire0 - 400n) gt 10n or abs(t_fire4_fall - t_fire0 - 6u - 400n) gt 10n
  let steps_ok = 0
end
if t_fire0 gt 0 and abs(t_fire0_fall - t_fire0 - 6u) lt 10n and steps_ok eq 1
  let passed = passed + 1
else
  let failed = failed + 1
  echo FAIL fire0 to fire4 out of order or out of step
end
if t_done gt 0 and abs(done_delay - 16.6u) lt 10n and pass_bit eq 1
  let passed = passed + 1
else
  let failed = failed + 1
  echo FAIL done or pass missing
end

echo "$&passed passed, $&failed failed"
if failed gt 0
  quit 1
end
quit 0
.endc

.end
