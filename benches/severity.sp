colza-rail test severity, the specification's step and the test cell's own step on one part
.include cells/colza_ea.sp
.include cells/colza_fda.sp
.include cells/colza_pass.sp
.include cells/colza_test.sp
.include cells/colza_ldo.sp

* supplies, reference and thresholds
vin vin 0 {vdd}
vdig vdig 0 {vdig}
vref vref_src 0 0.6
rref vref_src vref 10k
vthl thr_lo_src 0 1.0
rthl thr_lo_src thr_lo 10k
vthh thr_hi_src 0 1.4
rthh thr_hi_src thr_hi 10k
ven en_src 0 {vdig}
ren en_src en 1k

* wired as colza_ldo, with a probe on the test cell's sink
xea vin 0 en vref fb gate ibias colza_ea
xpass vin 0 vout vout gate fb colza_pass
xfda vin 0 vout vout gate ibias colza_fda
xtest vin 0 vdig test_sink vref thr_lo thr_hi test_en check fire0 fire1 fire2 fire3 fire4 clear uv_flag ov_flag fired colza_test
vtest_sink vout test_sink 0

* domain load and the specification's step, edges at 2 and 5 us
xcl vout 0 cap_cmim w=365.15u l=365.15u
iload vout 0 pwl(0 0.1m 2u 0.1m 2.5u 20m 5u 20m 5.5u 0.1m)

* test cell woken at 6 us, fire0 to fire4 one clock period apart from 8 us, falling from 11 us
vlow low_src 0 0
rcheck low_src check 1k
rclear low_src clear 1k
vtest_en test_en_src 0 pwl(0 0 6u 0 6.005u {vdig})
rtest_en test_en_src test_en 1k
vfire0 fire0_src 0 pwl(0 0 8u 0 8.005u {vdig} 11u {vdig} 11.005u 0)
rfire0 fire0_src fire0 1k
vfire1 fire1_src 0 pwl(0 0 8.1u 0 8.105u {vdig} 11.1u {vdig} 11.105u 0)
rfire1 fire1_src fire1 1k
vfire2 fire2_src 0 pwl(0 0 8.2u 0 8.205u {vdig} 11.2u {vdig} 11.205u 0)
rfire2 fire2_src fire2 1k
vfire3 fire3_src 0 pwl(0 0 8.3u 0 8.305u {vdig} 11.3u {vdig} 11.305u 0)
rfire3 fire3_src fire3 1k
vfire4 fire4_src 0 pwl(0 0 8.4u 0 8.405u {vdig} 11.4u {vdig} 11.405u 0)
rfire4 fire4_src fire4 1k

.control
set num_threads=1
save v(vout) v(ibias) i(vtest_sink)
tran 2n 13.5u

* operating point before each stimulus
meas tran spec_pre avg v(vout) from=1.5u to=2u
meas tran spec_bias find v(ibias) at=1.9u
meas tran test_pre avg v(vout) from=7.5u to=8u
meas tran test_bias find v(ibias) at=7.9u
let spec_ready = abs(spec_pre - 1.2) lt 0.036 and spec_bias gt 0.3
let test_ready = abs(test_pre - 1.2) lt 0.036 and test_bias gt 0.3

* excursions of each step from its own starting level
meas tran spec_low min v(vout) from=2u to=6u
meas tran spec_high max v(vout) from=2u to=6u
meas tran test_low min v(vout) from=8u to=13.5u
meas tran test_high max v(vout) from=8u to=13.5u

if spec_ready and test_ready
  let spec_under = 1000 * (spec_pre - spec_low)
  let spec_over = 1000 * (spec_high - spec_pre)
  let test_under = 1000 * (test_pre - test_low)
  let test_over = 1000 * (test_high - test_pre)
  let under_ratio = test_under / spec_under
  let over_ratio = test_over / spec_over
  echo "spec_undershoot_mv = $&spec_under"
  echo "spec_overshoot_mv = $&spec_over"
  echo "test_undershoot_mv = $&test_under"
  echo "test_overshoot_mv = $&test_over"
  echo "undershoot_ratio = $&under_ratio"
  echo "overshoot_ratio = $&over_ratio"
  let test_sink_ma = 1000 * i(vtest_sink)
  set wr_singlescale
  set wr_vecnames
  wrdata severity_wave.txt v(vout) test_sink_ma
else
  echo "no figure: vout $&spec_pre V and bias $&spec_bias V before the specification's step, vout $&test_pre V and bias $&test_bias V before the test step"
end
.endc
.end
