colza-rail quiescent current, no load, test cell off
.include cells/colza_ldo.sp
.include benches/sources.sp
ven en_src 0 {vdig}
ren en_src en 1k

xdut vin 0 vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired trim0 trim1 trim2 trim3 range colza_ldo

* domain load
xcl vout 0 cap_cmim w=365.15u l=365.15u

.control
set num_threads=1
save v(vout) v(xdut.ibias) i(vin)
tran 10n 30u
meas tran vout_end find v(vout) at=30u
meas tran ibias_end find v(xdut.ibias) at=30u
meas tran iin avg i(vin) from=20u to=30u
if abs(vout_end - 1.2) lt 0.036 and ibias_end gt 0.3
  let iq_ua = -1e6*iin
  echo "iq_ua = $&iq_ua"
else
  echo "no figure: vout $&vout_end V, detector bias $&ibias_end V"
end
.endc
.end
