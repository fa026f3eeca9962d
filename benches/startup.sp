colza-rail start-up under a 20 mA resistive load
.include cells/colza_ldo.sp
.include benches/sources.sp

* enable at 1 us
ven en_src 0 pwl(0 0 1u 0 1.005u {vdig})
ren en_src en 1k

xdut vin 0 vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired trim0 trim1 trim2 trim3 range colza_ldo

* domain load, 60 ohm of silicided poly for 20 mA at 1.2 V
xcl vout 0 cap_cmim w=365.15u l=365.15u
xrl vout 0 0 rsil w=10u l=85u

.control
set num_threads=1
save v(vout) v(xdut.ibias)
save v(en)
tran 5n 40u
meas tran t95 when v(vout)=1.14 rise=1
meas tran peak max v(vout) from=1u to=40u
meas tran vend find v(vout) at=40u
meas tran ibias_end find v(xdut.ibias) at=40u
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vout) v(en)
if abs(vend - 1.2) lt 0.036 and ibias_end gt 0.3
  let t95_us = 1e6*(t95 - 1u)
  echo "t95_us = $&t95_us"
  echo "peak_v = $&peak"
else
  echo "no figure: vout $&vend V, detector bias $&ibias_end V at the end"
end
.endc
.end
