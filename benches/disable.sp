colza-rail disable under a 20 mA load
.include cells/colza_ea.sp
.include cells/colza_fda.sp
.include cells/colza_pass.sp
.include cells/colza_test.sp
.include cells/colza_ldo.sp
.include benches/sources.sp

* enable high from the operating point, falls at 2 us
ven en_src 0 pwl(0 {vdig} 2u {vdig} 2.005u 0)
ren en_src en 1k

xdut vin 0 vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired colza_ldo

* domain load, 60 ohm of silicided poly for 20 mA at 1.2 V
xcl vout 0 cap_cmim w=365.15u l=365.15u
xrl vout 0 0 rsil w=10u l=85u

.control
set num_threads=1
save v(vout) v(vin) v(xdut.gate) v(xdut.ibias)
tran 2n 4u
meas tran vpre avg v(vout) from=1.5u to=2u
meas tran ibias_pre find v(xdut.ibias) at=1.9u
meas tran gate_late find v(xdut.gate) at=3u
meas tran vin_late find v(vin) at=3u
meas tran vout_late find v(vout) at=3u
if abs(vpre - 1.2) lt 0.036 and ibias_pre gt 0.3
  let gate_margin = vin_late - gate_late
  echo "gate_margin_v = $&gate_margin"
  echo "vout_off_v = $&vout_late"
else
  echo "no figure: vout $&vpre V, detector bias $&ibias_pre V before en falls"
end
.endc
.end
