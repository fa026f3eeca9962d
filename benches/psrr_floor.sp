colza-rail supply rejection from 10 Hz to 100 MHz
.include cells/colza_ldo.sp
.include benches/sources.sp
ven en_src 0 {vdig}
ren en_src en 1k
xdut vin 0 vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired trim0 trim1 trim2 trim3 range colza_ldo

* domain load
xcl vout 0 cap_cmim w=365.15u l=365.15u
iload vout 0 {iload}

.control
set num_threads=1
op
let vout_dc = v(vout)
let ibias_dc = v(xdut.ibias)
if abs(vout_dc - 1.2) lt 0.036 and ibias_dc gt 0.3
  alter vin ac = 1
  ac dec 50 10 100meg
  let rejection = -db(v(vout))
  * meas leaves out the point at to, so each band ends just past its edge
  meas ac low_min min rejection from=10 to=100.1k
  meas ac high_min min rejection from=100k to=100.1meg
  meas ac low_at min_at rejection from=10 to=100.1k
  meas ac high_at min_at rejection from=100k to=100.1meg
  echo "low_band_min_db = $&low_min"
  echo "high_band_min_db = $&high_min"
  echo "low_band_worst_hz = $&low_at"
  echo "high_band_worst_hz = $&high_at"
else
  echo "no figure: vout $&vout_dc V, detector bias $&ibias_dc V at the operating point"
end
.endc
.end
