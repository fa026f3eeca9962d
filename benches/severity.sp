colza-rail test severity, the specification's step and the test cell's own step on one part
.include cells/colza_ea.sp
.include cells/colza_fda.sp
.include cells/colza_pass.sp
.include cells/colza_trim.sp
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

.include benches/trim_code.sp

* wired as colza_ldo, with a probe on the test cell's sink
xea vin 0 en vref fb gate ibias en_hv colza_ea
xpass vin 0 vout vout gate colza_pass
xtrim vin 0 vdig vout fb trim0 trim1 trim2 trim3 range range_hv colza_trim
xfda vin 0 vout vout gate ibias en_hv colza_fda
xtest vin 0 vdig test_sink vref thr_lo thr_hi test_en check fire0 fire1 fire2 fire3 fire4 clear uv_flag ov_flag fired colza_test
vtest_sink vout test_sink 0

* domain load and the specification's step, timed as in the step bench
xcl vout 0 cap_cmim w=365.15u l=365.15u
iload vout 0 pwl(0 0.1m 2u 0.1m 2.5u 20m 8.5u 20m 9u 0.1m)

* test cell woken at 12 us, then fire0 to fire4 one clock period apart and held 6 us, as the sequencer drives them
vlow low_src 0 0
rcheck low_src check 1k
rclear low_src clear 1k
vtest_en test_en_src 0 pwl(0 0 12u 0 12.005u {vdig})
rtest_en test_en_src test_en 1k
vfire0 fire0_src 0 pwl(0 0 14u 0 14.005u {vdig} 20u {vdig} 20.005u 0)
rfire0 fire0_src fire0 1k
vfire1 fire1_src 0 pwl(0 0 14.1u 0 14.105u {vdig} 20.1u {vdig} 20.105u 0)
rfire1 fire1_src fire1 1k
vfire2 fire2_src 0 pwl(0 0 14.2u 0 14.205u {vdig} 20.2u {vdig} 20.205u 0)
rfire2 fire2_src fire2 1k
vfire3 fire3_src 0 pwl(0 0 14.3u 0 14.305u {vdig} 20.3u {vdig} 20.305u 0)
rfire3 fire3_src fire3 1k
vfire4 fire4_src 0 pwl(0 0 14.4u 0 14.405u {vdig} 20.4u {vdig} 20.405u 0)
rfire4 fire4_src fire4 1k

.control
set num_threads=1
save v(vout) v(ibias) i(vtest_sink)
* a 5 ns step cap moves both dips by under 0.5 mV and each ratio by under 0.002 from 2 ns, in 60% of the time
tran 5n 26u

* operating point before each step
meas tran spec_pre avg v(vout) from=1.5u to=2u
meas tran spec_bias find v(ibias) at=1.9u
meas tran test_pre avg v(vout) from=13.5u to=14u
meas tran test_bias find v(ibias) at=13.9u
meas tran test_idle avg i(vtest_sink) from=13.5u to=14u
meas tran test_full avg i(vtest_sink) from=18u to=19.9u
let spec_ready = abs(spec_pre - 1.2) lt 0.036 and spec_bias gt 0.3
let test_ready = abs(test_pre - 1.2) lt 0.036 and test_bias gt 0.3 and abs(test_idle) lt 10u and test_full gt 20m

* each step's excursions from its own starting level
meas tran spec_low min v(vout) from=2u to=12u
meas tran spec_high max v(vout) from=2u to=12u
meas tran test_low min v(vout) from=14u to=26u
meas tran test_high max v(vout) from=14u to=26u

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
  echo "no figure: vout $&spec_pre V and bias $&spec_bias V before the specification's step, vout $&test_pre V, bias $&test_bias V and sink $&test_full A around the test step"
end
.endc
.end
