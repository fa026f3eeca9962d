colza-rail 300 ns low pulse on en under a 20 mA load
.include cells/colza_ldo.sp
.include benches/sources.sp

* en low from 2 to 2.3 us
ven en_src 0 pwl(0 {vdig} 2u {vdig} 2.005u 0 2.3u 0 2.305u {vdig})
ren en_src en 1k

xdut vin 0 vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired colza_ldo

* domain load, 60 ohm of silicided poly for 20 mA at 1.2 V
xcl vout 0 cap_cmim w=365.15u l=365.15u
xrl vout 0 0 rsil w=10u l=85u

.control
set num_threads=1
save v(vout) v(xdut.ibias)
tran 5n 25u
meas tran vpre avg v(vout) from=1.5u to=2u
meas tran ibias_pre find v(xdut.ibias) at=1.9u
meas tran vlow min v(vout) from=2u to=25u
meas tran peak max v(vout) from=2.305u to=25u
if abs(vpre - 1.2) lt 0.036 and ibias_pre gt 0.3
  echo "glitch_peak_v = $&peak"
  echo "glitch_low_v = $&vlow"
  set wr_singlescale
  set wr_vecnames
  wrdata glitch_wave.txt v(vout)
else
  echo "no figure: vout $&vpre V, detector bias $&ibias_pre V before en falls"
end
.endc
.end
