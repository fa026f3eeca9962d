colza-rail trim code change under 20 mA, 7 to 8 and back
.include cells/colza_ldo.sp
vin vin 0 {vdd}
ven en_src 0 {vdig}
ren en_src en 1k
.include benches/pins.sp

* code 7 (0111) to 8 (1000) at 2 us and back at 10 us, every bit at once, 2 ns edges
vcode_low code_low_src 0 pwl(0 {vdig} 2u {vdig} 2.002u 0 10u 0 10.002u {vdig})
vcode_high code_high_src 0 pwl(0 0 2u 0 2.002u {vdig} 10u {vdig} 10.002u 0)
rtrim0 code_low_src trim0 1k
rtrim1 code_low_src trim1 1k
rtrim2 code_low_src trim2 1k
rtrim3 code_high_src trim3 1k
vrange range_src 0 0
rrange range_src range 1k

xdut vin 0 vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired trim0 trim1 trim2 trim3 range colza_ldo

* domain load and the bench sink
xcl vout 0 cap_cmim w=365.15u l=365.15u
iload vout 0 20m

.control
set num_threads=1
save v(vout) v(xdut.fb) v(xdut.gate) v(xdut.ibias)
* a 5 ns step cap reads every figure within 0.1 mV and 1 ns of 2 ns
tran 5n 18u
meas tran vpre avg v(vout) from=1.5u to=2u
meas tran ibias_pre find v(xdut.ibias) at=1.9u
if abs(vpre - 1.2) lt 0.036 and ibias_pre gt 0.3
  set wr_singlescale
  set wr_vecnames
  wrdata trim_wave.txt v(vout) v(xdut.fb) v(xdut.gate)
else
  echo "no figure: vout $&vpre V, detector bias $&ibias_pre V before the code change"
end
.endc
.end
