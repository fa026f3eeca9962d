colza-rail supply rejection at 1 kHz, 20 mA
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
set alive = 0
if abs(vout_dc - 1.2) lt 0.036 and ibias_dc gt 0.3
  set alive = 1
end
alter vin ac = 1
ac lin 1 1k 1k
let rejection = -db(v(vout))
let psrr_db = rejection
if $alive
  echo "psrr_db = $&psrr_db"
else
  echo "no figure: regulator not alive at the operating point"
end

* rejection curve for the datasheet
if $alive
  set wr_singlescale
  set wr_vecnames
  ac dec 20 10 100meg
  let vout_re = real(v(vout))
  let vout_im = imag(v(vout))
  wrdata psrr_sweep.txt vout_re vout_im
end
.endc
.end
