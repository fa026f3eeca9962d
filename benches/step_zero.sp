colza-rail load step from no load, 0 to 20 mA in 500 ns and back
.include cells/colza_ldo.sp
.include benches/sources.sp
ven en_src 0 {vdig}
ren en_src en 1k

xdut vin 0 vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired trim0 trim1 trim2 trim3 range colza_ldo

* domain load and the step, edges at 2 and 8.5 us
xcl vout 0 cap_cmim w=365.15u l=365.15u
iload vout 0 pwl(0 0 2u 0 2.5u 20m 8.5u 20m 9u 0)

.control
set num_threads=1
save v(vout) v(xdut.gate) v(xdut.ibias)
tran 2n 16u
meas tran vpre avg v(vout) from=1.5u to=2u
meas tran ibias_pre find v(xdut.ibias) at=1.9u
meas tran vlow min v(vout) from=2u to=16u
meas tran vhigh max v(vout) from=2u to=16u
if abs(vpre - 1.2) lt 0.036 and ibias_pre gt 0.3
  let undershoot = 1000*(vpre - vlow)
  let overshoot = 1000*(vhigh - vpre)
  echo "undershoot_mv = $&undershoot"
  echo "overshoot_mv = $&overshoot"
  set wr_singlescale
  set wr_vecnames
  wrdata step_wave.txt v(vout) v(xdut.gate)
else
  echo "no figure: vout $&vpre V, detector bias $&ibias_pre V before the step"
end
.endc
.end
