colza-rail load step, 0.1 to 20 mA in 500 ns
.include cells/colza_ldo.sp

.include benches/sources.sp
ven en_src 0 {vdig}
ren en_src en 1k

xdut vin 0 vout vref en vdig test_en check fire clear thr_lo thr_hi uv_flag ov_flag fired colza_ldo

* domain load
xcl vout 0 cap_cmim w=365.15u l=365.15u
iload vout 0 pwl(0 0.1m 5u 0.1m 5.5u 20m 25u 20m 25.5u 0.1m)

.control
set num_threads=1
save v(vout) v(xdut.ibias) v(xdut.gate)
tran 2n 45u
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt v(vout) v(xdut.gate)
meas tran vpre find v(vout) at=4.9u
meas tran ibias_pre find v(xdut.ibias) at=4.9u
meas tran vlow min v(vout) from=5u to=25u
meas tran vhold find v(vout) at=24.9u
meas tran vhigh max v(vout) from=25u to=45u
let regulated = abs(vpre - 1.2) lt 0.036
let alive = ibias_pre gt 0.3
if regulated and alive
  let undershoot = 1000*(vpre - vlow)
  let overshoot = 1000*(vhigh - vpre)
  echo "undershoot_mv = $&undershoot"
  echo "overshoot_mv = $&overshoot"
else
  echo "no figure: vout $&vpre V, detector bias $&ibias_pre V before the step"
end
.endc
.end
