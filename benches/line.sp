colza-rail supply step, 1.6 to 2.0 V in 1 us and back
.include cells/colza_ldo.sp

* input stepped at 2 and 10 us through the supply's own resistance, edges 1 us unless a sweep sets them
.param edge=1u
vin_src vin_src 0 pwl(0 1.6 2u 1.6 {2u+edge} 2.0 10u 2.0 {10u+edge} 1.6)
rin vin_src vin 0.5
ven en_src 0 {vdig}
ren en_src en 1k

.include benches/pins.sp
.include benches/trim_code.sp

xdut vin 0 vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired trim0 trim1 trim2 trim3 range colza_ldo

* domain load
xcl vout 0 cap_cmim w=365.15u l=365.15u
iload vout 0 {iload}

.control
set num_threads=1
save v(vout) v(xdut.gate) v(xdut.ibias)
* a 5 ns step cap reads the excursions within 0.1 mV and the settling within 3 ns of 2 ns, in half the time
tran 5n 18u
meas tran vpre avg v(vout) from=1.5u to=2u
meas tran ibias_pre find v(xdut.ibias) at=1.9u
if abs(vpre - 1.2) lt 0.036 and ibias_pre gt 0.3
  set wr_singlescale
  set wr_vecnames
  wrdata line_wave.txt v(vout) v(xdut.gate)
else
  echo "no figure: vout $&vpre V, detector bias $&ibias_pre V before the step"
end
.endc
.end
