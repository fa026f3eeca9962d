colza-rail output error at 20 mA, one mismatch sample
.include cells/colza_ldo.sp
.include benches/sources.sp
ven en_src 0 {vdig}
ren en_src en 1k

xdut vin 0 vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired trim0 trim1 trim2 trim3 range colza_ldo

* domain load
xcl vout 0 cap_cmim w=365.15u l=365.15u
iload vout 0 20m

.control
set num_threads=1
op
let vout_dc = v(vout)
let ibias_dc = v(xdut.ibias)
if abs(vout_dc - 1.2) lt 0.12 and ibias_dc gt 0.3
  let error_pct = 100*abs(vout_dc - 1.2)/1.2
  echo "error_pct = $&error_pct"
else
  echo "no figure: vout $&vout_dc V, detector bias $&ibias_dc V"
end
.endc
.end
