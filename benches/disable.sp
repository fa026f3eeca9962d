colza-rail disable under a 20 mA load, then a 300 ns low pulse on en
.include cells/colza_ea.sp
.include cells/colza_fda.sp
.include cells/colza_pass.sp
.include cells/colza_trim.sp
.include cells/colza_test.sp
.include cells/colza_ldo.sp
.include benches/sources.sp

* enable high from the operating point, falls at 2 us
ven en_fall 0 pwl(0 {vdig} 2u {vdig} 2.005u 0)

* 0 V in the disable run, brings en back at 2.3 us in the pulse run
vreturn en_src en_fall pwl(0 0 2.3u 0)
ren en_src en 1k

xdut vin 0 vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired trim0 trim1 trim2 trim3 range colza_ldo

* domain load, 60 ohm of silicided poly for 20 mA at 1.2 V
xcl vout 0 cap_cmim w=365.15u l=365.15u
xrl vout 0 0 rsil w=10u l=85u

.control
set num_threads=1
save v(vout) v(vin) v(vdig) v(xdut.gate) v(xdut.ibias)

* disable
tran 2n 4u
meas tran vpre avg v(vout) from=1.5u to=2u
meas tran ibias_pre find v(xdut.ibias) at=1.9u
meas tran gate_late find v(xdut.gate) at=3u
meas tran vin_late find v(vin) at=3u
meas tran vout_late find v(vout) at=3u
meas tran enable_level find v(vdig) at=1u
if abs(vpre - 1.2) lt 0.036 and ibias_pre gt 0.3
  let gate_margin = vin_late - gate_late
  echo "gate_margin_v = $&gate_margin"
  echo "vout_off_v = $&vout_late"
else
  echo "no figure: vout $&vpre V, detector bias $&ibias_pre V before en falls"
end

* en low for 300 ns
alter @vreturn[pwl] = [ 0 0 2.3u 0 2.305u $&enable_level ]
tran 5n 25u
meas tran vpre avg v(vout) from=1.5u to=2u
meas tran ibias_pre find v(xdut.ibias) at=1.9u
meas tran glitch_low min v(vout) from=2u to=25u
meas tran glitch_peak max v(vout) from=2u to=25u
if abs(vpre - 1.2) lt 0.036 and ibias_pre gt 0.3
  echo "glitch_low_v = $&glitch_low"
  echo "glitch_peak_v = $&glitch_peak"
  set wr_singlescale
  set wr_vecnames
  wrdata glitch_wave.txt v(vout) v(xdut.gate)
else
  echo "no figure: vout $&vpre V, detector bias $&ibias_pre V before the pulse on en"
end
.endc
.end
