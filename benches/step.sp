colza-rail load step, 0.1 to 20 mA in 500 ns and back
.include cells/colza_ea.sp
.include cells/colza_fda.sp
.include cells/colza_pass.sp
.include cells/colza_trim.sp
.include cells/colza_test.sp
.include cells/colza_ldo.sp

.include benches/sources.sp
ven en_src 0 {vdig}
ren en_src en 1k

* wired as colza_ldo, with probes on the detector's outputs for its rest current
xea vin 0 en vref fb gate ibias en_hv colza_ea
xpass vin 0 vout vout gate colza_pass
xtrim vin 0 vdig vout fb trim0 trim1 trim2 trim3 range range_hv colza_trim
xfda vin 0 vout inject fda_gate ibias en_hv colza_fda
xtest vin 0 vdig vout vref thr_lo thr_hi test_en check fire0 fire1 fire2 fire3 fire4 clear uv_flag ov_flag fired colza_test
vinject inject vout 0
vfda_gate fda_gate gate 0

* domain load and the step, edges at 2 and 8.5 us
xcl vout 0 cap_cmim w=365.15u l=365.15u
iload vout 0 pwl(0 0.1m 2u 0.1m 2.5u 20m 8.5u 20m 9u 0.1m)

.control
set num_threads=1
save v(vout) v(gate) v(ibias) i(vinject) i(vfda_gate)
tran 2n 16u
meas tran vpre avg v(vout) from=1.5u to=2u
meas tran ibias_pre find v(ibias) at=1.9u
meas tran inject_rest avg i(vinject) from=1.5u to=2u
meas tran gate_rest avg i(vfda_gate) from=1.5u to=2u
meas tran vlow min v(vout) from=2u to=16u
meas tran vhigh max v(vout) from=2u to=16u
let regulated = abs(vpre - 1.2) lt 0.036
let alive = ibias_pre gt 0.3
if regulated and alive
  let undershoot = 1000*(vpre - vlow)
  let overshoot = 1000*(vhigh - vpre)
  let detector_rest = 1e6*(abs(inject_rest) + abs(gate_rest))
  echo "undershoot_mv = $&undershoot"
  echo "overshoot_mv = $&overshoot"
  echo "detector_rest_ua = $&detector_rest"
  set wr_singlescale
  set wr_vecnames
  wrdata step_wave.txt v(vout) v(gate)
else
  echo "no figure: vout $&vpre V, detector bias $&ibias_pre V before the step"
end
.endc
.end
