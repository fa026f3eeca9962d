colza-rail loop gain, Tian's two-run probe at the output
.include cells/colza_ldo.sp

.include benches/sources.sp
ven en_src 0 {vdig}
ren en_src en 1k

* colza_ldo opened at the output: the pass drain and the detector's
* injection drive node drive, the divider, cc, cf, test cell and load
* sense vout; wiring otherwise as in colza_ldo
xea vin 0 en vref fb gate ibias colza_ea
xpass vin 0 vout drive gate fb colza_pass
xfda vin 0 vout drive gate ibias colza_fda
xtest vin 0 vdig vout vref thr_lo thr_hi test_en check fire clear uv_flag ov_flag fired colza_test

* probe
vprobe vout drive dc 0 ac 1
iprobe 0 drive dc 0 ac 0

* domain load
xcl vout 0 cap_cmim w=365.15u l=365.15u
iload vout 0 {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_dc = v(vout)
let ibias_dc = v(ibias)
echo "vout_dc_v = $&vout_dc"
echo "ibias_dc_v = $&ibias_dc"
set alive = 0
if abs(vout_dc - 1.2) lt 0.036 and ibias_dc gt 0.3
  set alive = 1
end
ac dec 40 10 1g
let vx_re = real(v(drive))
let vx_im = imag(v(drive))
let vy_re = real(v(vout))
let vy_im = imag(v(vout))
wrdata loop_voltage.txt vx_re vx_im vy_re vy_im
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 1g
let ip_re = real(i(vprobe))
let ip_im = imag(i(vprobe))
if $alive
  wrdata loop_current.txt ip_re ip_im
else
  echo "no figure: regulator not alive at the operating point"
end
.endc
.end
